Design notes
============

These notes keep the operating point, the layout of the core and every design failure met while
the design was built, with its cause and its fix. Each figure names its run and says whether it
comes from the schematic or the extracted layout. A run named ``signoff sim BENCH CORNER`` is
``signoff sim signoff/sagpulse.toml BENCH --corner CORNER``.

Operating point
---------------

The op bench reads every device at the end of a 300 ns transient with the core on. Each device is
read through one unit finger beside the core whose terminals copy the device's node voltages, so
the same deck serves the schematic and the extracted core. Headroom is Vds less Vdsat of that
finger. The load drop is vdda less the M2 drain, so it holds the DC resistance of Lpk as well as
RL. The nominal mirror ratio of M1 and M4 to Mref is 12.5. The table is from the extracted core in
the CI run of commit ba82f96. The extraction holds no resistance, so these figures equal the
schematic's.

.. list-table:: op bench, extracted layout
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
     - 0.253
     - 0.316
     - 0.371
     - 0.322
     - 0.258
     - 11.85
     - 12.98
     - 0.191
   * - ss_cold
     - 0.162
     - 0.422
     - 0.442
     - 0.217
     - 0.180
     - 11.84
     - 12.84
     - 0.134
   * - ss_hot
     - 0.139
     - 0.344
     - 0.346
     - 0.205
     - 0.159
     - 11.81
     - 12.92
     - 0.164
   * - ff_cold
     - 0.370
     - 0.275
     - 0.382
     - 0.443
     - 0.320
     - 12.07
     - 13.27
     - 0.220
   * - ff_hot
     - 0.337
     - 0.185
     - 0.292
     - 0.425
     - 0.256
     - 12.27
     - 13.60
     - 0.263
   * - ss_rc_bcs_hot
     - 0.110
     - 0.347
     - 0.323
     - 0.177
     - 0.134
     - 11.72
     - 12.89
     - 0.169

Every device keeps at least 0.08 V at every corner, and the load drop stays below 0.3 V. Id1
moves by 5% over the corners. Id4 sits 3 to 9% above the nominal ratio, because the source
follower leaves M4 at a higher Vds than Mref. That costs about 0.4 mA of buffer current and moves
no row, so it was left. Id1/Iref sits near 11.8 at the slow corners since the copy of M2 above
Mref was widened (see the design failures), which costs about 0.1 dB of S21.

Layout of the core
------------------

The core is drawn by layout/sagpulse_core.tcl in Magic with the kit's device generators and
hand-placed wires (``make layout``, a few seconds). It measures 269 um by 156.6 um. The RF devices
sit along the bottom, with M1 and M2 side by side on one d1 bar, lna_in on the left edge, src on
the bottom edge and rf_out on the right. The bias and enable devices form two rows around one
channel of metal4 tracks at the top. The lower (nMOS) row reaches the tracks on metal3 and the
upper (pMOS) row on metal5, so the two rows never meet on one layer. Chold and the cg capacitor
sit at the top right, away from the RF input. layout/add_extblock.py adds EXTBlock over the body
of each rppd, which Magic leaves out of its GDS.

Matching as drawn:

- M4 and Mref share one row of unit fingers (2 um by 0.13 um) as ``dummy M4(25) Mref(2) M4(25)
  Mref(2) Mref(2) M4(25) Mref(2) M4(25) dummy``.
- MN2 and MN1 share one row as ``dummy MN2(32) MN1(2) MN2(32) MN1(2) MN1(2) MN2(32) MN1(2) MN2(32)
  dummy``. MP3, MP1 and MP2 are groups of 4 and 2 fingers in a symmetric order, with pMOS dummies
  on vdda.
- No slice of M1 is drawn in the M4 row. The source of M1 is src, which leaves the core for Ls, so
  a slice of M1 beside Mref would not share its source or its return.
- Cin, Chold, the cg capacitor and Cout are larger than the 30 um side that the generator draws,
  so each is four equal quarters under one TopMetal1 plate. LVS merges the quarters into the
  schematic's single device.
