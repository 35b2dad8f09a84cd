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
hand-placed wires (``make layout``, a few seconds). It measures 296.3 um by 156.6 um. The RF devices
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

``make burst-transistors`` was run again with the channel register (141 cells) and the bank, on
commit f36a866, at channel 2; runs/burst_transistors.md keeps its table beside the co-simulated
view. The transistor runs took 46.8 and 56.2 minutes. The co-simulated fidelity is 0.00021 to
0.00034 lower and its gain 0.02 to 0.05 dB lower, and every row of the burst bench is met in
both views.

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

The model bench (meas/model_bench.py) runs at every corner and channel on the extracted core. It
runs sagpulse_rf with its control pins driven through kit cells: an operating point for the held
vb, a small-signal run for the load of core_en, an S-parameter sweep from 0.1 to 20.5 GHz and a
230 ns wake and sleep with a tone at the channel's centre. S21 and S11 are each fitted by
scikit-rf's vector fitting over 2 to 7 GHz on channel 2, a window that moves with the channel's
centre, with one to three complex pole pairs, with and without a constant, and the fit with the
least error in the channel is kept. The kick that the buffer's bias step puts on rf_out, its delay
after core_en, the wake and sleep time constants and the slow tail after the wake are fitted to
the wake run with scipy. The
card is then run on the same decks, and both views are compared on the reference pulse and on a
pulse centred 0.5 ns after core_en rises. A run takes about 1.5 minutes on one core.

The wake time constant of the model is 0.30 ns at tt on channel 2, with a slow tail of 9.9% of the
gain that settles in 45 ns (model bench of ``make burst-train`` on commit 6b6a43c). The analog wake
of the core after core_en is 1.32, 2.39 and 2.78 ns at tt on channels 1, 2 and 3, because M1 and M4
are biased from Chold as soon as their switches close. The wake of the whole circuit (8.94 ns at tt
on channel 2) is mostly the clock cycle that en waits before it is sampled.

Channels 1 to 3
---------------

sagpulse serves channels 1 (3494.4 MHz), 2 (3993.6 MHz) and 3 (4492.8 MHz). Every row of a
channel is measured over 250 MHz either side of its centre, as the rows of channel 2 name 3743.6
to 4243.6 MHz (meas/channel.py). The series resonance of Lg, the input capacitor, Cgs of M1 and
Ls is moved from channel to channel by a switched input capacitor, and the channel comes from the
host on ch[1:0] through the sequencer.

Channel register
~~~~~~~~~~~~~~~~

rtl/sagpulse_seq.sv samples ch[1:0] on every edge that starts a wake: en sampled high from sleep,
the end of precharge with en high, and a wake that cancels a pending cut. It holds the code until
the next such edge and drives sel1 for 01 and sel3 for 11. 00 and 10 select channel 2, and so does
reset, so a long sleep followed by the reset pulse loses no setting that the host has not sent
again with its next wake. clk still loads only the clock gate. The logic bench runs each code
from sleep, a change while on (taken at the next wake), a change on the wake edge, a change at a
cancelled cut, ch moving during precharge and a long sleep after channel 1 followed by the reset
pulse and wakes with 00 and 01, and ch moves in its random sequences. The reset test covers sel1
and sel3. The flow (``make build`` on commit 6b6a43c, read by flow/flow_report.py) gives 141
cells, a setup slack of 4.50 ns (slow), a hold slack of 0.093 ns (fast) and no violation.

Bank sweep
~~~~~~~~~~

``make bank-sweep`` (benches/bank_sweep.py, outside CI) puts each candidate in place of the
cin_bank subcircuit of the schematic core, with the wiring estimated (5 fF on lna_in and on g1,
and 15 fF of bottom plate per pF of MIM), and runs S-parameters, noise and a held operating point
at channels 1 to 3, then the extracted core as it stands, and a wake that changes channel. The
candidates are the plan's first choice, named lead in the sweep (a fixed MIM and two switched MIM branches in parallel between
lna_in and g1, each NMOS on the lna_in side at 0 V with an rppd across it and 20 kohm into its
gate), the same with switches twice as wide, and a shunt bank (the switched branches from g1 to
vss). Each candidate's MIMs were set to centre channels 3, 2 and 1 on the schematic core. The
table below is from ``make bank-sweep`` on commit 6b6a43c (tt and ss_hot).

