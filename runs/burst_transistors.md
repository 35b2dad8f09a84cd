# Burst with the transistor sequencer

`make burst-transistors` runs the burst testbench with the synthesised sequencer as 844 kit
transistors (spice/sagpulse.spice) at tt and ss_cold. The same deck in CI co-simulates the
sequencer in Icarus (spice/sagpulse_cosim.spice). Both views below are from the schematic of
sagpulse_core, on the sources of commit 782ea87, from reset with Chold empty.

| Figure | tt, transistors | tt, co-simulated | ss_cold, transistors | ss_cold, co-simulated |
|---|---|---|---|---|
| first_fidelity | 0.99915 | 0.99890 | 0.99907 | 0.99883 |
| first_gain_db | 16.298 | 16.302 | 14.796 | 14.805 |
| burst_fidelity | 0.99912 | 0.99886 | 0.99903 | 0.99879 |
| burst_gain_db | 15.974 | 15.975 | 14.510 | 14.518 |
| vb_minus_vref_mv | -0.0026 | -0.0026 | -0.0041 | -0.0041 |
| vb_precharge_error_mv | -1.763 | -1.764 | -3.503 | -3.499 |
| vb_wake_error_mv | -15.06 | -15.06 | -10.27 | -10.26 |
| off_current_ua (vdda) | 0.0190 | 0.0190 | 0.0021 | 0.0021 |
| Wall time | 26.6 min | 1.1 min | 28.7 min | 1.1 min |

The transistor runs ran in parallel on one thread each. The co-simulated fidelity is 0.00025
lower at both corners and its gains agree within 0.01 dB. The output delay of d_cosim (0.37 ns)
was set from these runs, so that core_en and hold follow the clock edge as in the transistor
sequencer at tt (0.50 ns and 0.44 ns). At ss_cold the transistor sequencer is 0.3 ns slower.