- vb runs between two vss tracks in the channel and along its run from Rb, which cut its coupling
  to cg from 7.0 fF to 1.1 fF.

Returns
~~~~~~~

The vss pin is one TopMetal2 landing of 30 um by 30 um under the M4 row. M4 returns through its
own metal5 strips onto a TopMetal1 collector, Mref through its own metal5 and metal4 strips and
bar, and the reference, the drivers and the capacitor bottom plates on TopMetal2 from the channel.
The three meet only on the landing. The estimates below are squares times sheet resistance with
the kit's high values (metal4 and metal5 0.103 ohm/sq, TopMetal1 0.021 ohm/sq, TopMetal2
0.015 ohm/sq, TopVia1 4 ohm, TopVia2 2.2 ohm a cut), at the ff_hot currents of the op bench.

.. list-table:: DC return paths, hand estimate
   :header-rows: 1

   * - Path
     - Current at ff_hot
     - Drawn as
     - Resistance
     - Drop
   * - Landing, shared by all three returns
     - 8.7 mA
     - TopMetal2, at most half a square from any entry to the centre
     - 0.008 ohm
     - 0.07 mV
   * - M4 return, own
     - 7.85 mA
     - metal5 strips, 248 TopVia1, TopMetal1 collector 5 um wide, 28 TopVia2
     - 0.18 ohm
     - 1.4 mV
   * - Mref return, own
     - 0.57 mA
     - four metal5 strips 1.2 um wide, metal4 and metal5 bar 4 um wide, 28 TopVia1, 6 TopVia2
     - 1.05 ohm
     - 0.6 mV
   * - Reference and drivers, own
     - 0.28 mA
     - TopMetal2 4 um by 87 um and 6 um by 30 um
     - 0.4 ohm
     - 0.11 mV

The only shared DC path is the landing, at 0.008 ohm. Mref sits 0.6 mV and M4 1.4 mV above it,
which moves Id4 against the reference by less than 1% (gm/Id of about 8.5 /V).

Inside the reference, the wiring from the sources of MN2 to the top of RS and from the bottom of
RS to the sources of MN1 adds 15 to 29 ohm (vias of 9 to 20 ohm a cut) in series with the 1.1 kohm
of RS. It is not shared with another return, but the capacitance-only extraction does not show
it. It lowers gm of M1 by 1.4 to 2.6%. With 29 ohm added in series with RS in a hand copy of the
extracted ss_hot sparams deck, S21 fell by 0.10 dB.

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

Magic extracts capacitance only (build/extracted/sagpulse_core.spice of commit 5f3b1ed, 1351 fF
of wiring in all). The RF nets:

.. list-table:: Wiring capacitance of the RF nets, extracted layout
   :header-rows: 1

   * - Net
     - Total (fF)
     - Largest parts (fF)
   * - lna_in
     - 13.0
     - g1 7.0, vss 5.1
   * - g1
     - 70.5
     - vss 35.7, src 16.8, d1 7.3
   * - src
     - 108.9
     - d1 71.9, g1 16.8, vss 13.8
   * - d1
     - 122.8
     - src 71.9, d2 36.2, g1 7.3
   * - d2
     - 64.5
     - d1 36.2, vss 12.2, src 5.3
   * - g3
     - 59.6
     - vss 25.6, s3 22.6, d3 7.2
   * - s3
     - 211.2
     - vss 92.2, d3 71.1, g3 22.6
   * - rf_out
     - 36.9
     - vss 27.5, s3 9.4
   * - vb
     - 145.6
     - vss 116.8, vref 9.6, s3 8.5

The 36 fF from g1 to vss, most of it under the bottom plate of Cin, and 17 fF from g1 to src add
to Cgs of M1. They lower Re(Zin) and pull the input resonance down, which costs about 4 dB of S11
against the schematic. At tt the schematic gives -12.17 dB and the extracted core -8.01 dB
(``signoff sim sparams`` with and without ``--schematic`` on commit d76ab2b).

