sagpulse datasheet
==================

sagpulse is a duty-cycled low-noise amplifier for the receiver of an IEEE 802.15.4a
impulse-radio ranging chip on channel 2 (3993.6 MHz, 499.2 MHz wide), built on IHP SG13G2
1.2 V MOS. Its input stage is an inductively degenerated cascode with a shunt-peaked load, and a
source follower drives the mixer. The bias of the input stage and the follower's tail is held on
a MIM capacitor while the amplifier is off, so it amplifies again within about 9 ns of its enable
edge. A small sequencer in kit standard cells switches the core, the bias reference and the hold
switch in order.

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
   * - ready
     - out
     - asserted 6 clock edges after en is sampled high, deasserted on sleep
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
     - at most 1 us
   * - Precharge after rst_n is released
     - 256 clock cycles
   * - Inductors Lg, Ls, Lpk (outside the core)
     - 4.5 nH, 0.38 nH, 3 nH, Q of 10 at 3993.6 MHz

After rst_n is released, Chold is precharged for 256 cycles and en is ignored. An en that rises
during precharge is served when it ends. Every wake keeps hold closed for at least 4 cycles, so an
en pulse shorter than that is stretched. After an off time longer than 1 us the host must pulse
rst_n, raise en and wait for ready, which then follows a full precharge.

Performance
-----------

The figures below are from the extracted layout of the core (Magic, capacitance only) with the
lumped inductors, the estimated wiring outside the core and the kit's cells for the drivers of the
testbench. The corners are tt (1.2 V, 25 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C),
ff_cold (1.32 V, -20 C) and ff_hot (1.32 V, 85 C). ss_rc_bcs_hot (1.08 V, 85 C, slow MOS with
low-resistance passives) is the least favourable crossing for pulse fidelity and is given where it
was run. Gain, match, noise, fidelity and wake-up come from ``make datasheet-plots`` on commit
db3497a (``signoff sim signoff/sagpulse.toml sparams noise pulse wake`` at the five corners). Power
and power-down current come from ``signoff sim signoff/sagpulse.toml power --corner tt`` and
``standby --corner ff_hot`` on commit d76ab2b, with the routed sequencer as kit transistors.

.. list-table::
   :header-rows: 1
   :widths: 26 22 14 14 20 10

   * - Parameter
     - Condition
     - Limit
     - tt
     - Worst of five corners
     - Source
   * - Gain S21
     - 3743.6 to 4243.6 MHz, 50 ohm
     - at least 10 dB
     - 15.20 dB
     - 13.12 dB (ss_hot)
     - extracted
   * - Input match S11
     - 3743.6 to 4243.6 MHz
     - at most -6 dB
     - -8.01 dB
     - -7.71 dB (ff_hot)
     - extracted
   * - Noise figure
     - channel edges, from .noise
     - at most 4.5 dB
     - 2.12 dB
     - 2.78 dB (ss_hot)
     - extracted
   * - Pulse fidelity
     - one 2 ns RRC reference pulse
     - at least 0.9
     - 0.99979
     - 0.99973 (ff_cold)
     - extracted
   * - Pulse gain
     - same pulse
     -
     - 15.50 dB
     - 13.32 dB (ss_hot)
     - extracted
   * - Wake-up
     - en edge after 1 us off to within 1 dB, 4 GHz tone
     - at most 50 ns
     - 8.71 ns
     - 9.08 ns (ss_hot)
     - extracted
   * - Stability mu
     - 0.1 to 20 GHz
     - at least 1
     - 1.0127
     - 1.0085 (ff_hot)
     - extracted
   * - Active power
     - vdda and vddd, on
     - at most 18 mW at tt
     - 12.56 mW
     -
     - extracted
   * - Power-down current
     - ff_hot
     - at most 5 uA
     -
     - 3.41 uA (ff_hot)
     - extracted

The wake-up holds the wait from en, launched 1 ns after a clock edge, to the next sampling edge
(about 7 ns), so the core itself settles within about 2 ns of core_en. The noise figure is from a
small-signal analysis of the amplifier held on. ngspice has no periodic noise analysis, so the
switching of the sequencer adds nothing to it. The schematic of the core gives -12.17 dB of S11,
15.13 dB of S21 and a pulse fidelity of 0.9988 at tt (``signoff sim signoff/sagpulse.toml sparams
pulse --corner tt --schematic`` on commit d76ab2b). The layout adds about 71 fF on the gate of M1,
which costs about 4 dB of match.

.. figure:: datasheet_sparams.png

   S21 and S11 at the five corners, extracted layout, with the channel shaded.

.. figure:: datasheet_noise.png

   Noise figure at the five corners, extracted layout.

.. figure:: datasheet_pulse.png

   Reference pulse in and out at tt, extracted layout. The output is shifted by its delay and
   both are normalised.

.. figure:: datasheet_wake.png

   Output envelope of a 4 GHz tone against its settled level after the en edge that follows 1 us
   off, extracted layout with the sequencer co-simulated. The dashed lines are the 1 dB band.

Behavioural model
-----------------

model/sagpulse.va (module sagpulse_model, ports rf_in, rf_out, en and a reference node) is
compiled by OpenVAF. Its gain and input match are each a sum of at most three complex pole pairs
with their residues, fitted by vector fitting to the S-parameters of the extracted core at the
same corner. Its gain settles with a first-order time constant after en rises, behind a delay
and an output kick through Cout, all fitted to a transistor wake run of sagpulse_rf with core_en
driven directly. The model bench (``signoff sim signoff/sagpulse.toml model``) writes the fitted
card into its run folder at each corner. The figures below are from the model benches that ``make
burst-train`` ran on commit db3497a.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - tt, extracted
     - tt, model
     - ss_rc_bcs_hot, extracted
     - ss_rc_bcs_hot, model
   * - S21 at 3993.6 MHz
     - 15.57 dB
     - 15.56 dB
     - 13.98 dB
     - 13.97 dB
   * - Pulse fidelity
     - 0.99979
     - 0.99985
     - 0.99961
     - 0.99966
   * - Pulse gain
     - 15.50 dB
     - 15.50 dB
     - 13.90 dB
     - 13.91 dB
   * - Wake-up after core_en
     - 1.16 ns
     - 1.22 ns
     - 1.23 ns
     - 1.44 ns
   * - Fidelity of a pulse centred 0.5 ns after core_en
     - 0.0844
     - 0.0711
     - 0.0766
     - 0.0765

The model holds no bias node, so the droop of the held bias over an off time is not in it. Noise
is not modelled.

Burst train
~~~~~~~~~~~

``make burst-train`` runs the fitted model on 204 bursts of 13 clock cycles with off times from
one cycle (8.01 ns) to 1.0016 us, with one reference pulse 60 ns after each en edge, the first
after power-up included. runs/burst_train.md keeps the summary and runs/burst_train.csv every
burst, from commit db3497a. At tt every burst has a fidelity of 0.99981 and a gain of 15.49 dB,
and at ss_rc_bcs_hot 0.99959 and 13.89 dB. The gain moves by less than 0.001 dB over
the off times, since the model's wake is over long before its pulse.

.. figure:: datasheet_burst_train.png

   Pulse fidelity of every burst of the train against the off time before it, model.

Layout
------

.. figure:: sagpulse_core_layout.png

   sagpulse_core, 269 um by 156.6 um, drawn by layout/sagpulse_core.tcl in Magic.