.. table:: Bank sweep, S-parameters and noise

   =========  =========  ======  =======  ==============  ==================  ==============  ====================
   Core       Bank       Corner  Channel  S11 worst (dB)  S11 least at (MHz)  S21 least (dB)  NF at the edges (dB)
   =========  =========  ======  =======  ==============  ==================  ==============  ====================
   schematic  lead       tt      1        -12.98          3467                13.06           2.52
   schematic  lead       tt      2        -11.22          3981                13.93           2.49
   schematic  lead       tt      3        -10.34          4467                14.97           2.51
   schematic  lead       ss_hot  1        -12.98          3508                10.98           3.34
   schematic  lead       ss_hot  2        -11.11          3936                11.98           3.27
   schematic  lead       ss_hot  3        -9.41           4416                13.11           3.23
   schematic  lead_wide  tt      1        -9.69           3467                13.25           2.17
   schematic  lead_wide  tt      2        -9.22           3981                13.59           2.46
   schematic  lead_wide  tt      3        -9.02           4467                14.26           2.74
   schematic  lead_wide  ss_hot  1        -9.24           3467                11.34           2.85
   schematic  lead_wide  ss_hot  2        -8.55           3936                11.69           3.25
   schematic  lead_wide  ss_hot  3        -7.99           4365                12.35           3.58
   schematic  shunt      tt      1        -4.92           3467                4.66            7.10
   schematic  shunt      tt      2        -6.99           3936                11.65           3.53
   schematic  shunt      tt      3        -11.07          4416                15.72           2.33
   schematic  shunt      ss_hot  1        -4.90           3350                2.19            9.50
   schematic  shunt      ss_hot  2        -6.51           3846                9.40            5.04
   schematic  shunt      ss_hot  3        -10.44          4365                13.85           2.98
   schematic  as built   tt      1        -7.83           3890                13.14           2.48
   schematic  as built   tt      2        -7.61           4365                13.85           2.52
   schematic  as built   tt      3        -7.08           4898                14.75           2.59
   schematic  as built   ss_hot  1        -7.62           3890                11.19           3.28
   schematic  as built   ss_hot  2        -7.96           4315                12.06           3.25
   schematic  as built   ss_hot  3        -7.65           4842                13.07           3.20
   extracted  as built   tt      1        -11.92          3508                12.83           2.59
   extracted  as built   tt      2        -10.87          3981                13.63           2.72
   extracted  as built   tt      3        -10.69          4519                13.94           2.89
   extracted  as built   ss_hot  1        -12.31          3508                10.62           3.47
   extracted  as built   ss_hot  2        -11.11          3981                11.38           3.64
   extracted  as built   ss_hot  3        -9.96           4416                10.90           3.84
   =========  =========  ======  =======  ==============  ==================  ==============  ====================

.. table:: Bank sweep, wake of the extracted core with and without a change of channel

   ======  =======  ============  =======================  ======================  ============
   Corner  Channel  From channel  Wake after core_en (ns)  Against no change (ns)  g1 step (mV)
   ======  =======  ============  =======================  ======================  ============
   tt      1        1             1.32                     -                       24.0
   tt      1        3             1.48                     +0.16                   61.4
   tt      2        1             1.03                     -1.11                   20.3
   tt      2        2             2.14                     -                       45.1
   tt      2        3             1.24                     -0.90                   54.6
   tt      3        1             1.38                     -1.19                   18.7
   tt      3        3             2.57                     -                       54.8
   ss_hot  1        1             1.41                     -                       16.8
   ss_hot  1        3             2.29                     +0.87                   44.0
   ss_hot  2        1             1.49                     +0.02                   14.3
   ss_hot  2        2             1.47                     -                       31.6
   ss_hot  2        3             1.57                     +0.10                   35.5
   ss_hot  3        1             1.75                     +0.43                   13.5
   ss_hot  3        3             1.32                     -                       38.4
   ======  =======  ============  =======================  ======================  ============

"as built" is the core as it stands, whose MIMs were sized on the extracted netlist: on the
schematic, without the extracted capacitance on g1, each channel's match sits about 400 MHz high.

The shunt bank cannot reach the match at channel 1: the capacitance that it adds from g1 to vss
divides the gate drive and lowers Re(Zin), so channel 1 reads -4.92 dB of S11 and 4.66 dB of S21
at tt. The wide switches lower the noise figure of channel 1 by about 0.35 dB, but their
junctions on lna_in cost 1.3 to 3.3 dB of S11 at tt and raise the noise of channel 3. The first
choice meets the S11 budget of the plan (-10 dB at tt, -8 dB at the worst corner) on the schematic at
every channel, so it was built.

The wake table is from sagpulse_rf with core_en driven directly, so it holds no clock wait. A wake
into channel 1 from channel 3 is the slowest change, 0.87 ns longer than a wake without a change at
ss_hot, inside the plan's 1 ns. At tt the wakes into channels 2 and 3 from channel 1 are faster than
those without a change; their g1 step is 19 to 20 mV against 45 to 55 mV.

