sagpulse datasheet
==================

sagpulse is a duty-cycled low-noise amplifier for the receiver of an IEEE 802.15.4a impulse-radio
ranging chip on channels 1 (3494.4 MHz), 2 (3993.6 MHz) and 3 (4492.8 MHz), each 499.2 MHz wide,
built on IHP SG13G2 1.2 V MOS. Its input stage is an inductively degenerated cascode with a
shunt-peaked load, and a source follower drives the mixer. A switched input capacitor centres the
input match on the channel that the host selects. The bias of the input stage and the follower's
tail is held on a MIM capacitor while the amplifier is off, so it amplifies again within about 13 ns
of its enable edge (wake-up rows below). A small sequencer in kit standard cells switches the core,
the bias reference and the hold switch in order.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Port
     - Direction
     - Function
   * - rf_in
     - in
     - RF input from a 50 ohm source, DC blocked on chip
   * - rf_out
     - out
     - RF output into 50 ohm in parallel with 100 fF, DC blocked on chip
   * - clk
     - in
     - sequencer clock, 124.8 MHz
   * - rst_n
     - in
     - reset, asserted low, released synchronously to clk by the host
   * - en
     - in
     - amplifier enable, launched by the host just after a rising edge of clk
   * - keep
     - in
     - keep the bias reference on between bursts (the kept state), launched like en
   * - lag
     - in
     - core_en, ref_en and hold a whole cycle after the sequencer's edge in place of half a
       cycle, changed only in power-down or the kept state
   * - ch_1, ch_0
     - in
     - channel code ch[1:0], launched like en: 01 channel 1, 11 channel 3, 10 or 00 channel 2
   * - ready
     - out
     - asserted 5 clock edges after en is sampled high (2 after a wake from the kept state),
       deasserted on sleep
   * - vdda
     - supply
     - analog supply
   * - vddd
     - supply
     - sequencer supply, same level as vdda
   * - vss
     - ground
     - common ground and substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Condition
     - Range
   * - Supply (vdda, vddd)
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Clock
     - 124.8 MHz (8.0128 ns)
   * - Off time between bursts
     - at most 10 us (the specification's wake row at 1 us)
   * - Precharge after rst_n is released
     - 256 clock cycles
   * - Inductors Lg, Ls, Lpk (outside the core)
     - 4.5 nH, 0.40 nH, 3 nH, Q of 10 at the centre of the channel in use

After rst_n is released, Chold is precharged for 256 cycles and en is ignored. An en that rises
during precharge is served when it ends. Edges below are counted from the wake edge k, the rising
edge of clk that samples en high. core_en, ref_en and hold follow the sequencer half a cycle after
its edge with lag low, and a whole cycle after it with lag high.

.. list-table::
   :header-rows: 1

   * - Event
     - core_en
     - ref_en
     - hold
     - ready
   * - wake from sleep
     - rises at k
     - rises at k
     - closes at k + 2
     - rises at k + 5
   * - cut, en sampled low at edge c, keep low
     - falls at c
     - falls at c + 1
     - opens at c
     - falls at c
   * - cut with keep high (the kept state)
     - falls at c
     - stays high
     - opens at c
     - falls at c
   * - wake from the kept state
     - rises at k
     - stays high
     - closes at k + 1
     - rises at k + 2
   * - keep sampled low in the kept state at edge j
     -
     - falls at j
     -
     -

An ordinary wake lasts at least 5 cycles and a wake from the kept state at least 2, so an en pulse
shorter than that is stretched. keep raised in the full sleep changes nothing until the next wake,
which is an ordinary one. After an off time longer than 10 us the host must pulse rst_n, raise en
and wait for ready, which then follows a full precharge.

The sequencer samples ch on every edge that starts a wake (en sampled high, the end of precharge
with en high, and a wake that cancels a pending cut) and holds the channel until the next one, so
the input network never changes inside a burst. A change of ch while the amplifier is on takes
effect at the next wake. Reset selects channel 2, so after the reset pulse that follows a long
sleep the host sends its channel again with the next en. The selects move on the rising edge that
samples en, and core_en, ref_en and hold on the falling edge half a cycle later, so the input bank
has switched before the core wakes. The wake from the en edge therefore holds half a cycle more,
which the wake figures below include.

Performance
-----------

The figures below are from the extracted layout of the core (Magic, capacitance only) with the
lumped inductors, the estimated wiring outside the core and the kit's cells for the drivers of the
testbench. The corners are tt (1.2 V, 25 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C), ff_cold
(1.32 V, -20 C) and ff_hot (1.32 V, 85 C). Each channel is measured over 250 MHz either side of its
centre. The table and the plots come from the two commands of ``make datasheet-plots`` on commit
865579f (``signoff sim signoff/sagpulse.toml sparams noise pulse wake p1db`` at the five corners,
which runs the rows of channels 1 and 3 as well, then doc/plot_datasheet.py, which writes
doc/datasheet_channels.rst from that run). The wake at channels 1 and 3 is a wake into that channel
from the other outer channel, so the whole bank switches half a cycle before core_en rises. The
README gives every row at the six corners of CI, the crossing ss_rc_bcs_hot included.

.. include:: datasheet_channels.rst

Power does not change with the channel: the bias and the buffer are the same, and the bank's
drivers only hold their gates. The figures below are from ``signoff sim signoff/sagpulse.toml
power standby --corner tt`` on commit deed76c (the first command of ``make sequencer-current``) and
``signoff sim signoff/sagpulse.toml standby --corner ff_hot`` and ``--at channel=1,3`` on commit
910247b, whose sequencer is the present one, on the extracted core with the routed sequencer as kit
transistors. The sequencer's leakage on vddd is most of the power-down current (1.536 of 1.556 uA
at tt).

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Parameter
     - Condition
     - Limit
     - Value
   * - Active power
     - vdda and vddd, on, tt
     - at most 18 mW at tt
     - 12.55 mW
   * - Power-down current
     - clock running, tt
     -
     - 1.56 uA, channel 2
   * - Power-down current
     - clock running, ff_hot
     - at most 5 uA
     - 3.903, 3.901 and 3.908 uA at channels 1, 2 and 3