Magic extracts every finger as its own device, 672 fingers for 37 devices of the schematic, which
made a whole-circuit run about fifteen times slower. ``make layout`` therefore merges the equal
parallel fingers of each device into one instance with m set to the count and the mean junctions
(flow/merge_fingers.py), keeping every extracted capacitance, and signoff/sagpulse.toml simulates
that netlist. signoff/core.toml judges Magic's netlist as extracted. A first merge into one
multi-finger instance (ng) gave 16.53 dB of S21 at tt against 15.31 dB for the separate fingers,
because the kit's model scales a multi-finger device differently (the drain capacitance of one
200 um device with ng = 100 read 97 fF against 137 fF for 100 separate fingers). With m the merged
netlist gives 15.31 dB, -8.02 dB and 1.0126 for S21, S11 and mu at tt on commit 5f3b1ed, equal
to the separate fingers to the last digit printed.

Stability on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stability row takes the least mu from 0.1 to 20 GHz, which sits at 0.1 GHz, where Cout opens
the output and mu is about 1/abs(S22). mu and K below are computed with scikit-rf from the
S-parameters that ``signoff run signoff/sagpulse.toml`` wrote at ff_hot, the worst corner of the
row, on the extracted core (sagpulse_rf.s2p of the sparams run, commit 5f3b1ed).

.. list-table:: mu and K at ff_hot, extracted layout
   :header-rows: 1

   * - Frequency (GHz)
     - 0.1
     - 0.5
     - 1
     - 2
     - 4
     - 8
     - 12
     - 16
     - 20
   * - mu
     - 1.008
     - 1.173
     - 1.428
     - 1.663
     - 1.761
     - 1.930
     - 1.527
     - 1.347
     - 1.245
   * - K
     - 74.6
     - 90.9
     - 219
     - 73.9
     - 8.06
     - 19.4
     - 38.8
     - 48.8
     - 55.6

Above 1 GHz mu stays above 1.24 and K above 5.4 (its least, at 4.84 GHz), so there is no in-band
dip. ff_cold gives the same picture (mu 1.008 at 0.1 GHz, above 1.24 from 1 GHz).

Two views of the sequencer
--------------------------

The wake, burst and short_bursts benches co-simulate the routed sequencer in Icarus. ``make
burst-transistors`` runs the same burst deck with the sequencer as kit transistors (outside CI).
Both views below are from the schematic of the core, on the sources of commit 1cb690b, from reset
with Chold empty, and both read the final netlist of the flow. The co-simulated columns are from
``signoff sim signoff/sagpulse.toml burst --corner tt,ss_cold --schematic``.
runs/burst_transistors.md keeps the same table.

.. list-table:: Burst bench, transistor and co-simulated sequencer, schematic
   :header-rows: 1

   * - Figure
     - tt, transistors
     - tt, co-simulated
     - ss_cold, transistors
     - ss_cold, co-simulated
   * - first_fidelity
     - 0.99918
     - 0.99888
     - 0.99909
     - 0.99882
   * - first_gain_db
     - 16.199
     - 16.199
     - 14.681
     - 14.688
   * - burst_fidelity
     - 0.99915
     - 0.99885
     - 0.99903
     - 0.99878
   * - burst_gain_db
     - 15.865
     - 15.863
     - 14.387
     - 14.393
   * - vb_wake_error_mv
     - -15.09
     - -15.09
     - -10.30
     - -10.29
   * - off_current_ua
     - 0.0190
     - 0.0190
     - 0.0021
     - 0.0021
   * - Wall time
     - 40.0 min
     - 1.1 min
     - 45.1 min
     - 1.2 min

The co-simulated fidelity is 0.00025 to 0.00030 lower at both corners and the gains agree within
0.01 dB. The transistor runs took 26.6 and 28.7 minutes with the Yosys netlist of 83 cells (commit
782ea87), and 40 and 45 minutes with the routed one.

