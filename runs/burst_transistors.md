# Burst with the transistor sequencer

`make burst-transistors` runs the burst testbench with the sequencer as kit transistors
(spice/sagpulse.spice) at tt and ss_cold. The same deck in CI co-simulates the sequencer in
Icarus (spice/sagpulse_cosim.spice). Both views below are from the schematic of sagpulse_core,
with the channel register and the input capacitor bank, on the sources of commit f36a866, at
channel 2, from reset with Chold empty. The sequencer is the final netlist of the OpenROAD flow
(141 cells), which both views read. The co-simulated columns come from `signoff sim
signoff/sagpulse.toml burst --corner tt,ss_cold --schematic -j 2` on commit 6b6a43c, whose
sources differ from f36a866 only in the band edges of the measurements, which the burst bench
does not read.

| Figure | tt, transistors | tt, co-simulated | ss_cold, transistors | ss_cold, co-simulated |
|---|---|---|---|---|
| first_fidelity | 0.99803 | 0.99770 | 0.99824 | 0.99799 |
| first_gain_db | 15.376 | 15.329 | 13.894 | 13.870 |
| burst_fidelity | 0.99796 | 0.99762 | 0.99814 | 0.99793 |
| burst_gain_db | 15.044 | 14.994 | 13.590 | 13.563 |
| vb_minus_vref_mv | -0.0025 | -0.0025 | -0.0043 | -0.0043 |
| vb_precharge_error_mv | -1.638 | -1.637 | -3.462 | -3.455 |
| vb_wake_error_mv | -15.58 | -15.58 | -10.61 | -10.60 |
| off_current_ua (vdda) | 0.0201 | 0.0201 | 0.0022 | 0.0022 |
| Wall time | 46.8 min | 1.3 min | 56.2 min | 1.4 min |

The transistor runs ran in parallel on one thread each, beside other runs on the same 8 cores.
Every row of the burst bench is met in both views. The co-simulated fidelity is 0.00021 to 0.00034
lower and the co-simulated gain 0.02 to 0.05 dB lower at both corners. With the 119-cell netlist
before the channel register (commit 1cb690b, schematic without the bank) the transistor runs took
40.0 and 45.1 minutes, the fidelities were 0.00025 to 0.00030 apart and the gains within 0.01 dB.