Figures at the channel centres
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

S21, S11, S22 and S12 at the centre of each channel, and the input-referred 1 dB compression
point of a tone at that centre, from the same run (doc/datasheet_centres.rst, written by
doc/plot_datasheet.py). rf_out drives 50 ohm in parallel with 100 fF.

.. include:: datasheet_centres.rst

Data rates
~~~~~~~~~~

sagpulse serves every data rate of 802.15.4a duty-cycled, with two windows a symbol at the hopping
positions h and h + 16. The average power is measured on the whole circuit at tt, channel 2, with
the sequencer co-simulated and the extracted core, over two symbols whose windows give the mode's
longest and shortest off times. It is the vdda current integrated over the two symbols, plus the
vddd current from the transistor power and standby benches weighted by the sequencer's on and off
time, plus the sequencer's measured charge of each wake. Every phase of the windows against clk
needs the same on time, so each figure holds at the worst phase. The figures are from ``make
average-power`` on commit e0fae51 (runs/average_power.md).

.. list-table::
   :header-rows: 1

   * - Data rate
     - Windows a symbol
     - Symbol
     - Off time
     - core_en a window
     - keep
     - Average power at tt
     - Budget
   * - 0.11 Mb/s
     - 2 of 256.4 ns
     - 8205.13 ns
     - 2.05 to 5.64 us
     - 33 cycles (264.5 ns)
     - low
     - 0.815 mW
     - at most 1.0 mW
   * - 0.85 Mb/s
     - 2 of 32.05 ns
     - 1025.64 ns
     - 256 to 705 ns
     - 5 cycles (40.07 ns)
     - low
     - 1.058 mW
     - at most 1.1 mW
   * - 6.81 Mb/s
     - 2 of 4.0 ns
     - 128.21 ns
     - 32 to 88 ns
     - 2 cycles (16.01 ns)
     - high
     - 3.985 mW
     - at most 4 mW

The host contract is the same in each mode. core_en must rise at least 3 ns before a window starts
and fall after it ends. core_en's rise puts a kick on rf_out through Cout before the window opens.
The 3 ns lead holds the window's gain. A correlation whose span reaches back across core_en's rise
fails the fidelity row. core_en's edges sit on a half-cycle grid: a falling edge of clk with lag
low, a rising edge with lag high, the rising edge that samples en high being half a cycle or a
whole cycle before it. For each window the host takes the latest grid edge at least 3 ns before
the window, sets lag from it, launches en for the rising edge before it and lets en be sampled low
on the edge at which the on time in the table has passed. At 0.11 and 0.85 Mb/s every window has
the same phase, so lag is set once a link. At 6.81 Mb/s the burst positions are half a cycle
apart, so lag moves with en while the amplifier is in the kept state.

- 0.11 Mb/s: ordinary wakes with keep low. The held bias serves off times up to 10 us (own row
  long_off), so no reset or precharge is needed between windows.
- 0.85 Mb/s: ordinary wakes with keep low, 5 cycles each. The CI row average_power_085 holds the
  figure.