Sequencer flow
--------------

``make build`` runs the kit's stock OpenROAD flow on rtl/sagpulse_seq.sv through
flow/logic_flow.sh, with the settings in flow/orfs/, and copies its final netlist into
build/seq/sagpulse_seq.v. That one netlist is written as SPICE for the power and standby decks,
compiled for the co-simulation and read by the reset test, and the logic_flow bench runs the flow
again and fails when its netlist differs. The flow times the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5% derate and 0.1 ns of clock uncertainty.

On commit 1cb690b the flow gave a setup slack of 4.70 ns (slow) and a hold slack of 0.085 ns
(fast), no routing, antenna, slew, fanout or capacitance violation, and 119 cells. The Yosys
netlist that the decks read before had 83. The extra cells are buffers from the repair steps and
one delay cell on the en input for hold. clk still drives only sg13g2_lgcp_1, which
tests/test_clock_load.py checks on every build. The power-down current at ff_hot rose from 3.20 uA
with the Yosys netlist (CI of commit ba82f96) to 3.41 uA with the routed one (``signoff sim
standby ff_hot`` on commit d76ab2b), and the active power at tt stays 12.56 mW.

Three settings are not the flow's defaults. The stock report gives setup slack over all corners
and no hold slack, so flow/orfs/final_checks.tcl writes the worst path of each kind at each
corner. Timing is repaired after the clock tree with the constraints sourced again, because the
port budgets count from the built tree. Decap cells are kept out of the fill, because their gate
leakage would count in the power-down current.

Behavioural model
-----------------

The model bench (meas/model_bench.py) runs at every corner on the extracted core. It runs
sagpulse_rf with its control pins driven through kit cells: an operating point for the held vb, a
small-signal run for the load of core_en, an S-parameter sweep from 0.1 to 20.5 GHz and a 230 ns
wake and sleep with a 4 GHz tone. S21 and S11 are each fitted by scikit-rf's vector fitting over
2 to 7 GHz with one to three complex pole pairs, with and without a constant, and the fit with the
least error in the channel is kept. The kick that the buffer's bias step puts on rf_out, its delay
after core_en, and the wake and sleep time constants are fitted to the wake run with scipy. The
card is then run on the same decks, and both views are compared on the reference pulse and on a
pulse centred 0.5 ns after core_en rises. A run takes about 1.5 minutes on one core.

The wake time constant of the model is 0.23 ns at tt (``make burst-train`` on commit db3497a). The analog wake of the core after core_en is
about 1.2 ns, because M1 and M4 are biased from Chold as soon as their switches close. The wake of
the whole circuit (8.7 ns at tt) is mostly the clock cycle that en waits before it is sampled.

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges with
``make -j4 crossings CROSSING_BENCHES="startup sparams op wake"`` (benches/crossings.toml, outside
CI), whose logs in build/crossings hold each command. A run is ``signoff sim benches/crossings.toml
BENCH --corner CROSSING``. The passive crossings keep the supply that their MOS corner has in the
lock (ff at 1.32 V, ss at 1.08 V). The figures below are from the extracted core on commit ba82f96,
with the sequencer co-simulated in the wake runs. Mismatch columns give the least of 10 fixed-seed
samples.

