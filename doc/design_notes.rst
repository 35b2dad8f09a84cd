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
follow. Its three attempts are under the design failures. A fourth, on the cured core, meets
model_wake_pulse_channels at every corner (Model on the cured core).

Verification cost
-----------------

CI runs on the submitting machine, and machines of one kind differ by more than two times in
speed. The cost of each bench was therefore measured on one machine, before and after the changes
below, and every deck change was judged by its figures against the old deck's at the same corner.

Before: commit 03a431e on an 8-core machine. ``signoff run signoff/sagpulse.toml`` on a clean copy
with its build took 39.4 minutes and 10878 CPU seconds (181 CPU minutes, user and system), against
98 CPU minutes that the README gave for another machine. Per-run times under load are the wall time
of each run folder in that run (from its first file to its last; one ngspice thread a run, eight
runs at once, at most two more runs of other work on the machine). The alone column is one
``signoff sim signoff/sagpulse.toml BENCH --corner tt --samples 0 -j 1`` pinned to one core, its
user and system time divided by the runs it holds (three for the benches with channel rows), with
at most three other single runs on the other seven cores.

.. list-table:: Cost before the change, commit 03a431e, same machine
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Alone, tt channel 2 (s)
     - Under load, tt channel 2 (s)
     - Under load, sum of runs (s)
     - Longest under load (s)
   * - wake
     - 18
     - 202 (227 at ff_hot channel 3)
     - 292 (238 at ff_hot channel 3)
     - 4902
     - 308 (ff_hot)
   * - model
     - 18
     - 80
     - 146
     - 1899
     - 166 (ff_hot)
   * - burst
     - 6
     - 115
     - 203
     - 1308
     - 248 (ff_cold)
   * - p1db
     - 18
     - 57
     - 69
     - 1286
     - 78 (ss_hot)
   * - standby
     - 1
     - 544
     -
     - 833 (ff_hot)
     - 833
   * - short_bursts
     - 1
     - 767
     -
     - 725 (ff_hot)
     - 725
   * - pulse
     - 18
     - 14
     - 16
     - 409
     - 33
   * - logic_flow
     - 1
     -
     - 173
     - 173
     - 173
   * - power
     - 1
     - 106
     - 156
     - 156
     - 156
   * - startup
     - 6
     - 18
     - 23
     - 150
     - 29
   * - sparams, noise, op, logic_bench, logic_reset
     - 64
     - 2 to 7
     - 1 to 5
     - 157
     - 5
   * - faults (wall time of the check)
     - 4
     -
     -
     - 253
     -

After: the CI run of commit f19fd78 on the same machine (``.ci/run`` on a clean clone, eight runs
at once, with up to two runs of other work on the machine part of the time). ``signoff run
signoff/sagpulse.toml`` took 22.2 minutes and 101 CPU minutes (56% of 181), its spec check 782 s of
wall time against 2111 s, and its five faults 551 s against 253 s for four. The run folders:

.. list-table:: Cost after the change, CI run of commit f19fd78
   :header-rows: 1

   * - Bench
     - Sum of runs before (s)
     - Sum of runs after (s)
     - Longest after (s)
     - Time-out (minutes)
   * - wake
     - 4902
     - 1325
     - 89
     - 10
   * - model
     - 1899
     - 1673
     - 107
     - 10
   * - burst
     - 1308
     - 193
     - 34
     - 10
   * - p1db
     - 1286
     - 655
     - 45
     - 30
   * - standby
     - 833
     - 438
     - 438
     - 30
   * - short_bursts
     - 725
     - 187
     - 187
     - 30
   * - pulse
     - 409
     - 289
     - 19
     - 30
   * - logic_flow
     - 173
     - 98
     - 98
     - 15
   * - power
     - 156
     - 79
     - 79
     - 30
   * - startup
     - 150
     - 93
     - 18
     - 30
   * - sparams, noise, op, logic_bench, logic_reset
     - 157
     - 120
     - 3
     - 30
   * - all runs of the rows
     - 11996
     - 5150
     -
     -

The runs of the rows take 43% of their former time. The whole configuration takes 56%, since the
planted fault of the cure reruns the wake at six corners on a rebuilt layout and the model's fourth
attempt adds a transistor run and two model runs to every model bench (1673 s against 1299 s for the
cheaper decks alone). The halving that was aimed at is missed by 6% of the old CPU time; the model
bench and the P1dB deck are the largest costs left. Every bench's longest run is at most a quarter
of its time-out.

Cheaper decks
~~~~~~~~~~~~~

- The co-simulated decks (wake, burst, short_bursts) drove clk, rst_n, en and ch through two kit
  inverters each. The sequencer reads those pins through an adc_bridge alone, so the inverters
  loaded nothing but set the time steps, about 110 accepted steps a clock cycle in the precharge
  and the off time. Each pin is now a source with 30 ps ramps through 1 kohm, about the output
  resistance of a kit inv_4. The sequencer's outputs keep their kit buffers, so the core still sees
  a kit cell's edge and drive. The prelude and off time of a wake at tt fell from 175164 Newton
  iterations to 35353.
- The power and standby decks clock the transistor sequencer's clock gate from the same source
  through 1 kohm (the kit inv_4 gave that pin a 27 ps edge). en, rst_n and ch keep their kit
  inverters, since they switch at most once. Standby no longer saves the supply voltages.
- The wake and short_bursts tones last 122 ns from 12 ns before the en edge, in place of 262 ns,
  since the gain now settles within 3 ns of core_en at channel 2. The post step still reads the
  settled level over the last 50 ns of the tone.
- The P1dB staircase reads the small-signal gain at -40 dBm and then steps from -28 to -10 dBm
  (20 steps of 5 ns, 151 ns in all, against 36 steps and 231 ns). The steps below -28 dBm
  compressed the gain by under 0.05 dB and the highest P1dB is -16.6 dBm. The carrier runs 55 ns
  ahead, so each kept step meets it at its old phase.
- The model bench's wake decks start 7 pulse periods earlier and stop 10 ns after sleep, its pulse
  decks start 0.5 ns ahead of the window read, and its S-parameter sweep covers 1.50 to 7.59 GHz,
  the fit windows of the three channels.