- 6.81 Mb/s: the first wake of a packet is ordinary with keep high, and each window after it is a
  wake from the kept state of 2 cycles. The reference stays on between windows (0.73 mW of its own
  from vdda), and keep falls at the end of the packet. The gain of a window from the kept state
  is within 0.16 dB of settled and within 1 dB 1.57 ns after core_en at every corner (own rows
  short_wake_ns and short_wake_gain, table below).

Settled gain after a wake
~~~~~~~~~~~~~~~~~~~~~~~~~

The core's gain follows core_en, not en: each entry below gives the time from core_en's 50% crossing
until the output envelope of a tone at the channel's centre stays within 0.5 dB of its settled value,
then the time until it stays within 1 dB, in ns, on the extracted core with the sequencer
co-simulated, after 1 us off. The wakes at channels 1 and 3 come from the other outer channel, so
the input capacitor bank switches at the wake edge, half a cycle before core_en rises. The figures
are from the wake bench of the CI run of commit c1ddbef. A capacitor from core_en_b into g1 takes
away the gate charge that the wake gives g1, and the half cycle lets the bank settle before the
core wakes, so the gain is settled within 2.2 ns and within 1 dB in 1.7 ns at every corner and
channel, inside the 3 ns that the short windows of the higher data rates need.

.. list-table::
   :header-rows: 1

   * - Corner
     - Channel 1 (from 3)
     - Channel 2
     - Channel 3 (from 1)
   * - tt
     - 1.36 / 1.21
     - 1.27 / 1.12
     - 1.18 / 1.05
   * - ss_cold
     - 1.61 / 1.57
     - 1.63 / 1.58
     - 2.11 / 1.62
   * - ss_hot
     - 1.63 / 1.60
     - 1.65 / 1.60
     - 1.90 / 1.60
   * - ff_cold
     - 1.37 / 1.10
     - 1.54 / 1.06
     - 1.52 / 1.09
   * - ff_hot
     - 1.37 / 1.10
     - 1.30 / 1.05
     - 1.33 / 1.09
   * - ss_rc_bcs_hot
     - 1.58 / 1.33
     - 1.58 / 1.36
     - 1.68 / 1.54

A wake from the kept state (6.81 Mb/s) reaches 1 dB of its settled gain within the time below
from core_en, the worst of ten windows at off times of 32 to 88 ns, and the gain of each window's
reference pulse over its 4 ns is within the figure below of a settled pulse's. The figures are
from the short_wake bench of the CI run of commit 40d70fe (extracted core, sequencer
co-simulated). The last column is the first pulse of an ordinary wake 1 us after keep falls.

.. list-table::
   :header-rows: 1

   * - Corner, channel
     - Wake to 1 dB
     - Worst window gain
     - After keep falls
   * - tt, 1
     - 1.20 ns
     - 0.148 dB
     - 0.181 dB
   * - tt, 2
     - 1.21 ns
     - 0.061 dB
     - 0.083 dB
   * - tt, 3
     - 1.04 ns
     - 0.047 dB
     - 0.069 dB
   * - ss_cold, 2
     - 1.57 ns
     - 0.155 dB
     - 0.188 dB
   * - ss_hot, 2
     - 1.57 ns
     - 0.103 dB
     - 0.129 dB
   * - ff_cold, 2
     - 1.25 ns
     - 0.010 dB
     - 0.008 dB
   * - ff_hot, 2
     - 1.04 ns
     - 0.002 dB
     - 0.014 dB
   * - ss_rc_bcs_hot, 2
     - 1.50 ns
     - 0.026 dB
     - 0.045 dB

Over a long packet the held bias drifts further from the reference, because each short wake
closes hold for one cycle. At ss_cold a hand run of 130 windows read the last windows 0.26 to
0.27 dB low (design notes).

Area
~~~~

sagpulse_core measures 296.3 um by 156.6 um (46381 um2), from the GDS that ``make layout`` writes
on commit 6b6a43c. The sequencer, routed by its OpenROAD flow (``make build`` on the same commit),
has 2023 um2 of cells in a core of 4349 um2, in a die of 10634 um2 with its pin margin. The
three inductors are outside the core.

Notes
~~~~~

The wake-up holds the wait from en, launched 1 ns after a clock edge, to the next sampling edge
(about 7 ns), and the half cycle (4.0 ns) from that edge to the falling edge that raises core_en.
The settling of the core itself after core_en is given above. The noise figure is from a
small-signal analysis of the amplifier held on. ngspice has no periodic noise analysis, so the
switching of the sequencer adds nothing to it.

.. figure:: datasheet_sparams.png

   S21 and S11 at the five corners, extracted layout, with each curve coloured by the channel it
   is set to and the three channels shaded.

.. figure:: datasheet_noise.png

   Noise figure at the five corners and three channels, extracted layout.

.. figure:: datasheet_pulse.png

   Reference pulse in and out at tt on each channel, extracted layout. The output is shifted by
   its delay and both are normalised.

