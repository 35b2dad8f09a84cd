Design notes
============

These notes keep the operating point of the first cut and every design failure met while it was
built, with its cause and its fix. Figures are from the schematic with estimated wire loads,
run by ``signoff sim signoff/sagpulse.toml BENCH --corner CORNER`` unless a note says otherwise.

Operating point
---------------

The op bench reads every device at the end of a 300 ns transient with the core on. Headroom is
Vds less Vdsat of the PSP instance. The load drop is vdda less the M2 drain, so it holds the DC
resistance of Lpk as well as RL. The nominal mirror ratio of M1 and M4 to Mref is 12.5.

.. list-table:: op bench, schematic
   :header-rows: 1

   * - Corner
     - M1 (V)
     - M2 (V)
     - M3 (V)
     - M4 (V)
     - Mref (V)
     - Id1/Iref
     - Id4/Iref
     - Load drop (V)
   * - tt
     - 0.248
     - 0.313
     - 0.369
     - 0.318
     - 0.215
     - 12.13
     - 13.31
     - 0.195
   * - ss_cold
     - 0.158
     - 0.420
     - 0.440
     - 0.214
     - 0.143
     - 12.14
     - 13.17
     - 0.137
   * - ss_hot
     - 0.134
     - 0.340
     - 0.342
     - 0.200
     - 0.115
     - 12.17
     - 13.34
     - 0.169
   * - ff_cold
     - 0.367
     - 0.273
     - 0.381
     - 0.441
     - 0.286
     - 12.26
     - 13.49
     - 0.223
   * - ff_hot
     - 0.333
     - 0.182
     - 0.290
     - 0.422
     - 0.220
     - 12.49
     - 13.85
     - 0.267

Every device keeps at least 0.08 V at every corner, and the load drop stays below 0.3 V. Id1
moves by 3% over the corners. Id4 sits 6 to 11% above the nominal ratio, because the source
follower leaves M4 at a higher Vds than Mref. That costs about 0.5 mA of buffer current and moves no
row, so it was left.

Design failures
---------------

Input resonance too low
   With a gate-source MIM on M1 the series resonance of Lg, Ls and Cgs plus Cin fell below the
   channel. The MIM was removed, so that Cgs of M1 alone sits in series with Cin, and Lg became
   4.5 nH and Ls 0.38 nH.

S21 short with a 2.5 nH Lpk
   S21 was 14.0 dB at tt with Lpk 2.5 nH. Lpk went to 3 nH, which raises the load impedance at the
   channel and gave 15.4 dB.

Load drop at ff_hot (second review, case C5)
   With RL at 55 ohm the op bench gave a load drop of 0.407 V at ff_hot, where the constant-gm
   reference raises the current by about 40%. M2 was left with 0.046 V of headroom. Most of the
   load impedance at 4 GHz is the reactance of Lpk (75 ohm), so RL was cut to about 34 ohm
   (rppd 10 um by 1 um). The load drop is now 0.267 V at ff_hot, and S21 at tt fell only from
   15.43 to 15.25 dB. The headroom and load drop became rows of the project's own configuration.

Precharge with the copy of M2 off (second review, case C1)
   The plan gated the copy of M2 above Mref from cg, which is low in precharge. The output branch
   would then have no path to ground, and vref, and vb through Mh, would rise towards vdda. The copy's gate
   is now ref_on, so it conducts whenever the reference runs. The burst bench prints vb at the end of
   precharge against its settled value in the following on phase, and amplifies a first pulse
   straight after the precharge.

Gate-charge kick at wake larger than estimated
   The wake bench prints a step of 19 mV on g1 and 14 mV on vb at tt, and up to 27 mV and 20 mV
   at the fast corners, against about 8 mV in the plan. The envelope is still within 1 dB of its
   settled value 5.4 to 6.0 ns after the en edge at every corner, so the half-size dummies on g1
   and vb were not added.

rppd voltage warnings
   The rppd model warns that V(i2,c) exceeds vmax for Rg3, whose body is on vss while its ends sit
   at vdda, at the 1.32 V corners. The warning concerns the model's fitted range and was accepted.

Whole-circuit runs too slow for CI
   The synthesised sequencer is 83 cells with 844 transistors, and their PSP evaluations set the
   cost of every time point. A power run of 2.4 us (256-cycle precharge, then on) did not end in
   30 minutes, and 100 ns of precharge took 105 s with a 100 ps step limit. The power and standby
   benches now start in the sequencer's steady on state and the wake bench in its idle state after
   precharge. flow/seq_state.py writes each state as .ic lines on the slave latch of every flop.
   The burst bench alone runs from reset through the whole precharge, and it still takes 41 to
   42 minutes at each corner. The step limit of the whole-circuit benches is 1 ns, since the local
   truncation error sets the step inside the RF windows. The sequencer's size is the lever left:
   a leaner counter would cut the precharge, which is about two thirds of a burst run.

Operating point of the whole circuit in its on state at ss_cold
   With the sequencer set to its on state by .ic, the operating point failed at ss_cold. Gmin and
   source stepping failed, and the transient start ended with NaN on the bench clock inverter.
   The transient start that was tried with more node sets converged to a state with vb near 0 and
   the clock gate open, which is not the on state. The idle state converges, because the core is
   off. The wake bench therefore starts idle with Chold set to 0.6 V by .ic, and en is high for
   50 cycles, so that hold brings Chold to vref, before the 1 us off time. The power and standby
   benches keep the on state, since they run at tt and ff_hot, where it converges.

Bench writing
   - A ``.sp`` analysis with save lines gave no data. The sparams deck saves nothing.
   - Braces inside a ``.control`` tran line are not evaluated. Times are given in the netlist's
     .tran line.
   - A ``.func`` cannot be used in a B source. The RRC pulse is written inline, with its argument
     offset by 1e-7 so that it never falls on a removable singularity.
   - The S-parameter sweep goes to 20.5 GHz so that 20 GHz is inside the mu range.
   - Whole-circuit decks with a 10 ps step ran five times slower than with 100 ps.
   - ngspice writes duplicate time points at breakpoints. The measurements drop them before
     resampling.