Levers that were tried and left out: a few femtofarads on the co-simulated pins (their RC corners
doubled the steps a cycle), ngspice's default trtol in the co-simulated decks (a third cheaper, but
wake_gain_db moved by -0.12 dB and wake_match_db by -0.22 dB), a 4 ns maximum step (0.6% fewer
iterations, because the clock's breakpoints hold the step), a maximum step of 7.5 ps in the P1dB
deck (+0.20 dB of P1dB at channel 3), the P1dB lead-in cut alone (10% fewer iterations, 2% less
CPU) and a shorter standby prelude (no measurable saving).

Figures of each changed deck at tt on channel 2 (standby and short_bursts at ff_hot, their corner),
old deck against new on the same core, each pair started together on cores of its own (the decks
on the core of commit 03a431e, ``signoff sim signoff/sagpulse.toml BENCH --corner C --samples 0 -j
1`` from both trees; the P1dB pair at tt and ss_cold, channels 1 to 3; the model bench pair at the
six corners and three channels, before its fourth attempt):

.. list-table:: Old deck against new, extracted core
   :header-rows: 1

   * - Bench
     - Figure
     - Old
     - New
     - CPU old, new (s)
   * - wake, tt ch 2
     - wake_ns, wake_gain_db, wake_match_db
     - 8.944, 14.2724, -13.1458
     - 8.815, 14.2721, -13.1473
     - 285, 147
   * - wake, ff_hot ch 3
     - wake_ns, wake_gain_db, wake_match_db
     - 9.125, 15.4648, -13.4027
     - 9.173, 15.4638, -13.4060
     - 295, 149
   * - burst, tt
     - first_fidelity, burst_fidelity, burst_gain_db
     - 0.998928, 0.998836, 14.2185
     - 0.998913, 0.998824, 14.2177
     - 144, 42
   * - short_bursts, ff_hot
     - wake_ns, vb_drift_mv
     - 8.546, -25.39
     - 8.605, -25.42
     - 914, 254
   * - standby, ff_hot
     - pd_current_ua
     - 3.6252
     - 3.5983
     - 516, 370
   * - power, tt
     - power_mw
     - 12.546974
     - 12.546955
     - 119, 90
   * - p1db, tt ch 2
     - p1db_in_dbm, p1db_gain_db
     - -17.807, 14.245
     - -17.960, 14.293
     - 387, 244 (six runs)
   * - model, tt ch 2
     - s21_error_db, wake_error_ns, wake_fidelity_error
     - 0.0181337, 1.26948, 0.00428367
     - 0.0181337, 1.26948, 0.00428361
     - 83, 64

Three differences pass the tolerances we set (0.1 ns, 0.05 dB, 2e-4, 0.1 uA), each with a cause:

- wake_ns at tt moved by -0.129 ns (channel 2) and -0.105 ns (channel 3). Without the inverters the
  wake edge comes 101.5 ps earlier in absolute time, so the carrier meets it at another phase. The
  envelope after a wake carries a ripple of about 1 dB at fc, because the one-period demodulation
  does not null the buffer's kick, and the last crossing of 1 dB falls on one of its crests. A run
  of the new deck with the carrier shifted by the same 101.49 ps gave 8.932 ns, 12 ps from the old
  deck, which is the change of core_en against en. The wake figure thus carries about 0.07 ns from
  the carrier's phase.
- p1db_in_dbm moved by -0.13 to -0.23 dB and p1db_gain_db by +0.04 to +0.05 dB at tt and ss_cold on
  the three channels. The old first step ended on the 0.2 ns ramp to the next level, inside its
  read window, while the output lagged behind the source, so the small-signal gain read low by
  about 0.05 dB. The gain slope at P1dB is about 0.23 dB/dB, so P1dB moves by about 0.2 dB. The new
  -40 dBm step holds to the end of its window.
- pd_current at ff_hot moved by -0.027 uA, all of it in vddd, with the shape of the clock edge
  into the clock gate (a 50 ps ramp gave -0.036 uA).

The model bench pair over all 18 runs moved no row by more than 0.0039 ns, 2.6e-5 of fidelity or
1e-7 dB, and took 1299 s of CPU against 1586 s.

Second pass
~~~~~~~~~~~

The models configuration was still at 56% of its former CPU time, so the costliest decks were
measured once more, deck by deck, at tt on channel 2 (ngspice by hand in a run folder of commit
670097d, one thread, each pinned to a core). In the model bench the transistor wake deck took
25.9 s of about 70 s, at its 10 ps maximum step through the whole tone, the two pulse decks 8.0 and
7.2 s, each model wake run 6.5 s and the python fit 5.4 s. The P1dB deck took 28.5 s, of which 5.4 s
were its quiet lead-in and 5.5 s the three steps above -13 dBm, which no corner reads. The wake deck
took 54.4 s, about half of its 52332 time points inside the tone at about 4.3 ps a step, which its
truncation error sets (a tstep of 2 ps gave 52335 points).

- Model bench: the wake deck sleeps 110 ns after the wake in place of 160 ns, and the settled level
  is read over the last 50 ns before sleep. The first pair of model runs, which gives only the kick
  lag, runs wake_start.sp (the first 10 ns after the wake of wake.sp) in place of the whole deck.
- P1dB: the tone starts at 5 ns in place of 40 ns, the -40 dBm step lasts 5 ns like the others,
  and the staircase stops at -13 dBm (91 ns against 151 ns). The carrier runs 100 ns ahead, so every
  step meets it at its old phase.
- Pulse: the pulse is centred at 16.5 ns and the run stops at 53.5 ns, the end of the window read.
- Wake and short_bursts: the tone starts 4 ns ahead of the en edge (12 ns in short_bursts) and ends
  90 ns after it, and the settled level is the mean over the last 30 ns of the tone in place of
  50 ns (WAKE_SETTLED in meas/benches.py).

Old deck against new on the same core, each pair started together on cores of their own
(``taskset -c N signoff sim signoff/sagpulse.toml BENCH --corner C [--at channel=3] --samples 0
-j 1`` from both trees, CPU of the whole command from /usr/bin/time, three channels at tt unless
named):

.. list-table:: Second pass, old deck against new, extracted core
   :header-rows: 1

   * - Bench
     - CPU old, new (s)
     - Largest change of a figure
   * - model, tt
     - 208.8, 169.8
     - wake_error_ns 0.045 to 0.130 ns at channel 1 (a tenth of its margin is 0.19 ns)
   * - model, ss_hot and ss_rc_bcs_hot, channel 3
     - 170.2, 131.7
     - at most 0.0002 on any row
   * - p1db, ss_hot
     - 90.2, 60.8
     - p1db_in_dbm 0.0004 dB (tt and ss_hot, three channels)
   * - pulse, tt
     - 37.0, 28.4
     - none in six digits
   * - wake, tt, tone from 4 ns ahead (commit 670097d)
     - 175.6, 172.4
     - settled_gain_ns 0.0005 ns
   * - wake, tt, last 30 ns of a tone to 90 ns (commit 9163f18)
     - 182, 150 (three runs at once, wall 68 and 57 s)
     - wake_gain_db 0.002 dB, settled_gain_ns 0.0004 ns

The model's rows move by less than a tenth of their margins for one cause. The gain after a wake
falls by about 0.1 dB every 30 ns over the tone (0.33 dB above the old settled level 20 ns after the
wake, -0.03 dB at 155 ns, tt channel 2), so the earlier settled window reads about 0.1 dB higher and
the fitted tail share falls (0.041 to 0.029 at tt channel 2). The S-parameter, fit, gain and pulse
rows are unchanged.

The model bench keeps its settled window of 50 ns (design failures, model bench on the wake
bench's shorter settled window).

After: ``.ci/run`` on a clean clone of commit c1ddbef, the same machine, empty HOME. signoff/sagpulse.toml
ended SIGNOFF PASS in 821 s of wall time (spec 510 s, faults 311 s) and 63 CPU minutes, 35% of the
181 of commit 03a431e; the whole of ``.ci/run`` took 18.3 minutes and 70.6 CPU minutes. The run of
commit 1656d2a, with other simulations of ours on the machine, took 81 CPU minutes (45%) for the
same configuration. Sum of run-folder times, the same measure as in the tables above:

.. list-table:: Cost after the second pass, CI run of commit c1ddbef (loaded run of 1656d2a in brackets)
   :header-rows: 1

   * - Bench
     - Sum of runs (s)
     - Longest (s)
     - Time-out (minutes)
   * - wake
     - 837 (1041)
     - 50 (66)
     - 10
   * - model
     - 988 (1227)
     - 61 (76)
     - 10
   * - p1db
     - 325 (417)
     - 19 (28)
     - 30
   * - standby
     - 314 (431)
     - 314 (431)
     - 30
   * - pulse
     - 150 (185)
     - 9 (13)
     - 30
   * - burst
     - 158 (179)
     - 27 (31)
     - 10
   * - short_bursts
     - 139 (179)
     - 139 (179)
     - 30
   * - logic_flow
     - 69 (83)
     - 69 (83)
     - 15
   * - power, startup, sparams, noise, op, logic
     - 218 (270)
     - 63 (84)
     - 30
   * - all runs of the rows
     - 3196 (4012)
     -
     -
   * - faults (run folders)
     - 599 (841)
     -
     -

Every bench's longest run is at most a quarter of its time-out in both runs.

Settled gain after a wake
-------------------------

The wake kick (M1's gate charge as d1 jumps when cg rises) put 19 to 61 mV on g1, which then
decayed through Rb (Cin + Cgs), 4 to 14 ns over the channels. The wake bench's settled-gain figure
(core_en to the last time the tone's output envelope is outside 0.5 dB of its settled value) read
up to 5.35 ns on the old core (ss_cold channel 2), and its analog wake (core_en to 1 dB) up to
2.33 ns (ss_hot and ss_rc_bcs_hot, channel 1), from the post step run on the wake outputs of the
CI-like run of 03a431e.

``make kick-sweep`` (benches/kick_sweep.toml, benches/kick_sweep.py, decks in benches/kick/, outside
CI) puts each candidate into the extracted core with its wiring estimated, wakes sagpulse_rf with a
tone at channels 1 to 3 from core_en driven directly, and runs S-parameters and noise. The
candidates were half-size dummies on g1 and vb driven by core_en_b, a switch tying g1 to vb while
the core is off (with and without a window after the wake), half the cg driver, Rb of 3 kohm, and
capacitors into g1 (and vb) from core_en_b at Rb of 5 and 10 kohm. The candidates were first run
one at a time while the sweep was written. The whole sweep was then recorded as one run of the
target on commit 865579f at tt, ff_cold and ss_hot (runs/kick_sweep.md; about 42 minutes on three
cores), with the later candidates of the bank and of Rb beside these. Its wakes on channel 2:

.. list-table:: make kick-sweep, wake on channel 2, settled gain / wake (ns), extracted core
   :header-rows: 1

   * - Candidate
     - Wake
     - tt
     - ff_cold
     - ss_hot
   * - netlist
     - 2
     - 1.29 / 1.13
     - 1.55 / 1.08
     - 1.66 / 1.61
   * - none
     - 2
     - 3.26 / 1.26
     - 2.84 / 1.31
     - 2.59 / 1.57
   * - dummies
     - 2
     - 1.52 / 1.23
     - 1.54 / 1.07
     - 1.61 / 1.58
   * - tie_gate
     - 2
     - 1.95 / 1.41
     - 1.60 / 1.34
     - 2.55 / 1.56
   * - bypass
     - 2
     - 1.68 / 1.65
     - 1.43 / 1.33
     - 1.97 / 1.85
   * - cg_half
     - 2
     - 3.77 / 1.29
     - 3.31 / 0.93
     - 2.71 / 2.47
   * - rb_3k
     - 2
     - 2.54 / 1.26
     - 2.32 / 1.30
     - 2.57 / 1.57
   * - coupled_both
     - 2
     - 1.53 / 1.25
     - 1.78 / 1.29
     - 1.61 / 1.58
   * - coupled_10k
     - 2
     - 1.29 / 1.13
     - 1.55 / 1.07
     - 1.66 / 1.61
   * - ckick_22
     - 2
     - 1.52 / 1.13
     - 1.80 / 1.08
     - 1.64 / 1.60

dummies are nMOS capacitors of 8 um on g1 and 16 um on vb gated by the inverse of core_en, tie_gate
a transmission gate from g1 to vb open once a delay after core_en has run, bypass the same gate
closed only in that delay, cg_half the cg driver at half its width, coupled_both 30 fF into g1 and
50 fF into vb from a new inverter, coupled_10k the drawn cure on the core without it.

The cure chosen is Ckick, a 36 fF MIM from core_en_b into g1 through Rkick (two 10 kohm rppd in
series). core_en_b falls with the wake and takes about the charge that M1's gate gives g1 as d1
rises, and 20 kohm with Ckick (about 0.7 ns) follows the rise of cg. At RF Ckick looks like 20 kohm
to g1, so it barely loads the input. Rb went from 5 to 10 kohm, since it no longer sets the
settling and 10 kohm beside the 20 kohm loads g1 less, and the g1 bar under M1 was narrowed so
that S21 does not fall. Both are in xschem/lna.sch and layout/sagpulse_core.tcl (commit 6bb9bbf).

Wake bench on the cured core (``signoff sim signoff/sagpulse.toml wake --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_rc_bcs_hot --samples 0``, extracted core, commit 58288b5, whose
core and wake deck are those of the CI run below), ns:

.. list-table:: settled_gain_ns / analog_wake_ns after a wake, extracted core
   :header-rows: 1

   * - Corner
     - Channel 1 (from 3)
     - Channel 2
     - Channel 3 (from 1)
   * - tt
     - 1.96 / 1.67
     - 1.27 / 1.11
     - 4.49 / 1.65
   * - ss_cold
     - 3.00 / 2.42
     - 1.62 / 1.58
     - 5.51 / 1.73
   * - ss_hot
     - 3.17 / 2.51
     - 1.64 / 1.59
     - 4.50 / 1.89
   * - ff_cold
     - 1.65 / 1.38
     - 1.53 / 1.05
     - 3.78 / 1.68
   * - ff_hot
     - 1.67 / 1.39
     - 1.29 / 1.04
     - 2.10 / 1.69
   * - ss_rc_bcs_hot
     - 3.03 / 2.47
     - 1.58 / 1.36
     - 2.67 / 1.80

Channel 2 met both budgets at every corner (at most 1.64 ns and 1.59 ns). The wakes at channels
1 and 3 start on the other outer channel, and with the selects moving on the wake edge the cure
missed there: settled gain up to 5.51 ns at channel 3 and analog wake up to 2.51 ns at channel 1,
against 1.89 ns and 2.33 ns on the old core. The sweep's wakes then stayed on one channel, so the
switches' charge on the wake edge was not in the choice. The next section gives the cause and the
cure, the half-cycle stage of the sequencer.

The planted fault kick_from_core_en drives Ckick from core_en in the schematic and the layout
alike, so LVS still matches and Ckick adds its charge to the wake kick in place of taking it away. It is aimed at
settled_gain on the wake bench, the cheapest bench that shows the settling from core_en.

The bank at a change of channel
-------------------------------

The wakes of the wake bench at channels 1 and 3 start on the other outer channel. With the selects
and core_en moving on the same clock edge, the bank switched while the core woke, and the cure
above missed there (CI of f19fd78: settled gain up to 5.51 ns at ss_cold channel 3, analog wake
up to 2.51 ns at ss_hot channel 1).

We looked at the bank's nodes in a hand run of the kick sweep's wake deck at tt with the open
nodes x1 and x12, the switch gates and d1 saved (extracted core of commit 03c0402, selects on the
wake edge):

- Into channel 3 from channel 1 both switches open while the gate charge of the wake arrives.
  That charge still meets the capacitance of channel 1, so g1 does not rise as it does in a wake
  on channel 3. The switches' channel charge then leaves x1 and x12 about 29 mV low at 2.5 ns
  after core_en, and g1 follows them through C1 and C12 to 23 mV below its final value. x1 and
  x12 relax through their 20 kohm rppd in about 5 ns, and the gain with them (0.69 dB low 3 ns
  after core_en).
- Into channel 1 from channel 3 the gates rise in about 3.5 ns through the 1 um by 0.5 um
  pull-ups of the enable block, so the network reaches channel 1 only after the wake.

The same deck with the selects moved 30, 8 or 4 ns before core_en (``.param lead`` of
benches/kick/wake.sp, hand runs at tt, and at ss_hot for 8 and 4 ns) settled like a wake on one
channel, and at 4 ns the six corners stayed within 2.08 ns of settled gain (ss_cold, into channel
3) and 1.65 ns of analog wake (ss_hot, into channel 1). With the selects on the wake edge, no change
of the bank itself got there. ``make kick-sweep`` on commit 865579f (runs/kick_sweep.md holds the
whole table) wakes each candidate both ways; its wakes that change channel, as settled gain / analog
wake in ns:

.. list-table:: make kick-sweep, settled gain / wake (ns), extracted core
   :header-rows: 1

   * - Candidate
     - Wake
     - tt
     - ff_cold
     - ss_hot
   * - netlist
     - 1 from 3
     - 1.43 / 1.16
     - 1.32 / 1.17
     - 1.70 / 1.65
   * - netlist
     - 1 from 3, on the edge
     - 2.04 / 1.74
     - 1.49 / 1.22
     - 3.14 / 2.55
   * - netlist
     - 3 from 1
     - 1.24 / 1.13
     - 1.51 / 1.07
     - 1.87 / 1.57
   * - netlist
     - 3 from 1, on the edge
     - 4.43 / 1.62
     - 3.75 / 1.65
     - 4.87 / 1.88
   * - none
     - 1 from 3
     - 1.32 / 1.28
     - 1.34 / 1.07
     - 1.68 / 1.42
   * - none
     - 1 from 3, on the edge
     - 1.99 / 1.73
     - 1.48 / 1.22
     - 2.83 / 2.50
   * - none
     - 3 from 1
     - 3.03 / 1.03
     - 2.61 / 1.29
     - 2.64 / 1.54
   * - none
     - 3 from 1, on the edge
     - 1.81 / 1.59
     - 1.66 / 1.44
     - 1.90 / 1.78
   * - ckick_22
     - 1 from 3
     - 1.43 / 1.26
     - 1.33 / 1.17
     - 1.70 / 1.64
   * - ckick_22
     - 1 from 3, on the edge
     - 2.02 / 1.74
     - 1.49 / 1.22
     - 2.99 / 2.53
   * - ckick_22
     - 3 from 1
     - 1.26 / 1.12
     - 1.72 / 1.07
     - 1.77 / 1.56
   * - ckick_22
     - 3 from 1, on the edge
     - 2.49 / 1.61
     - 2.09 / 1.63
     - 2.10 / 1.87
   * - bank_gates_260
     - 1 from 3
     - 1.43 / 1.27
     - 1.32 / 1.17
     - 1.70 / 1.65
   * - bank_gates_260
     - 1 from 3, on the edge
     - 1.74 / 1.46
     - 1.47 / 1.20
     - 2.69 / 2.15
   * - bank_gates_260
     - 3 from 1
     - 1.25 / 1.13
     - 1.52 / 1.07
     - 1.86 / 1.57
   * - bank_gates_260
     - 3 from 1, on the edge
     - 2.69 / 1.38
     - 3.29 / 1.40
     - 2.10 / 1.77
   * - bank_across_5k
     - 1 from 3
     - 1.43 / 1.16
     - 1.32 / 1.17
     - 1.70 / 1.65
   * - bank_across_5k
     - 1 from 3, on the edge
     - 2.03 / 1.74
     - 1.49 / 1.22
     - 3.14 / 2.55
   * - bank_across_5k
     - 3 from 1
     - 1.25 / 1.02
     - 1.51 / 1.07
     - 1.69 / 1.56
   * - bank_across_5k
     - 3 from 1, on the edge
     - 2.72 / 1.61
     - 2.09 / 1.64
     - 3.32 / 1.87
   * - bank_dummies
     - 1 from 3
     - 1.43 / 1.28
     - 1.33 / 1.18
     - 1.70 / 1.65
   * - bank_dummies
     - 1 from 3, on the edge
     - 2.08 / 1.79
     - 1.50 / 1.24
     - 3.37 / 2.71
   * - bank_dummies
     - 3 from 1
     - 1.26 / 1.13
     - 1.52 / 1.08
     - 1.86 / 1.57
   * - bank_dummies
     - 3 from 1, on the edge
     - 2.28 / 1.88
     - 1.86 / 1.65
     - 3.77 / 2.59
   * - bank_off
     - 1 from 3
     - 1.43 / 1.26
     - 1.32 / 1.17
     - 1.70 / 1.65
   * - bank_off
     - 1 from 3, on the edge
     - 2.29 / 1.77
     - 1.73 / 1.48
     - 3.40 / 2.79
   * - bank_off
     - 3 from 1
     - 1.23 / 1.14
     - 1.50 / 1.07
     - 2.07 / 1.57
   * - bank_off
     - 3 from 1, on the edge
     - 4.24 / 2.87
     - 2.75 / 2.44
     - 6.21 / 3.79

netlist is the core as drawn, none the core without Ckick and with Rb at 5 kohm, ckick_22 a Ckick
of 22 fF, bank_gates_260 gate resistors of 260 ohm on both switches, bank_across_5k 5 kohm across
them, bank_dummies half-size dummy switches on x1 and x12 gated by sel1_b and sel3 through resistors
equal to the switches', and bank_off pull-downs 2 um long in the bank's gate drivers. The gate
resistors of 260 ohm also take 0.2 to 0.6 dB of gain, because the gates no longer float at RF, and
the dummies 0.4 to 0.7 dB, from their channels on the open nodes (hand runs at tt).

The cure is in the sequencer. core_en, ref_en and hold now come from a stage on the falling edge
of gclk, half a cycle (4.0 ns) after the rising edge on which the selects move. Every rising edge
of gclk is followed by its falling edge, so the stage takes the state before the clock gate shuts,
and the gate itself still decides from the state. The sleep and wake kicks keep their pairing,
since core_en and hold still fall on the same edge. The wake from the en edge grows by half a
cycle, and the on time does not change.

The wake bench of the CI run of commit c1ddbef (extracted core, sequencer co-simulated) meets both
rows at every corner and channel, at most 2.11 ns of settled gain (ss_cold, into channel 3) and
1.62 ns of analog wake; the datasheet gives every corner and channel.

The price is half a cycle of wake from the en edge (wake_ns 12.60 to 13.22 ns at channels 1 to 3
against 8.67 to 10.13 ns, short_bursts 12.61 ns against 8.61 ns) and the setup slack of the flow
(1.98 ns against 4.50 ns), with the hold slack at 0.079 ns against 0.093 ns after the clock tree
lost its dummy loads. These rows keep most of their margin, but less than before.

The logic bench reads core_en, ref_en and hold after each falling edge and fails when they move on
a rising edge, and tests/test_logic_run.py adds the slip of the channel register onto the falling
edge, which the bench catches. hold_two_cycles was rebased on the new RTL. The flow met timing
(setup slack 1.98 ns at slow, now over the half-cycle paths to the outputs, hold slack 0.079 ns at
fast), after CTS was told to add no dummy loads, whose open outputs the SPICE netlist of the
sequencer could not connect. Hand runs on commit 9163f18: logic_bench with no failure over
14335 edges, logic_reset with no unknown output, pd_current 3.565 uA at ff_hot (3.60 before), power
12.547 mW at tt, burst at tt and short_bursts at ff_hot met.


Model on the cured core
-----------------------

The core now carries Ckick (36 fF into g1 from core_en_b through Rkick, two 10 kohm rppd) with Rb
raised to 10 kohm. We ran the model bench on the extracted core at the six corners and channels 1 to
3, first with the model as it stood and then with a fourth attempt on its turn-on. The fourth
attempt meets every model row at every run, model_wake_pulse_channels included, so model_wake_pulse_channels
left signoff/pending.

Results
~~~~~~~

Worst value of each row over the 18 runs (six corners, channels 1 to 3), extracted core. The old
core is the core before Ckick with the same model bench decks. The present model is the model of
commit 2a7d43a, and attempt 4 is commit 685ee19.

.. list-table:: model rows, worst of 18 runs, extracted core
   :header-rows: 1

   * - Row (figure)
     - Limit
     - Old core, present model
     - Cured core, present model
     - Cured core, attempt 4
   * - model_s21, model_s21_channels (s21_error_db)
     - at most 0.5 dB
     - 0.0235 (ff_cold ch 1)
     - 0.0235 (ff_cold ch 1)
     - 0.0235 (ff_cold ch 1)
   * - model_wake, model_wake_channels (wake_error_ns)
     - at most 2 ns
     - 1.73 (ff_cold ch 2)
     - 0.558 (ff_cold ch 3)
     - 0.450 (ff_cold ch 3)
   * - model_wake_pulse, model_wake_pulse_channels (wake_fidelity_error)
     - at most 0.03
     - 0.0316 (ss_rc_bcs_hot ch 3), 1 missed
     - 0.0459 (ss_rc_bcs_hot ch 3), 10 missed
     - 0.0052 (ff_cold ch 1), none missed
   * - model_wake_ns (wake_ns_model)
     - at most 50 ns
     - 2.71 (ff_cold ch 2)
     - 1.72 (ss_hot ch 3)
     - 1.58 (ss_hot ch 2)
   * - model_fit, model_fit_channels (fit_error_db)
     - at most 0.05 dB
     - 0.0238 (ff_cold ch 1)
     - 0.0238 (ff_cold ch 1)
     - 0.0238 (ff_cold ch 1)
   * - model_gain, model_gain_channels (s21_min_db_model)
     - at least 10 dB
     - 10.60 (ss_hot ch 1)
     - 10.64 (ss_hot ch 1)
     - 10.64 (ss_hot ch 1)
   * - model_agreement, model_agreement_channels (fidelity_error)
     - at most 0.03
     - 1.21e-4 (ss_cold ch 3)
     - 1.21e-4 (ss_cold ch 3)
     - 1.21e-4 (ss_cold ch 3)

model_s21, model_fit, model_gain and model_agreement do not depend on the wake fits, so attempt 4
leaves them exactly as they were on the cured core. model_wake is at or below its value with the
present model at every run.

.. list-table:: wake_fidelity_error and wake_error_ns (ns) per run, old core / cured core with the present model / cured core with attempt 4
   :header-rows: 1

   * - Corner
     - Channel 1
     - Channel 2
     - Channel 3
   * - tt
     - 0.0129 / 0.0342 / 0.0001, 0.045 / 0.130 / 0.045
     - 0.0043 / 0.0078 / 0.0007, 1.269 / 0.095 / 0.046
     - 0.0030 / 0.0029 / 0.0001, 1.690 / 0.121 / 0.100
   * - ss_cold
     - 0.0082 / 0.0295 / 0.0010, 0.000 / 0.241 / 0.019
     - 0.0243 / 0.0372 / 0.0006, 0.739 / 0.203 / 0.024
     - 0.0284 / 0.0337 / 0.0037, 1.164 / 0.181 / 0.021
   * - ss_hot
     - 0.0050 / 0.0262 / 0.0019, 0.232 / 0.240 / 0.019
     - 0.0179 / 0.0343 / 0.0003, 0.015 / 0.206 / 0.085
     - 0.0242 / 0.0337 / 0.0006, 0.174 / 0.180 / 0.015
   * - ff_cold
     - 0.0192 / 0.0407 / 0.0052, 0.879 / 0.281 / 0.272
     - 0.0008 / 0.0246 / 0.0030, 1.729 / 0.298 / 0.259
     - 0.0149 / 0.0126 / 0.0010, 1.580 / 0.558 / 0.450
   * - ff_hot
     - 0.0168 / 0.0322 / 0.0010, 0.012 / 0.090 / 0.013
     - 0.0038 / 0.0153 / 0.0042, 0.028 / 0.040 / 0.029
     - 0.0095 / 0.0051 / 0.0002, 0.016 / 0.057 / 0.020
   * - ss_rc_bcs_hot
     - 0.0048 / 0.0350 / 0.0025, 0.004 / 0.231 / 0.019
     - 0.0250 / 0.0451 / 0.0006, 0.200 / 0.203 / 0.017
     - 0.0316 / 0.0459 / 0.0027, 0.171 / 0.184 / 0.014

The fidelity of the reference pulse 0.5 ns after the wake is low on both views (0.018 to 0.26),
because the enable kick on rf_out carries far more energy than the pulse. At ss_rc_bcs_hot channel
3 it is 0.0451 on the transistors and 0.0478 on the model of attempt 4.

The model's fitted figures on the cured core with attempt 4:

- the gain rises 0.37 to 0.40 ns after core_en at ff, 0.58 to 0.61 ns at tt and 0.95 to 1.05 ns at
  the slow corners, with a time constant of 0.04 to 0.28 ns;
- the model's kick came 33 to 72 ps late against the fitted kick before its delays were cut, and
  -0.5 to 1.7 ps after;
- the kick's residual is 0.04 % to 0.45 % of its energy.

Runs
~~~~

Every run is on the extracted core, with ``signoff sim`` from the project root.

.. list-table::
   :header-rows: 1

   * - Commit
     - Command
     - Runs
   * - e3fda02 (old core)
     - ``taskset -c 4,5 signoff sim signoff/sagpulse.toml model --corner C --at channel=N -j 1 --out NEW``
     - each corner and channel, one at a time
   * - 2a7d43a (cured core, present model)
     - ``taskset -c 4,5 signoff sim signoff/sagpulse.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_rc_bcs_hot -j 2 --out build/model-cured``
     - 18, of which ff_hot (channels 1 to 3) and tt channel 1 stopped (see below)
   * - f171b8f (present model, nodeset on g1)
     - ``taskset -c 4,5 signoff sim signoff/sagpulse.toml model --corner ff_hot -j 1 --out build/model-cured-ffhot`` and ``... --corner tt --at channel=1 -j 1 --out build/model-cured-tt1``
     - the four that stopped
   * - 37a9021 (attempt 4, step 1)
     - as 2a7d43a, ``--out build/model-try``
     - 18
   * - 768a77f (attempt 4, step 2)
     - as 2a7d43a, ``--out build/model-try2``
     - 18
   * - 685ee19 (attempt 4)
     - as 2a7d43a, ``--out build/model-attempt4``, exit 0
     - 18

The 18 runs of 685ee19 took 1575 s of CPU (user plus system) and 831 s on the two cores, the longest
about 100 s. Attempt 4 adds a 10 ns transistor run and a second model wake run with two short
model runs to every bench run, an estimated 17 s of CPU from the hand runs of the decks. ``taskset -c 4,5 make test`` passed at 685ee19
(550 tests).

the off-state operating point on the cured core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench stopped on the cured core at ff_hot on every channel with "Timestep too small;
initial timepoint: trouble with node xdut.xcore.s3", and at tt on channel 1 with "singular matrix,
check node xdut.xcore.xlna_kick" (gmin stepping then converged, but the runner treats the line as
a failure). Both came from the transistor wake deck, which starts with the core off and vb set by
.ic to its held value. At ff_hot the operating point put g1 at 1.04e14 V. At DC g1 sits at vb
through Rb, so the bench now adds ``.nodeset v(xdut.xcore.g1)`` at the held vb beside the .ic, in
every deck that wakes the core (commit f171b8f). With it both cases converge with g1 at vb (0.5777 V
at ff_hot, 0.6260 V at tt), and the present model then gave model_wake_pulse_channels 0.0322 at
ff_hot channel 1 and 0.0342 at tt channel 1, both missed. The whole-circuit decks that start with
the core off may meet the same operating point.

the model's turn-on on the cured core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the present model the cured core missed model_wake_pulse at 10 of 18 runs, where the old core
missed it at one. The pulse's centre falls 0.2 to 0.35 ns after core_en, so the fidelity is set by
the first nanosecond of the wake. We took the output apart with a second transistor run of the
wake with the tone inverted: half the difference is the tone's passage alone and half the sum is
the kick alone.

- At ss_rc_bcs_hot channel 3 the tone's envelope stays below 1% of its settled value until 0.8 ns
  after core_en and then rises (0.22 at 1.0 ns, 0.59 at 1.2 ns, 0.89 at 1.5 ns), since Ckick holds
  g1 low at first. The present fit had the gain start with the kick 0.46 ns after core_en with a
  time constant of 0.52 ns, from the settling times for 1 to 2 dB, so the model's output in the
  channel's band carried 2.7 times the transistors' energy around the pulse.
- The kick's content in the channel, which is what the pulse's correlation sees, was not fitted.
  The kick was fitted to the output averaged over one carrier period, whose boxcar has its null at
  the carrier. At ff_cold the transistors' kick rings at 4.7 to 4.9 GHz with 0.15 to 0.18 ns, and
  its energy in the channel's band was 1.5 times the model's.
- The model's kick came late. The kit buffer's edge into the model's constant 37 fF load comes 11
  to 25 ps after the core's, and the model's 20 mV logistic threshold smeared its kick.

Fourth attempt: turn-on and kick from two tone runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/model/turn_on.sp is the wake deck with the tone inverted, stopping 10 ns after the wake. The
bench takes the kick and the tone's part from it and the wake run over 2 ns before to 9 ns after the
core_en edge. It fails where the two core_en edges are more than 5 ps apart, where the sources are
not opposite within 5% of the tone, or where either run does not hold the span. The fit changed in
three steps, each run at all 18 runs:

1. The gain gets its own delay (gain_delay in model/sagpulse.va). The gain turns on with the later
   of the kick's and its own threshold and off with the earlier, so the sleep keeps the kick's
   delay. Delay and time constant are fitted by least squares to the envelope of the tone's part
   from 1 ns before to 4 ns after core_en, with a fitted tone's envelope taken the same way, no
   earlier than the kick. Both delays were also cut by the lag of the model's en edge. At commit
   37a9021 the slow corners were met (at most 0.0245, ss_cold channel 1), but ff_cold missed with
   0.0390, 0.0310 and 0.0316 at channels 1, 2 and 3.
2. The kick is fitted to the clean kick at full bandwidth, with a pole pair driven by the slope of
   its rise for the ringing (ring_volts, ring_tau, ring_frequency, ring_phase), and both logistic
   thresholds narrowed from 20 mV to 2 mV, so that the model's kick follows the fitted shape (it
   does within 0.075 mV rms at tt channel 1). At commit 768a77f only ff_cold channel 3 missed, with
   0.0432. There the transistors' and the model's pulse parts alone had fidelities of 0.897 and
   0.891 and their kicks alone 0.151 and 0.152, but the model's kick came 22 ps late in the pulse
   deck, which turns it by 35 degrees of the carrier against the pulse. The enable low-pass delays
   the buffer's ramp more than a step, besides the slower edge.
3. The lag is now taken from the model's own kick. The bench runs the model's wake and turn_on decks
   with the delays as fitted, finds the shift that brings the fitted kick onto the model's (scanned
   over +-200 ps in 2 ps steps, because the ringing leaves a minimum every carrier period, then
   refined), cuts both delays by it, and runs both decks again, printing the lag left
   (kick_lag_left_ps). At commit 685ee19 every row is met at every run (table above).

Caveats:

- The smooth part and the ringing of the kick are not independent. Where the ringing is weak the
  fit lets both grow (up to 2.8 V each at tt channel 1, partly cancelling), and at the slow corners
  its frequency rests on its lower bound of 1 GHz. The fitted shape still follows the clean kick
  within 0.45% of its energy.
- During the turn-on the transistors' tone lags by 10 to 40 degrees, and at ff_cold its gain
  overshoots to 1.16 of its settled value 0.7 ns after core_en. The model has neither.
- model_wake's largest difference is at ff_cold channel 3 (0.45 ns of 2 ns).

Tests
~~~~~

tests/test_model.py gained known-answer tests for the split of two opposite runs (the kick and the
tone's part each within 1e-4 V), a delayed rise of 0.9 ns and 0.25 ns under a 0.4 V kick (delay
within 5 ps, time constant within 3%), a rise held back to the kick's delay, a rise 0.8 ns after en
with a fall 0.2 ns after it (both time constants within 2%), a kick with a 4.8 GHz ringing
(parameters within 2%), the kick's lag of +23 and -15 ps (within 0.05 ps), and the compiled model's
late rise, early fall and ringing against the Python shapes. Runs out of step, a flat, garbled or
nan kick or tone, a tone through before the edge, a missing or garbled turn_on.txt and a kick
0.5 ns off all fail. The old wake tests now pass the tone's part to the fit.

Mutations each caught by the tests: the sign of the gain delay, the sum in place of the difference
and the whole sum in place of half, the sign of the lag cut, the fall read after the gain's delay,
the rise not held back to the kick, no edge check, the ringing's phase sign in Python and in the
Verilog-A, the ringing driven by the enable in place of the rise's slope, the gain switched on the
kick's edge alone, the gain switched off on its own edge, and the fit without the ringing.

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

Every data rate of the standard
-------------------------------

Each 802.15.4a symbol holds two windows of one burst, at the hopping positions h and h + 16 of its
32 burst positions, so the off time between windows is 8 to 22 burst lengths. sagpulse now runs
all three data rates duty-cycled. 0.11 and 0.85 Mb/s use ordinary wakes with keep low. 6.81 Mb/s
runs in the kept state: keep high leaves the reference on through each cut, and each window is a
short wake of two cycles with hold closed on the first edge after the wake edge. The event table
is in the README.

.. list-table::
   :header-rows: 1

   * - Data rate
     - Window
     - Symbol
     - Off time
     - Wake
     - core_en a window
   * - 0.11 Mb/s
     - 256.4 ns (32 cycles)
     - 8205.13 ns
     - 2.05 to 5.64 us
     - ordinary, no reset or precharge
     - 33 cycles
   * - 0.85 Mb/s
     - 32.05 ns (4 cycles)
     - 1025.64 ns
     - 256 to 705 ns
     - ordinary
     - 5 cycles
   * - 6.81 Mb/s
     - 4.0 ns (half a cycle)
     - 128.21 ns
     - 32 to 88 ns
     - short, from the kept state
     - 2 cycles

The on time at every phase
~~~~~~~~~~~~~~~~~~~~~~~~~~

The window's phase against clk is set by the time of flight and is the same for every window of a
link at 0.11 and 0.85 Mb/s, because their burst positions are whole multiples of four cycles. At
6.81 Mb/s the positions are half cycles apart. core_en must rise at least 3 ns before a window
(the settled-gain limit) and fall after it. With its edges on one edge of clk alone, a window at
the worst phase needs the 3 ns, the window and almost a whole cycle of slip, which is six cycles
of core_en at 0.85 Mb/s (about 1.19 mW).

Two cures were open: a stage that times core_en's edges to half a cycle, or a host contract that
aligns clk's phase to the window. We took the stage. The host's timing recovery knows the window's
phase after acquisition, and choosing a stage is one static input, lag, where aligning clk would
need a phase shifter on the host's clock that also moves the host's own launch of en. With lag low
core_en, ref_en and hold follow the state on the falling edge of gclk, as before, and with lag high
on the next rising edge, so core_en's edges sit on a half-cycle grid. clk still loads only the
clock gate. A window of length L that starts at t needs core_en to rise in [t + L - N T, t - 3 ns]
for a least on time of N cycles, a span of N T - L - 3 ns:

.. list-table::
   :header-rows: 1

   * - Data rate
     - Window L
     - Least on time N
     - Span for the rise
   * - 0.11 Mb/s
     - 32 cycles
     - 33 cycles
     - 5.01 ns
   * - 0.85 Mb/s
     - 4 cycles
     - 5 cycles
     - 5.01 ns
   * - 6.81 Mb/s
     - half a cycle
     - 2 cycles
     - 9.02 ns

Every span is longer than the half cycle (4.006 ns), so at every phase one edge of the grid meets
the contract with the least on time, and one cycle less leaves no span at 0.11 and 0.85 Mb/s.
Every phase thus needs the same cycles of core_en, and every phase is a worst one for power. The
host picks the latest edge of the grid at least 3 ns before the window: a falling edge with lag
low, launching en for the rising edge half a cycle before it, or a rising edge with lag high,
launching en for the rising edge a cycle before it. lag moves only in the full sleep or in the
kept state, where both stages hold the same values.

The least on time of an ordinary wake had to fall from six cycles to five (READY_AT 4, hold closed
for three cycles in place of four). The refresh of Chold after the longest 0.85 Mb/s off time was
read at ff_hot from ``signoff sim signoff/sagpulse.toml average_power_085 --corner ff_hot`` on
commit b15cca7 (extracted core, channel 2, its deck saving vb, g1 and vref), window 3 after 697 ns
with en low:

.. list-table::
   :header-rows: 1

   * - Point
     - After the wake edge
     - vb - vref
     - g1 - vref
   * - wake edge
     - 0 ns
     - -19.44 mV
     - -19.44 mV
   * - hold closes
     - 24.51 ns
     - 1.10 mV
     - -1.89 mV
   * - hold closed 1 cycle
     - 32.05 ns
     - 0.29 mV
     - -1.88 mV
   * - hold closed 3 cycles (cut)
     - 48.08 ns
     - -0.26 mV
     - -1.57 mV

The -19.4 mV at the wake edge is the sleep kick stored on Chold, which the wake kick undoes to
+1.1 mV by the time hold closes. No droop shows over 705 ns at ff_hot. vb is within 0.3 mV of vref
after one closed cycle, so three refresh Chold at ff_hot. At tt the same readout of the tt run of
``make average-power`` shows a slower refresh after the precharge: vb - vref is 5.0, 3.5, 2.4 and
1.6 mV when hold opens in windows 1 to 4, so the held vb reaches its steady state over several
windows. The short_bursts row at ff_hot, whose bursts are stretched to the least on time, read a
wake of 12.61 ns after the change (``signoff sim short_bursts --corner ff_hot`` on 910247b),
the same as before it.

The kept state
~~~~~~~~~~~~~~

In the kept state only ref_en stays high. core_en and hold fall on the same edge at every cut, so
the sleep kick is stored on Chold and the next wake's kick undoes it, as in every ordinary sleep.
Holding hold closed through the off time would lose that pairing (R28). The sequencer has two more
state flops (kept, short) and the late stage of three, 24 flops in all. The clock gate stays open
for one edge after every change of the state, on which the late stage takes it, and is shut in
the kept state until en rises or keep falls.

The logic bench's reference model has the kept state as a phase of its own, the least on times of
five and two edges, the late stage and the settle edge. With lag high the three analog controls
must move only on rising edges, one cycle after the state. Its cases, each counted in the closing
summary, which fails when one is zero: a kept cut, short wakes of one and two cycles of en, keep
falling in an off time followed by 1 us off and an ordinary wake, keep high from the full sleep,
keep and ch moved on the same launch, a reset in the kept state, keep high through precharge, and
keep and lag in the random section. Its run on commit 44d290b checked 15382 edges with 66
kept cuts and 44 short wakes. 14 mutations of the RTL were each caught, and four of them are slips
in tests/test_logic_run.py. The reset test now reaches the kept state and the late stage before a
reset. The flow ran with unchanged constraints: setup slack 1.376 ns (recovery into ref_early,
slow corner) and hold slack 0.050 ns (into ref_late, fast corner), the flow's repair margin, held
by seven delay cells (``signoff sim logic_flow --corner tt`` on 44d290b).

With lag high a short wake closes hold on the edge on which ready rises. The logic bench's hold
model reads vb 2.79 to 2.88 mV low at ready after a whole 1 us in the kept state, inside its
3 mV, so the host should keep the kept state for the off times of the 6.81 Mb/s mode.

long_off
~~~~~~~~

benches/long_off.sp wakes after 10.016 us off with a tone, then after another 10 us with a burst
holding a first pulse 60 ns after the en edge and a settled pulse 300 ns after it. The wake is
read from the tone as in the wake bench. Figures from ``signoff sim long_off`` at each corner on
commit 6595da9 and 94922e2 (extracted core, channel 2):

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake
     - First fidelity
     - First less settled gain
     - Droop of vb
   * - tt
     - 12.60 ns
     - 0.99881
     - -0.028 dB
     - -0.020 mV/us
   * - ff_hot
     - 12.59 ns
     - 0.99866
     - -0.037 dB
     - -0.292 mV/us
   * - ss_hot
     - 13.24 ns
     - 0.99935
     - +0.003 dB
     - +0.010 mV/us
   * - ss_rc_bcs_hot
     - 13.01 ns
     - 0.99822
     - -0.002 dB
     - -0.010 mV/us

After 10 us the wake is within 0.1 ns of the wake after 1 us, so the held bias serves 10 us and
the host contract moved there: rst_n and a precharge are needed only after more than 10 us off.

short_wake
~~~~~~~~~~

benches/short_wake.sp raises keep with an ordinary wake, then runs ten symbols of 6.81 Mb/s
windows at h = 3, 7, 0, 7, 2 twice over, so the off times are 32.05 to 88.14 ns with both ends.
Each window is a short wake of two cycles of en, core_en rising half a cycle ahead of the window
(3.35 to 3.48 ns). The first five symbols carry a tone in each window, from which the wake from
core_en to within 1 dB is read. The last five carry a reference pulse on each window's first chip,
whose gain over the 4 ns window is compared with a settled pulse late in the last wake. The gain
is taken over the window alone because the wake kick (77 mV at the output at tt) and the sleep
kick fall inside the 52 ns that a whole-pulse measurement reads. Then keep falls, 1 us off
follows, and an ordinary wake's first pulse is compared the same way. The deck also checks the
kept state: core_en, hold and cg at ground and ref_en at the supply in every off time, and the
supply current no more than 5 uA above the reference's own.

.. list-table:: short_wake on commit 94922e2 and 7c8e302, extracted core
   :header-rows: 1

   * - Corner, channel
     - Wake from core_en
     - Worst window gain
     - After keep falls
     - vb - vref at the wake edges
   * - tt, 2
     - 1.21 ns
     - 0.061 dB
     - -0.083 dB
     - -7.4 to -12.4 mV
   * - tt, 1
     - 1.20 ns
     - 0.148 dB
     - -0.181 dB
     - -6.4 to -11.7 mV
   * - tt, 3
     - 1.04 ns
     - 0.047 dB
     - -0.069 dB
     - -7.4 to -12.5 mV
   * - ss_cold, 2
     - 1.57 ns
     - 0.155 dB
     - -0.188 dB
     - -3.3 to -5.9 mV
   * - ss_hot, 2
     - 1.57 ns
     - 0.103 dB
     - -0.129 dB
     - -3.3 to -5.9 mV
   * - ff_hot, 2
     - 1.04 ns
     - 0.002 dB
     - -0.014 dB
     - -17.4 to -20.3 mV
   * - ff_cold, 2
     - 1.25 ns
     - 0.010 dB
     - -0.008 dB
     - -16.7 to -20.0 mV
   * - ss_rc_bcs_hot, 2
     - 1.50 ns
     - 0.026 dB
     - -0.045 dB
     - -4.0 to -7.9 mV

Each short wake closes hold for one cycle, which does not bring vb back to vref before the next
sleep kick is stored, so the offset builds over a packet. Hand runs of the same deck with 130
windows (65 symbols) at ss_cold and ff_hot on 94922e2 showed vb - vref settling at -7.96 mV after
about 80 windows at ss_cold, with the last windows 0.26 to 0.27 dB low, and at -19.5 mV within ten
windows at ff_hot, within 0.003 dB. A long packet at ss_cold thus loses about 0.12 dB more than the
row's ten windows read, far inside 1 dB. Keeping hold closed through the kept state would remove
it but gives up the pairing of the kicks (R28), so the sequencer stays as it is.

Average power, measured
~~~~~~~~~~~~~~~~~~~~~~~

One deck per mode runs the whole circuit at tt, channel 2, with the sequencer co-simulated, from
reset and precharge, a first wake, then the windows of two symbols at h = 7, 0, 7, 0, whose off
times hold the mode's longest (22 bursts) and shortest (8 bursts). Each window starts 6.0 ns after
a rising edge of clk, where the one edge of the grid that meets the contract is the late stage's
(lag high), about 5.45 ns ahead of the window. The vdda current is integrated over the two symbols
from the first window's wake edge. The vddd current of the sequencer is taken from the transistor
power bench (vddd on) and the standby bench (vddd off), weighted by the sequencer's on and off time
in the mode. Both benches hold the clock gate shut, so they read almost the same 1.537 uA and
leave out the charge that the sequencer draws with its gate open in each wake. A third transistor
bench, sequencer_windows, measures that charge (9.3 pJ an ordinary window, 5.2 pJ a short wake),
and it is added once a window. The three vddd figures are recorded with their commands in
runs/sequencer_current.toml by ``make sequencer-current``, because one bench's figures cannot
reach another's post step. The record holds a digest of the RTL and the three decks, and the
average power benches fail when it is stale.

.. list-table:: ``make average-power`` on commit e0fae51, tt, channel 2, extracted core
   :header-rows: 1

   * - Data rate
     - Average power
     - Budget
     - vdda
     - Sequencer (vddd)
     - core_en a window
   * - 0.11 Mb/s
     - 0.815 mW
     - 1.0 mW
     - 0.811 mW
     - 4.1 uW
     - 264.5 ns
   * - 0.85 Mb/s
     - 1.058 mW
     - 1.1 mW
     - 1.038 mW
     - 20.0 uW
     - 40.07 ns
   * - 6.81 Mb/s
     - 3.985 mW
     - 4.0 mW
     - 3.901 mW
     - 82.7 uW
     - 16.01 ns

Every budget is met. At 6.81 Mb/s the margin is 15 uW. The kept reference draws 607 uA from vdda
between windows, which is 0.55 mW of the 3.90 mW over a symbol, and the sequencer's wakes 81 uW. The computed figure of
the last version (1.374 mW at 0.85 Mb/s, six cycles of core_en at a lucky phase) gives way to
these, and its script is gone.

Power-down current
~~~~~~~~~~~~~~~~~~

The kept state is an on state of the reference, so the power-down current is that of the full
sleep. With five more flops the sequencer's leakage rose: ``signoff sim standby --corner ff_hot``
and ``--at channel=1,3`` on 910247b read 3.903, 3.901 and 3.908 uA at channels 1, 2 and 3
(extracted core, transistor sequencer), against 3.569, 3.565 and 3.572 uA before, under the
specification's 5 uA. At tt it is 1.556 uA, of which vddd is 1.536 uA.

Transistor sequencer with keep and lag
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make burst-transistors`` on commit d518088 ran the burst bench with the routed sequencer (165
cells) as kit transistors at tt and ss_cold on the schematic core. Every row is met, and the
co-simulated fidelity is 0.00023 to 0.00032 lower and its gain 0.03 to 0.05 dB lower, as before
keep and lag (runs/burst_transistors.md). The runs took 63 and 71 minutes on a core each. A first
attempt with both runs on one core reached the bench's 90-minute time-out, which is now 240.

Cost of the data rates in CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The new runs were counted before landing (R31): short_wake 8, long_off 3, average_power_085 1 and
the kept-state fault's one logic bench run. In the CI run of commit 40d70fe, which shared the
machine with two transistor burst runs on one core, they took:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Run time
     - Longest
     - Time-out
   * - short_wake
     - 8
     - 1302 s
     - 169 s (ss_cold)
     - 18 min
   * - long_off
     - 3
     - 464 s
     - 159 s (ff_hot)
     - 15 min
   * - average_power_085
     - 1
     - 30 s
     - 30 s
     - 10 min

That is about 30 CPU minutes. The models configuration took 101 CPU minutes and the whole of
``.ci/run`` 116.7. The last CI run, on dee8754 with six cores, took 114 and 124.1 CPU minutes with
the same figures, about 62 minutes on a 2-core machine of the same speed and about 124 on one half
as fast, which would exceed CI's 120 minutes. The last CI run, on 73e7c5e with the machine to
itself, took 109 and 117.4 CPU minutes with the same figures, about 59 minutes on 2 cores of the
same speed and 117 on one half as fast. short_wake is
the largest: the co-simulated decks take about 56 time points a carrier period wherever RF is
present, and its twenty windows carry a tone or a pulse each.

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
   shape. model_wake_pulse_channels stayed in signoff/pending with its best figure, 0.0316, until
   the fourth attempt on the cured core (Model on the cured core) met it.

Planted faults behind a change of Ls
   Ls went from 0.38 to 0.40 nH with the bank, and the patches of ls_tenfold and lpk_tenth, which
   carry the Ls line as context, no longer applied: the first ``.ci/run`` with the channel rows
   (commit 91edf3b) ended with signoff's faults check in error for both. Both patches were written
   again on the current spice/sagpulse_rf.spice, ls_tenfold with 4.0 nH. Before the next CI run a
   copy with each patch applied was run by hand: the sparams bench of ls_tenfold gave s21 of 2.90
   to 4.78 dB at the six corners, and the model bench of lpk_tenth gave model_gain of -2.25 to
   1.14 dB at the six corners of channel 2.

P1dB staircase: the jump after the small-signal step
   The first cut of the shorter staircase ended the -40 dBm step with its 0.2 ns ramp to -28 dBm,
   as every step ends with its ramp to the next. That ramp sits inside the step's read window of
   10 carrier periods, and with a jump of 12 dB in place of 1 dB the source read -38.8 to -39.3
   dBm, so the post step failed on every run ("the deck's steps do not match the measurement's").
   The ramp out of the -40 dBm step now starts at the end of its window.

Cure of the wake kick blind to a change of channel
   The candidates of the settled gain were judged on wakes that stay on one channel, where the
   cure meets both budgets. The wake bench at channels 1 and 3 wakes from the other outer channel,
   so the bank's switches move on the wake edge, and there the cured core settles within 0.5 dB
   only after up to 5.51 ns (channel 3) and reaches 1 dB after up to 2.51 ns (channel 1), worse
   than the old core at those channels. A sweep of a cure has to run the same change of channel
   as the rows it is for, so the kick sweep now wakes channels 1 and 3 from each other. The cure
   of the bank's own kick is the half-cycle stage of the sequencer (the bank at a change of
   channel).