The extracted rows miss two budgets of the plan that are not limits: S21 at ss_hot is 10.62 dB at
channel 1 and 10.90 dB at channel 3 against a budget of 12 dB (the row asks for 10 dB), and the
noise figure at the upper edge of channel 3 at ss_hot is 3.84 dB against a budget of 3.5 dB (the
row asks for 4.5 dB). Both are at ss_hot, where gm of M1 is lowest. The rows are met there, and
the budgets were not pursued further.

The bank as built
~~~~~~~~~~~~~~~~~

xschem/cin_bank.sch, with the reason for every size beside its device:

- Cfix, a 14.55 um MIM (0.32 pF) between lna_in and g1, centres channel 3 on the extracted core
  with both branches open. Its top plate is on g1, so its bottom plate loads lna_in, where Lg
  absorbs it, and not the gate.
- C12, 13.1 um (0.26 pF), in series with MS12 (30 um in 15 fingers, about 22 ohm on), conducts on
  channels 1 and 2 and with Cfix centres channel 2.
- C1, 27.65 um (1.15 pF), one MIM under the generator's 30 um, in series with MS1 (40 um in 20
  fingers, about 16.5 ohm on), conducts on channel 1 alone.
- RP12 and RP1 (20 kohm rppd) across each switch hold its MIM's bottom plate at 0 V when open, so
  no node floats, for a loss below 0.1 dB. RG12 (20 kohm) and RG1 (5 kohm) feed the gates, so that
  a gate floats at RF and the channel of an on switch does not load lna_in.
- Cpk, a 5.7 um MIM (50 fF) from d2 to vss, moves the peak of the load with Lpk down, so that
  channel 1 keeps its S21 at ss_hot while channel 3 gives up gain it has to spare.
- Ls went from 0.38 to 0.40 nH to raise Re(Zin), which the junctions of the switches and the
  bottom plates pull down.

The gate drivers are in the enable block on vdda (xschem/enable.sch): on12 is high on channels 1 and
2 and on1 on channel 1 alone. Each inverter drives only a gate resistor, so it is small: a 0.5 um
nMOS of minimum length and a 1 um pMOS 0.5 um long, the lengths that leak least at ff_hot. The
selects hold their level through sleep, so the power-down current gains only the drivers' leakage:
the standby bench at ff_hot (``signoff sim signoff/sagpulse.toml standby --corner ff_hot --at
channel=1,2,3`` on commit 6b6a43c) gives 3.628, 3.625 and 3.632 uA at channels 1, 2 and 3, against
3.41 uA before the channel register and the bank (``signoff sim standby ff_hot`` on commit d76ab2b),
inside the plan's 4 uA and the row's 5 uA.

A fully-on sg13_lv switch makes 4 k T / Ron of thermal noise in .noise (tests/test_switch_noise.py
runs a 40 um switch with its gate at 1.2 V and compares the output noise with the resistance of
the operating point), so nf_channels reads the switches' noise.

Inductors and benches per channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

spice/inductor_q10.spice sets the series R of each lumped inductor to 2 pi fc L / 10 from the
global fc of the channel in use, so Q is 10 at the centre of every channel;
tests/test_inductor.py checks it at the three centres. Every plain deck sets ``.param channel =
2``, from which fc, the band edges, the pulse carrier, the wake tone and the selects follow.
signoff's ``at = {channel = [1, 3]}`` rewrites that line. Each deck prints channel, fc and the R
of Lg as ngspice evaluated them, and its post step fails when they disagree with SIGNOFF_CHANNEL
(channel 2 where it is absent). At channel 1 the wake deck precharges and runs its first on phase
at channel 3, and at channel 3 at channel 1, so the whole bank switches on the wake edge; its
own rows wake_match and wake_gain read the tone's settled reflection at rf_in and its settled
gain.

Layout and the re-centred match
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

layout/sagpulse_core.tcl draws the bank at the left end of the core next to lna_in and g1. The three
MIMs have their top plates on g1, joined on TopMetal1, so no bottom plate sits on g1. The switches
sit above their MIMs, so x12 and x1 reach the bottom plates on short metal5 tabs, and lna_in runs as
a TopMetal1 spine on the left edge and a bar over the switches. The bleeders and gate resistors
stand in one column beside the spine, and the drivers lead the enable rows, so on12 and on1 run down
the left edge to the gate resistors. The core grew from 269 um by 156.6 um to 296.3 um by 156.6 um
(46381 um2). ``signoff run signoff/core.toml`` gives zero DRC errors and an LVS match. The MIMs were
resized on the extracted netlist, which re-centred channel 2 as well: its worst S11 is -10.01 dB
(ss_rc_bcs_hot, CI run of commit a11ad61), against -7.71 dB (ff_hot) before the bank.

Model at channels 1 to 3
~~~~~~~~~~~~~~~~~~~~~~~~