.. figure:: datasheet_wake.png

   Output envelope of a tone at the channel's centre against its settled level after the en edge
   that follows 1 us off, extracted layout with the sequencer co-simulated. The dashed lines are
   the 1 dB band.

Behavioural model
-----------------

model/sagpulse.va (module sagpulse_model, ports rf_in, rf_out, en and a reference node) is
compiled by OpenVAF. Its gain and input match are each a sum of at most three complex pole pairs
with their residues, fitted by vector fitting to the S-parameters of the extracted core at the
same corner and channel. Its gain rises with a first-order time constant after en, behind a delay
and an output kick through Cout, and then follows a slow tail (a share of the gain that settles
with its own time constant, from the bank's g1 step), all fitted to a transistor wake run of
sagpulse_rf with core_en driven directly. The model bench (``signoff sim signoff/sagpulse.toml
model``) writes the fitted card into its run folder at each corner and channel. The figures below
are from the model benches that ``make burst-train`` ran on commit 6b6a43c. The model has changed
since: its gain now rises after a delay of its own and its enable kick carries a ringing pole pair,
both fitted from a second transistor wake with the tone inverted, on the core with the kick
compensation. Its rows from the CI run of commit c1ddbef are in the README; the table below was not
run again.

.. list-table::
   :header-rows: 1

   * - Channel
     - Corner
     - View
     - S21 at the centre (dB)
     - Pulse fidelity
     - Pulse gain (dB)
     - Wake after core_en (ns)
     - Fidelity 0.5 ns after core_en
   * - 1
     - tt
     - extracted
     - 13.53
     - 0.99891
     - 13.51
     - 1.32
     - 0.0540
   * - 1
     - tt
     - model
     - 13.51
     - 0.99888
     - 13.50
     - 1.28
     - 0.0668
   * - 1
     - ss_rc_bcs_hot
     - extracted
     - 11.49
     - 0.99874
     - 11.48
     - 1.38
     - 0.0485
   * - 1
     - ss_rc_bcs_hot
     - model
     - 11.47
     - 0.99871
     - 11.47
     - 1.38
     - 0.0533
   * - 2
     - tt
     - extracted
     - 14.29
     - 0.99880
     - 14.21
     - 2.39
     - 0.0684
   * - 2
     - tt
     - model
     - 14.28
     - 0.99885
     - 14.22
     - 1.12
     - 0.0727
   * - 2
     - ss_rc_bcs_hot
     - extracted
     - 12.36
     - 0.99819
     - 12.28
     - 1.24
     - 0.0579
   * - 2
     - ss_rc_bcs_hot
     - model
     - 12.36
     - 0.99824
     - 12.30
     - 1.44
     - 0.0830
   * - 3
     - tt
     - extracted
     - 14.40
     - 0.99887
     - 14.20
     - 2.78
     - 0.0786
   * - 3
     - tt
     - model
     - 14.39
     - 0.99892
     - 14.21
     - 1.09
     - 0.0756
   * - 3
     - ss_rc_bcs_hot
     - extracted
     - 12.56
     - 0.99930
     - 12.36
     - 1.31
     - 0.0602
   * - 3
     - ss_rc_bcs_hot
     - model
     - 12.55
     - 0.99934
     - 12.36
     - 1.49
     - 0.0918

The model meets its own rows at every corner and channel but one: at ss_rc_bcs_hot channel 3 the
fidelity of the pulse 0.5 ns after core_en differs by 0.0316 from the transistors' against at most
0.03 (the design notes give the three attempts). The model holds no bias node, so the droop of
the held bias over an off time is not in it. Noise is not modelled.

Burst train
~~~~~~~~~~~

``make burst-train`` runs the fitted model on 204 bursts of 13 clock cycles with off times from
one cycle (8.01 ns) to 1.0016 us, with one reference pulse 60 ns after each en edge, the first
after power-up included, at tt and ss_rc_bcs_hot on each channel. runs/burst_train.md keeps the
summary and runs/burst_train.csv every burst, from commit 6b6a43c. The least fidelity of a burst
is 0.99868 at tt (channel 2) and 0.99801 at ss_rc_bcs_hot (channel 2). The gain moves by up to
0.28 dB with the off time (tt, channel 1), because the state of the model's slow tail carries
over a short off time.

.. figure:: datasheet_burst_train.png

   Pulse fidelity of every burst of the train against the off time before it, model, at each
   corner and channel.

Layout
------

.. figure:: sagpulse_core_layout.png

   sagpulse_core, 296.3 um by 156.6 um, drawn by layout/sagpulse_core.tcl in Magic. The input
   capacitor bank is at the left end, beside lna_in and g1.