Wake deck: fewer steps moved the wake with the carrier's phase
   With the host drive's inverters gone the wake edge came 101.5 ps earlier, the carrier met it at
   another phase, and wake_ns at tt moved by -0.129 ns (channel 2). The shift is the envelope's
   ripple at fc, not the circuit; the deck was kept and the cause is given under the verification
   cost.

Bank switched while the core woke
   The selects and core_en left the sequencer on the same edge, so at a change of channel the
   bank's switch charge and the wake kick met: x1 and x12 fell by 29 mV and g1 by 23 mV at tt, and
   relaxed through the 20 kohm rppd across the switches in about 5 ns. Faster or slower gates, a
   smaller rppd and dummy switches on the open nodes each left the gain outside 0.5 dB for more than
   2 ns at tt or cost gain. core_en, ref_en and hold now leave the sequencer on the falling edge,
   half a cycle after the selects.

Clock tree with dummy loads
   With the falling-edge stage the flow's clock tree synthesis added three dummy load cells
   (clkload0 to clkload2) whose outputs stay open, and flow/seq_pins.py stopped the build ("kit pin
   X of sg13g2_buf_1 is unconnected in the Verilog"). flow/orfs/config.mk now gives CTS its
   arguments whole with -dont_use_dummy_load; setup and hold still close (1.98 ns and 0.079 ns).

Logic bench reading reset on the falling edge
   The first cut of the bench compared core_en, ref_en and hold with the reference after each
   falling edge, and failed 21 times: an rst_n launched after the rising edge had already cleared
   them, while the reference takes reset only at the next rising edge. After a falling edge in reset
   the bench now expects them low.

S11 margin given to S21 and NF by the cure
   Against the CI run of commit 03a431e, S11 is 0.02 to 0.24 dB higher at every corner and channel
   (ss_rc_bcs_hot: channel 2 -9.89 against -10.01 dB, channel 3 -9.25 against -9.33 dB), while S21
   rose by 0.01 to 0.05 dB and NF fell by 0.03 to 0.05 dB. Re(Zin) fell by about 0.3 ohm (31.4 to
   31.1 ohm at 3758 MHz, ss_rc_bcs_hot) with an unchanged reactance: Rb at 10 kohm beside the
   20 kohm of Rkick loads g1 less than Rb at 5 kohm did. The kick sweep's cure_rb_6k brings S11 back
   (-10.03 and -9.36 dB at ss_rc_bcs_hot) but leaves S21 at ss_hot channel 1 at 10.61 dB, under
   its former 10.62 dB, and NF at ss_hot channel 3 at 3.85 dB, over its former 3.84 dB
   (``make kick-sweep``, table in the settled gain after a wake). No value of Rb keeps all three,
   so Rb stays at 10 kohm and S11 keeps 3.25 dB of its 6 dB margin at the worst corner, 0.08 dB less
   than before. This is a margin lost, not a row missed.

Hand runs of ngspice without the kit's models
   A deck run by hand in a copy of a run folder stopped with "Unknown model type psp103va": ngspice
   started without the kit's OSDI files, which signoff loads through its own start-up file. Hand
   runs use a start-up file with the kit's four osdi lines and set num_threads=1.

Model bench on the wake bench's shorter settled window
   The model bench takes its wake figures from the wake bench's code. When the wake bench's settled
   window went from 50 to 30 ns, the first CI run (commit 1656d2a) read the model's wake fit
   against a level 0.1 dB higher, and model_wake_pulse rose from 0.0042 to 0.0286 at ff_hot
   channel 2, against at most 0.03. The fit was made on the last 50 ns before sleep, so the model
   bench now names that window itself (SETTLED_WINDOW in meas/model_bench.py), and
   tests/test_whole_circuit.py checks that the settled level follows the window asked for.

Logic bench against the new sequencer
   The logic bench failed 337 checks on the sequencer with keep and lag. Its reference model still
   had a least on time of six edges and four closed-hold cycles, and expected the gate shut on the
   first edge of sleep, where the sequencer now passes one settle edge for the late stage. The
   reference model was brought to the new event table, and the RTL was right.

First draft of the kept-state fault
   The first patch for ref_dropped_on_kept_cut dropped the reference at every cut, which the logic
   bench caught in the first precharge without reaching the kept state. It was redrawn to touch
   the kept path alone (550 failed checks).

Settled references after the precharge
   short_wake's windows first read -0.40 to -0.46 dB against a pulse 40 ns into the first wake after
   the precharge, while their tones read within 0.2 dB. The precharge ends with en low, the
   reference restarts with the wake, and hold then closes with vb 13.5 mV above vref, which decays
   over 50 to 85 ns. The settled pulse and tone moved 38 cycles into the last wake, with vb within
   0.6 mV of vref, and long_off's settled pulse sits 300 ns into its burst. The burst bench's burst
   pulse at 60 ns is not settled in this sense (14.50 against 14.22 dB at tt).

ref_en dip in the kept state
   The rail check of the kept state failed on ref_en by 142.7 mV: the falling edges of core_en and
   hold put a dip of about 0.14 V for 0.1 ns on ref_en, coupled in the extracted core. The
   reference stays on. ref_en is held to its rail in the off times and above half the supply
   across the windows.

A tone across all the windows
   The first short_wake deck ran one tone through all ten tone windows and took 5.9 minutes for
   220111 time points, because the co-simulated decks take about 56 points a carrier period
   wherever RF is present. A tone burst per window halved it.

Sequencer energy left out of the average power
   The first average-power figures took the sequencer's vddd from the power and standby benches
   alone (1.84 uW in every mode), but both hold the clock gate shut. A hand run of the transistor
   sequencer read 9.3 pJ an ordinary window and 5.2 pJ a short wake, 18 uW at 0.85 Mb/s and 81 uW
   at 6.81 Mb/s, most of that mode's margin. The sequencer_windows bench now measures it.

Time points across clock edges
   The 0.11 Mb/s deck failed its check that two symbols after the first wake edge is the fifth
   wake edge, by less than 0.1 ns: ngspice stepped across some 30 ps clock edges in one 100 ps
   step, so they read 50 ps late. The tolerance is 0.1 ns, far below the half cycle that a
   misplaced window would show.

Amplifier delay read from the wake kick
   short_wake's first post step read the amplifier's delay as -28 ns: the envelope peak of the
   output near the first settled pulse was the wake kick. The delay is now the lag of the output
   envelope's peak within two chips of the settled pulse, and it must lie within 0 to 1 ns.

Short-wake tone watched into its ramp
   The tone windows of short_wake read their 1 dB exit at the very end of the watch, because the
   watch ran into the tone's ramp down and the error was taken against the source envelope there,
   which the output follows late. The error is now against the tone's full level and the watch
   ends 0.5 ns inside it.

Average-power deck without fc
   The first 0.85 Mb/s deck stopped in ngspice on "Undefined parameter [fc]": the lumped inductor
   model takes its series resistance from fc. The deck sets fc as the others do and prints channel,
   fc and Lg, which the post step checks.

Transistor burst on a shared core
   The first ``make burst-transistors`` on the sequencer with keep and lag (commit 910247b) ran both
   corners on one core beside other work, and each run reached the bench's 90-minute time-out with
   no figure. On a core each they took 63 and 71 minutes, and the time-out is now 240 minutes.