.. list-table:: Crossings, extracted layout
   :header-rows: 1

   * - Crossing
     - startup (ns)
     - S21 (dB)
     - S11 (dB)
     - mu
     - S21, 10 samples (dB)
     - headroom (V)
     - load drop (V)
     - headroom, 10 samples (V)
     - wake (ns)
   * - ss_cold (ss, 1.08 V, -20 C, wcs)
     - 9.43
     - 13.51
     - -8.08
     - 1.019
     - 13.03
     - 0.162 (M1)
     - 0.134
     - 0.153
     - 8.86
   * - ff_hot_low (ff, 1.08 V, 85 C, bcs)
     - 5.15
     - 14.86
     - -7.72
     - 1.010
     - 14.64
     - 0.159 (M1)
     - 0.213
     - 0.151
     - 8.69
   * - ff_rc_wcs_cold (ff, 1.32 V, -20 C, res and cap wcs)
     - 4.28
     - 16.14
     - -7.66
     - 1.014
     - 15.80
     - 0.281 (M2)
     - 0.208
     - 0.276
     - 8.73
   * - ff_rc_wcs_hot (ff, 1.32 V, 85 C, res and cap wcs)
     - 4.15
     - 15.84
     - -7.64
     - 1.014
     - 15.60
     - 0.186 (M2)
     - 0.253
     - 0.182
     - 8.73
   * - ss_rc_bcs_cold (ss, 1.08 V, -20 C, res and cap bcs)
     - 9.57
     - 14.14
     - -8.30
     - 1.012
     - 13.75
     - 0.132 (M1)
     - 0.143
     - 0.124
     - 8.84
   * - ss_rc_bcs_hot (ss, 1.08 V, 85 C, res and cap bcs)
     - 8.72
     - 13.52
     - -8.46
     - 1.012
     - 13.28
     - 0.110 (M1)
     - 0.169
     - 0.102
     - 8.85

No block stopped working and every row held at every crossing. An earlier run of startup, sparams
and op on the schematic (commit decf9d2) found Mref with 0.070 V of headroom in one mismatch sample
at ss_rc_bcs_hot. It was mended by widening the copy of M2 above Mref (see the design failures),
and that crossing is now a corner of signoff/sagpulse.toml with the own row headroom_mismatch, so
CI runs every row there.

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
   cost of every time point. A burst run from reset took 41 to 42 minutes at each corner and CI
   took 62 minutes. The wake, burst and short_bursts benches now co-simulate the same synthesised
   netlist in Icarus through d_cosim (spice/sagpulse_cosim.spice). Its four outputs reach the core
   through kit sg13g2_buf_1 cells simulated as transistors, so the core sees a kit cell's edge and
   drive. A burst run takes about a minute. The power and standby benches keep the transistor
   sequencer, because they measure its current, and start in its on state set by .ic lines from
   flow/seq_state.py.

Operating point of the whole circuit in its on state at ss_cold
   With the sequencer set to its on state by .ic, the operating point failed at ss_cold. Gmin and
   source stepping failed, and the transient start converged to a state with vb near 0 and the
   clock gate open. The power and standby benches keep the on state, since they run at tt and
   ff_hot, where it converges. The wake and burst benches start from reset with Chold empty, where
   the core is off and the operating point converges at every corner.

d_cosim output delay
   With a 0.5 ns output delay on the co-simulated sequencer, core_en and hold followed the clock
   0.13 ns later than in the transistor sequencer at tt (0.50 ns and 0.44 ns after the edge). The
   delay is now 0.37 ns. At ss_cold the transistor sequencer is a further 0.3 ns slower, which a
   fixed delay cannot follow. The figures of both views are in the table above.

Whole-circuit benches blind to a core that stays on
   A trial with the kit buffer's pins swapped left the enable nets floating, and the burst still
   passed. Every whole-circuit bench now prints off_current_ua, the vdda current over the last
   200 ns of each off time, and prints no wake or fidelity figure when it is above 5 uA or when
   core_en, ref_en, hold or cg sits more than 10% of vdd from its rail before sleep, in the off
   time or after the wake. The swapped-pin trial drew 10.8 mA in the off time and printed no
   fidelity. One test of the check passed wrongly at first, because its synthetic output was zero
   before the en edge. The test now amplifies throughout.

