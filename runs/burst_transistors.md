# Burst with the transistor sequencer

`make burst-transistors` runs the burst testbench with the sequencer as kit transistors
(spice/sagpulse.spice) at tt and ss_cold. The same deck in CI co-simulates the sequencer in
Icarus (spice/sagpulse_cosim.spice). Both views below are from the schematic of sagpulse_core, on
the sources of commit 1cb690b, from reset with Chold empty. The sequencer is the final netlist of
the OpenROAD flow (119 cells), which both views read. The co-simulated columns come from
`signoff sim signoff/sagpulse.toml burst --corner tt,ss_cold --schematic -j 2` on the same
sources.

| Figure | tt, transistors | tt, co-simulated | ss_cold, transistors | ss_cold, co-simulated |
|---|---|---|---|---|
| first_fidelity | 0.99918 | 0.99888 | 0.99909 | 0.99882 |
| first_gain_db | 16.199 | 16.199 | 14.681 | 14.688 |
| burst_fidelity | 0.99915 | 0.99885 | 0.99903 | 0.99878 |
| burst_gain_db | 15.865 | 15.863 | 14.387 | 14.393 |
| vb_minus_vref_mv | -0.0025 | -0.0025 | -0.0047 | -0.0047 |
| vb_precharge_error_mv | -1.712 | -1.711 | -3.575 | -3.568 |
| vb_wake_error_mv | -15.09 | -15.09 | -10.30 | -10.29 |
| off_current_ua (vdda) | 0.0190 | 0.0190 | 0.0021 | 0.0021 |
| Wall time | 40.0 min | 1.1 min | 45.1 min | 1.2 min |

The transistor runs ran in parallel on one thread each. Every row of the burst bench is met in
both views. The co-simulated fidelity is 0.00025 to 0.00030 lower at both corners and the gains
agree within 0.01 dB, as they did with the Yosys netlist of 83 cells on commit 782ea87, whose
transistor runs took 26.6 and 28.7 minutes.