The model bench takes its channel from SIGNOFF_CHANNEL, rewrites the single ``.param channel =
2`` line of each of its decks, and fails when a deck prints another channel, fc or R of Lg. A
copy patched with tests/faults/model_decks_channel2.patch, which leaves every deck at channel 2,
was run outside CI at channel 3 (``signoff sim signoff/sagpulse.toml model --corner tt --at
channel=3 -j 1`` on commit 6b6a43c): it exited with 1 and gave no model row a value, with
"transistors/held.sp: the deck ran channel 2, where channel 3 was asked for" (R24).

The bank raised a slow tail on the gain after a wake, which the first-order model could not
follow. Its three attempts are under the design failures; model_wake_pulse_channels stays
missed by 0.0016 at ss_rc_bcs_hot channel 3 and is listed in signoff/pending.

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

Bank: a slow gate resistor on channel 1
   With 20 kohm into the gate of MS1, a wake into channel 1 from channel 3 settled 1.4 ns later
   than a wake without a change at ss_hot, since the 40 um gate charges through it after the wake
   edge. RG1 is now 5 kohm, and the same wake settles within 1 ns of one without a change
   (``make bank-sweep``, wake table). RG12 stays at 20 kohm.

Bank: Re(Zin) pulled down by the switches
   The junctions of the switches and the bottom plates of the branches load lna_in and lowered
   the real part of the input impedance. Ls went from 0.38 to 0.42 nH on
   the schematic, then to 0.40 nH once the MIMs were re-centred on the extracted core with Cpk on
   d2. The op rows did not move.

Benches: the band of a channel
   The benches per channel first took each channel's band as half of 499.2 MHz either side of its
   centre, which left 0.4 MHz at each edge of channel 2 unmeasured against the rows' 3743.6 to
   4243.6 MHz. meas/channel.py now takes 250 MHz either side on every channel, and the bank sweep
   reads its band from there.

Model: the slow gain tail of the bank
   With the bank in the core the transistor wake gained a slow tail: at ff_cold channel 2 the gain
   stays about 1.1 dB above its settled value until about 16 ns after core_en and decays over tens
   of ns. That sits right at the 1 dB of the wake criterion, so the wake time of the transistors
   jumps between about 1.2 ns and 4.4 ns with a small change of the tail. Three attempts were
   recorded, each with ``signoff sim signoff/sagpulse.toml model`` at channels 1 to 3:

   1. The first-order model as it stood (commit 5bf94e8, ff_cold, tt and ss_rc_bcs_hot): model_wake
      missed with 2.59 ns at ff_cold channel 2 (transistors 4.44 ns, model 1.85 ns), and
      model_wake_pulse missed with 0.0458 at ff_cold channel 2, 0.041 at ff_cold channel 1 and
      0.0308 at ss_rc_bcs_hot channel 3.
   2. A second, slow exponential on the gain after the wake (tail_share and tail_tau in
      model/sagpulse.va), fitted from 3 ns after the edge to the settled window: model_wake missed
      with 5.10 ns at ff_cold channel 1 (transistors 2.22 ns, model 7.32 ns), since the fit over
      the whole window let the tail cross 1 dB where the transistors do not; model_wake_pulse
      0.0315 at ss_rc_bcs_hot channel 3.
   3. The same tail fitted only up to 30 ns after the edge, where it matters to the criterion
      (commit f36a866, all six corners): model_wake is met everywhere (at most 1.73 ns, ff_cold
      channel 2), and model_wake_pulse is met at channel 2 (at most 0.025, ss_rc_bcs_hot) but missed
      at channel 3 of ss_rc_bcs_hot with 0.0316, where the reference pulse 0.5 ns after core_en
      reads a fidelity of 0.060 on the transistors and 0.092 on the model.

   The third is kept. The pulse 0.5 ns after core_en falls on the first-order turn-on, which the
   tail does not touch, so the miss at ss_rc_bcs_hot channel 3 is a matter of the model's turn-on
   shape. model_wake_pulse_channels stays in signoff/pending with its best figure, 0.0316.

Planted faults behind a change of Ls
   Ls went from 0.38 to 0.40 nH with the bank, and the patches of ls_tenfold and lpk_tenth, which
   carry the Ls line as context, no longer applied: the first ``.ci/run`` with the channel rows
   (commit 91edf3b) ended with signoff's faults check in error for both. Both patches were written
   again on the current spice/sagpulse_rf.spice, ls_tenfold with 4.0 nH. Before the next CI run a
   copy with each patch applied was run by hand: the sparams bench of ls_tenfold gave s21 of 2.90
   to 4.78 dB at the six corners, and the model bench of lpk_tenth gave model_gain of -2.25 to
   1.14 dB at the six corners of channel 2.