Bench writing
   - ``signoff run --only faults`` runs the whole clean configuration before the faulted copies,
     so a single fault is checked faster by applying its patch to a copy by hand and running its
     bench there with ``signoff sim``.
   - A ``.sp`` analysis with save lines gave no data. The sparams deck saves nothing.
   - Braces inside a ``.control`` tran line are not evaluated. Times are given in the netlist's
     .tran line.
   - A ``.func`` cannot be used in a B source. The RRC pulse is written inline, with its argument
     offset by 1e-7 so that it never falls on a removable singularity.
   - The S-parameter sweep goes to 20.5 GHz so that 20 GHz is inside the mu range.
   - Whole-circuit decks with a 10 ps step ran five times slower than with 100 ps.
   - ngspice writes duplicate time points at breakpoints. The measurements drop them before
     resampling.

Mref headroom under mismatch at ss with bcs resistors
   At the ss_rc_bcs_hot crossing Mref kept 0.086 V of Vds less Vdsat, and 0.070 V in one of 10
   mismatch samples (schematic), or 0.078 V on the extracted core. The copy of M2 above Mref has its
   drain at vref (0.66 V) while M2 has its at d2 (0.91 V), so DIBL gives the copy 20 mV more Vgs
   and Mref sits 20 mV below the Vds of M1. The bcs resistors and 85 C raise the reference current
   and with it Vdsat of Mref. The copy is now 12 um in 6 fingers (was 8 um in 4), which brings dref
   level with d1. On the extracted core the least sample is 0.102 V (M1) and S21 at tt fell from
   15.31 to 15.20 dB. The case is kept in CI as the corner ss_rc_bcs_hot of signoff/sagpulse.toml
   with the own row headroom_mismatch.

Model: wake transient on the extracted core
   The first model fitted its wake time constants to the transistor output with the enable kick
   still in it, and its en input drew no current. On the schematic its pulse on the wake transient
   agreed with the transistors within 0.0063, but on the extracted core the difference was 0.110
   at tt, 0.055 at ss_hot and 0.099 at ff_hot, against the own row's 0.03. The time constants are
   now fitted with the model's own kick taken out of the transistor output, and en is loaded with
   the capacitance of core_en measured on the same core (about 32 fF, benches/model/enable_load.sp),
   so that the kit buffer's edge into the model is as slow as into the core. The difference is
   0.014 at tt and 0.0028 at ss_rc_bcs_hot (model benches of ``make burst-train`` on commit
   a8b6f72).

Model: a poor fit stopped the bench
   The fit code stopped the bench when the best fit was more than 0.05 dB off in the channel. With
   the planted Lpk fault the fit was 0.36 dB off, so the bench printed no figure at all and the
   fitted gain could not be judged. A fit error up to 3 dB is now printed as the own row model_fit
   (at most 0.05 dB), and the bench only stops above that. The faulted run at tt then gave
   model_fit 0.36 dB and model_gain 1.67 dB, both missed.

Model: wake time constant at ff_cold
   The CI run of commit 11ebab4 missed model_wake_pulse at ff_cold (0.0352 against 0.03), with
   model_wake at 1.93 ns of its 2 ns. The wake time constant was fitted to the settling times for
   0.7 to 1.4 dB. At ff_cold the kick on g1 holds the gain about 0.8 dB high for 17 ns after the
   fast part has settled, as it decays through Rb (Cin + Cgs), so the 0.7 dB time pulled the fitted
   constant to 1.43 ns against 0.22 to 0.42 ns at the other corners. The fit now takes 1 to 2 dB,
   from the wake criterion up, which gives 0.27 ns at ff_cold and moves the others by less than
   0.05 ns. The model bench at each of the six corners on the sources of commit db3497a gave at
   most 0.019 for model_wake_pulse (ff_cold) and 0.36 ns for model_wake. The slow tail itself stays
   out of the model, since it is below the 1 dB of the wake criterion and the model is first order.

Co-simulation port order after the flow
   d_cosim maps its digital vectors onto the ports of the top module in order. The flow writes the
   ports of its netlist sorted by name, so the deck's vectors no longer met the ports they were
   written for. flow/sagpulse_seq_cosim.v is a small top that restores the order of the RTL.

