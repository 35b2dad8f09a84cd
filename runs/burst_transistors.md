# Burst with the transistor sequencer

`make burst-transistors` runs the burst testbench with the sequencer as kit transistors
(spice/sagpulse.spice) at tt and ss_cold. The same deck in CI co-simulates the sequencer in
Icarus (spice/sagpulse_cosim.spice). Both views below are from the schematic of sagpulse_core,
with the channel register, the input capacitor bank, the kick cure and the sequencer with keep and
lag, on the sources of commit d518088, at channel 2, from reset with Chold empty, keep and lag
tied low. The sequencer is the final netlist of the OpenROAD flow (165 cells, 24 flops), which
both views read. The co-simulated columns come from `signoff sim signoff/sagpulse.toml burst
--corner tt,ss_cold --schematic --samples 0 -j 2` on the same commit.

| Figure | tt, transistors | tt, co-simulated | ss_cold, transistors | ss_cold, co-simulated |
|---|---|---|---|---|
| first_fidelity | 0.99799 | 0.99767 | 0.99822 | 0.99794 |
| first_gain_db | 15.254 | 15.208 | 13.652 | 13.626 |
| burst_fidelity | 0.99793 | 0.99761 | 0.99816 | 0.99793 |
| burst_gain_db | 15.048 | 14.999 | 13.519 | 13.493 |
| vb_minus_vref_mv | -0.0025 | -0.0025 | -0.0060 | -0.0060 |
| vb_precharge_error_mv | -0.906 | -0.905 | -1.319 | -1.316 |
| vb_wake_error_mv | -8.517 | -8.516 | -4.147 | -4.143 |
| off_current_ua (vdda) | 0.0201 | 0.0201 | 0.0022 | 0.0022 |
| Wall time | 63 min | 0.4 min | 71 min | 0.4 min |

The two transistor runs ran in parallel, one thread each on a core of their own, while a CI run
used six other cores of the same machine. Every row of the burst bench is met in both views. The
co-simulated fidelity is 0.00023 to 0.00032 lower and the co-simulated gain 0.03 to 0.05 dB lower
at both corners, as with the sequencer before keep and lag (commit f36a866, 141 cells: 0.00021 to
0.00034 and 0.02 to 0.05 dB, 46.8 and 56.2 minutes).

A first attempt on commit 910247b (the same sequencer) failed: both transistor runs shared one core
with the other work of the machine and each reached the bench's 90-minute time-out
(`burst tt: ngspice had not finished after 90 minutes`), so it gave no figure.