Layout: clashes, shorts and opens met while drawing
   - Both rows of the bias block dropped to the channel tracks on metal3 and shorted core_en to the
     supplies. The upper row now drops on metal5.
   - metal5 vdda drops touched the TopVia1 pad of a vss tap. vss is now the lowest track and vdda
     the highest.
   - The metal5 bar of g3 stopped 1.25 um short of the bottom plate of Cc, which split g3 in LVS.
   - The metal5 and via stacks on the bottom plates of Chold and the cg capacitor overlapped the
     bottom plate of Cout and shorted rf_out to vss.
   - After RS was moved, a channel drop landed on the vss tap to TopMetal2 and shorted vb to vss.
     The tap position is now searched clear of the drops.
   - The first shield line beside vb was left floating by a missing via, seen as a separate net in
     the extraction.
   - A Tcl procedure named port replaced Magic's own port command. It is now pin.
   - The MIM generator refuses sides over 30 um, so the large capacitors are four quarters.

Layout: DRC
   Stacked cuts of 0.24 um broke end-cap and minimum-area rules (now 0.4 um cut areas), half-micron
   fingers broke the metal2 minimum area (wider stubs), EXTBlock drawn from the resistor's cell
   boundary covered its guard-ring contacts (Rppd.c, now the body plus 0.2 um), tap contacts lacked
   enclosure at strip ends, TopMetal1 lacked enclosure of TopVia1 cuts that Magic places 0.22 um
   inside the contact (widened by 0.25 um), and the tap row came too close to the guard ring of RS.

Layout: S11 and the g1 bar
   With the g1 stack under the src plate on TopMetal1 (34 fF between them), S11 at tt fell from
   -12.3 dB on the schematic to -7.4 dB. g1 now runs on metal2 to metal4 only and src comes down
   on three narrow strips, which gives -8.0 dB. The rest is the g1 capacitance to vss under the
   bottom plate of Cin. Putting the bottom plate of Cin on lna_in, or retuning Ls and Lg for the
   extracted Cgs, are the remedies if the margin of 1.7 dB is needed.

Layout: reference return and RS
   A single TopVia2 cut left about 4.6 ohm in the Mref return, now about 1 ohm with a wider entry and
   more cuts. RS at the end of its row added an estimated 50 to 95 ohm of thin metal4 and single
   cuts in series with it. RS now sits under the middle of the row with multi-cut landings (15 to
   29 ohm).

Probes of inner nets on the extracted core
   The op bench read Vds and Vdsat from the schematic instances and the wake bench probed g1 inside
   the lna block. Extraction renumbers the devices and flattens g1 to xlna_g1, and signoff rewrites
   an inner node's name only where the core is instantiated in the deck itself, not inside
   sagpulse_rf, so both stopped with no such vector. The nets that the benches probe (g1, d1, g3,
   d3, s3, dref) are now ports of their blocks, so they carry the same name in the schematic and
   in the extraction. The op bench reads each device through one unit finger beside the core whose
   terminals copy the device's node voltages through ideal controlled sources in the bench, and
   scales its current by the finger count. It gives the schematic's figures to the last digit.

Sleep kick on the extracted core
   The burst bench prints vb at the wake edge against its settled value in the on phase before
   sleep (vb_wake_error_mv). On the extracted core it is -18.7 mV at tt and -25.1 mV at ff_hot,
   against -15.1 mV at tt on the schematic, so the layout adds to the kick that the sleep edge
   stores on Chold. The wake still settles within 1 dB in 8.5 to 9.1 ns at every corner, of which
   about 7 ns is the wait from en, launched 1 ns after a clock edge, to the next sampling edge.
   The short_bursts run at ff_hot drifts by -23.6 mV over twenty short bursts and wakes in
   8.53 ns. The half-size dummies on g1 and vb were therefore not added. Figures are from the CI
   run of commit ba82f96.
