Design review
=============

The plan was reviewed before design work by readers who had only the
specification and the plan. Each fault below was shown with a failing case.
The fixes are in the circuit, the sequencer or the benches, and each fault
has the run that covers it. A second reading of the plan added cases C1 to C5,
a review of the first landed circuit added R10 to R18, the review of the
plan for channels 1 to 3 added R19 to R25, and a review of the circuit with
its channels, with a CI run of its own, added R26 and R27. R28 to R32 came
from a reading of the plan for the data rates and the drawn macro. R28 to
R31 are closed with the data rates, and R32 belongs to the drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ff_hot the constant-gm reference raises the current and the load
       drop pushes the cascode M2 into triode; ss_hot had no margin either.
     - serious
     - M2 is half of M1 (100 um against 200 um), RL is about 34 ohm, and the
       load drop is held below 0.3 V at every corner.
     - op bench at every corner, rows headroom and load_drop; rows s21, s11
       and stability of the sparams bench at ss_hot and ff_hot.
   * - R2
     - A plain diode Mref sits at another Vds than M1 and M4, so DIBL moves
       the mirror ratio with supply.
     - serious
     - Mref is stacked under a scaled copy of M2; the buffer switch is in
       the drain of M3, so M4 sits near the Vds of Mref.
     - op bench prints id1_over_iref and id4_over_iref at every corner; row
       s21 at ss_cold and ff_cold.
   * - R3
     - A single small Mref gives about 20% sigma on Id1 through the beta
       multiplier and mirror.
     - serious
     - Mref and every device of the reference loop have at least 8 unit
       fingers; I R of the beta multiplier is above 100 mV; no m= on any
       subcircuit of ours.
     - row s21_mismatch (sparams bench, 10 fixed-seed samples).
   * - R4
     - Chold on the loop node holds the beta multiplier below threshold and
       the first wake after reset is badly under-biased.
     - serious
     - vb comes from a separate output branch through Mh, so Chold never
       loads the loop; hold closes two cycles after ref_en in precharge.
     - burst bench from reset with Chold empty (prints vb_minus_vref_mv and
       vb_precharge_error_mv); rows burst, burst_typical, first_burst and
       startup.
   * - R5
     - Short bursts never close hold, so the droop of vb builds up over
       twenty one-cycle wakes at ff_hot.
     - serious
     - Every wake keeps hold closed for at least four cycles in the
       sequencer.
     - short_bursts bench at ff_hot (own row short_bursts, wake_ns after the
       twentieth off time, and vb_drift_mv); logic bench (row logic_bench,
       benches/logic_bench.sv), cases with one- and two-cycle en pulses and
       twenty short bursts each followed by 1 us off. The planted fault
       hold_two_cycles (an early en drop opens hold after two closed cycles)
       gives 684 failures there in the CI run of commit a11ad61.
   * - R6
     - With en low for exactly one cycle, the sleep row cut the reference
       while the wake row kept it.
     - minor
     - A wake sampled at j+1 cancels the pending cut of the reference.
     - Logic bench (row logic_bench), cases with en low for exactly one
       cycle and for one cycle inside the closed-hold cycles.
   * - R7
     - A reset synchroniser or clock buffer on the free-running clock breaks
       the 5 uA power-down limit at ff_hot.
     - serious
     - The kit clock gate sg13g2_lgcp_1 is the only load on clk; rst_n is
       released synchronously by the host.
     - row pd_current from the standby bench at ff_hot, sequencer in
       transistors.
   * - R8
     - The drains of M1 and M4 jump at wake and kick charge onto g1 and vb.
     - serious
     - Both edges happen with Mh open; Rb (Cin + Cgs) is about 11 ns.
     - row wake; the wake bench prints g1_step_mv and vb_step_mv.
   * - R9
     - Whole-circuit runs with a 4 GHz tone over 1.5 us take too long for CI.
     - serious
     - RF only in a window of at most 300 ns around the en edge (260 ns in
       the wake deck). The power and standby
       runs start in the sequencer's on state, set by .ic. The wake, burst
       and short_bursts runs go through the precharge with the sequencer
       co-simulated (R10).
     - CI prints the time of each configuration and the CPU total.
   * - C1
     - Precharge with core_en low leaves the copy of M2 off, so vref and vb
       rise towards vdda and the first wake starts with M1 far too strong.
     - serious
     - The copy's gate is driven from ref_on, never from cg, so it conducts
       whenever the reference runs.
     - burst bench: vb_precharge_error_mv (vb at the end of precharge
       against vb settled in the following on phase) and a first pulse
       straight after the precharge, row first_burst of the project's
       configuration at every corner.
   * - C2
     - Only S21 would be judged on the extracted core, so a detuned input
       after layout could pass CI.
     - serious
     - Every row of signoff/sagpulse.toml runs on the extracted core with
       the same decks, and signoff/core.toml adds DRC, LVS and S21 on the
       core alone.
     - signoff run of both configurations in CI; the planted layout fault
       (RL drawn 1 um wide) fails S21 at every corner.
   * - C3
     - After an off time much longer than 1 us, ready rises while vb has
       leaked away.
     - serious
     - The port table states a maximum off time of 1 us. After a longer
       one the host pulses rst_n, raises en and waits for ready, which
       follows a full precharge.
     - Logic bench (row logic_bench), case of an off time above 1 us
       followed by a reset pulse, where ready must wait for a full
       precharge; its hold node model also shows the droop that a wake
       taken without the reset would see.
   * - C4
     - Fidelity is normalised, so a burst with lost gain still passes.
     - serious
     - The burst post step computes the gain of each pulse and prints no
       fidelity for a pulse below 10 dB.
     - tests/test_whole_circuit.py (burst cases with low gain) and the burst
       bench (first_gain_db, burst_gain_db).
   * - C5
     - With cg at vdda the copy of M2 is in triode, so Mref sees a lower
       Vds than M1, and the load drop of 0.41 V at ff_hot left M2 with
       0.046 V of headroom.
     - serious
     - RL was cut from 55 to about 34 ohm, since Lpk carries most of the
       load impedance at 4 GHz. The DIBL error was measured instead of
       designed out: Id1 over Iref moves by 3% over the corners.
     - op bench at every corner, rows headroom (at least 0.08 V) and
       load_drop (at most 0.3 V) of the project's configuration.
   * - R10
     - A whole-circuit run with the 844-transistor sequencer took 31 to 42
       minutes a corner, so CI took 62 minutes on 8 cores and about 350 CPU
       minutes, beyond the 120 minutes of CI on a 2-core machine.
     - serious
     - The wake, burst and short_bursts benches co-simulate the synthesised
       netlist in Icarus through d_cosim. Its four outputs reach the core
       through kit sg13g2_buf_1 cells simulated as transistors. Power and
       standby keep the transistor sequencer.
     - CI prints each configuration's time and the CPU total. make
       burst-transistors records both sequencer views at tt and ss_cold.
   * - R11
     - With the kit buffer's pins swapped the core never switched off, and
       the burst bench still passed.
     - serious
     - Every whole-circuit bench prints the vdda current in its off time and
       prints no wake or fidelity figure when it is above 5 uA or when a
       control net of the core is away from its rail after reset.
     - burst, wake and short_bursts benches (off_current_ua).
   * - R12
     - hold opens on the edge where core_en falls, so the sleep kick is
       stored on Chold and the wake relies on the opposite kick.
     - serious
     - No circuit change. The error of vb at the wake edge is printed on
       the extracted core at every corner, with the dummies of R8 as the
       remedy if it grows.
     - burst bench, vb_wake_error_mv on the extracted core (-18.7 mV at tt,
       -25.1 mV at ff_hot, wake still 8.5 to 9.1 ns).
   * - R13
     - The stability row is met at 0.1 GHz by the output's reflection, so it
       says little about in-band stability.
     - minor
     - No change to the row. mu and K over 0.1 to 20 GHz at the worst
       corner on the extracted core are in the design notes.
     - sparams bench on the extracted core.
   * - R14
     - The decks simulate the Yosys netlist while the stock flow may add a
       clock buffer ahead of the clock gate, about 1.9 uA at ff_hot.
     - serious
     - One netlist for simulation, timing and routing once the flow exists,
       with a check that clk drives only the clock gate.
     - make build runs the stock flow (flow/logic_flow.sh) and copies its
       final netlist into the decks and the co-simulation;
       tests/test_clock_load.py fails when clk drives anything but
       sg13g2_lgcp_1 in it (planted case tests/cases/clk_buffer.v); the
       logic_flow bench checks that the netlist it routes is the one
       simulated (rows logic_setup, logic_hold, logic_route); row
       pd_current on the routed netlist.
   * - R15
     - model_agreement cannot fail, since fidelity is near 0.999 for any
       smooth band-pass.
     - serious
     - Own rows compare S21 at the channel centre and edges, wake_ns and the
       fidelity of a pulse on the wake transient.
     - Model bench (meas/model_bench.py) at every corner, own rows
       model_s21, model_wake, model_wake_pulse, model_wake_ns, model_fit
       and model_gain; tests/test_model.py. The planted fault lpk_tenth
       moves the fitted gain and fails model_gain.
   * - R16
     - Capacitance-only extraction cannot show a shared ground under the
       mirror, where 2.1 ohm uses up the load-drop margin at ff_hot.
     - serious
     - Mref's source returns to the vss pin on its own path, apart from the
       buffer's and the reference's returns.
     - Layout notes in doc/design_notes.rst with the hand estimate of every
       shared DC path; op bench on the extracted core.
   * - R17
     - en and rst_n were launched at falling clock edges, which hides half a
       cycle of synchronisation in wake_ns.
     - minor
     - The benches launch en and rst_n just after a rising clock edge.
     - wake, burst and short_bursts benches.
   * - R18
     - The plan's RL and wake kick figures were out of date.
     - minor
     - Plan text brought up to date.
     - None needed.
   * - R19
     - The match was not re-centred after layout: the extracted g1 carries
       about 71 fF more than the schematic, which left channel 2 at -7.71 dB
       of S11 at ff_hot and channel 3 near -5 dB at its upper edge.
     - serious
     - The switched input capacitor centres each channel on the extracted
       core. Cfix and both branches were resized on the extracted netlist
       and Ls went from 0.38 to 0.40 nH (design notes, switched input
       capacitor).
     - Rows s11 and s11_channels of the sparams bench on the extracted core
       at the six corners; the worst channel-2 figure is in the README.
   * - R20
     - The inductor model's series R was fixed for Q = 10 at 3993.6 MHz.
     - serious
     - spice/inductor_q10.spice takes R = 2 pi f_c L / 10 from the global
       fc of the channel in use.
     - Every deck prints channel, fc and the R of Lg as ngspice evaluated
       them, and its post step fails on a mismatch (meas/channel.py,
       tests/test_channel.py); tests/test_inductor.py checks Q = 10 at the
       three centres.
   * - R21
     - Shunt switched capacitors cannot reach the S11 budget at channels 1
       and 3.
     - serious
     - Cin split into a fixed MIM and two switched MIM branches in
       parallel, each with an NMOS on the lna_in side at 0 V and an rppd
       across it (xschem/cin_bank.sch). The sweep compared this with the
       shunt bank and a wider switch.
     - make bank-sweep (benches/bank_sweep.py, tests/test_bank_sweep.py),
       recorded in the design notes; rows s11_channels and wake_channels
       with g1_step_mv printed; tests/test_switch_noise.py checks that a
       fully-on sg13_lv switch makes 4 k T / Ron of noise in .noise.
   * - R22
     - No row showed that the whole circuit selects the channel that ch
       asks for.
     - serious
     - The wake bench at channel 1 starts on channel 3 and the reverse, and
       prints the tone's settled reflection at rf_in and its settled gain.
     - Own rows wake_match and wake_gain at channels 1 and 3 on the wake
       bench, at the six corners. The planted fault selects_exchanged (the
       select lines of channels 1 and 3 exchanged in the enable block) is
       caught by s11_channels.
   * - R23
     - A code that keeps the channel in effect loses it at the reset after
       a long sleep.
     - serious
     - No keep code: ch is sampled at every edge that starts a wake, the
       end of precharge included; 00 and 10 select channel 2, and reset
       selects channel 2.
     - logic_bench cases "each channel code from sleep", "channel change
       while on", "on the wake edge", "at a cancelled cut", "during
       precharge" and "long sleep after channel 1, reset, then 00 and 01",
       with ch moving in the random sequences; logic_reset covers sel1 and
       sel3.
   * - R24
     - The model's channel rows could pass without simulating channel 1 or
       3.
     - serious
     - The model bench takes its channel from SIGNOFF_CHANNEL, rewrites the
       single ``.param channel = 2`` line of each of its decks, and fails
       when a deck's printed channel, fc or R of Lg disagrees; its own rows
       have ``at = {channel = [1, 3]}``.
     - Model bench at channels 1 and 3 at the six corners. Outside CI, a
       copy patched with tests/faults/model_decks_channel2.patch (its decks
       left at channel 2) was run at channel 3, tt (design notes, R24 run).
   * - R25
     - The channel rows roughly double the CPU time of the models
       configuration.
     - serious
     - The pulse and P1dB decks dropped their lead-in, the wake tone starts
       10 ns ahead of the edge, and the model bench's pulse deck dropped its
       lead-in too;
       no row was dropped.
     - .ci/run prints each configuration's time and the CPU total; the
       README gives the figures of one run and the 2-core estimate.
   * - R26
     - CI does not land on every machine of its kind: on one 8-core machine
       two wake runs passed the bench's 10-minute time-out under the load of
       eight parallel runs, and the models configuration took 247 CPU
       minutes, more than CI's 120 minutes on 2 cores.
     - serious
     - The co-simulated decks drive their pins from sources through 1 kohm
       with real edges in place of kit inverters, power and standby clock the
       clock gate the same way, the wake tone is 122 ns, the P1dB staircase
       starts at -28 dBm after its small-signal step, and the model bench's
       decks start later and sweep only the fit windows. A second pass
       shortened the model bench's wake, P1dB, pulse and wake tone windows.
       No row, corner, channel, sample or fault was dropped. The CI run of
       c1ddbef took 63 CPU minutes for the models configuration, 35% of
       the 181 before on the same machine.
     - The cost table before and after, measured on one machine, in the
       design notes (verification cost); .ci/run's CPU print; the README's
       2-core figure.
   * - R27
     - The gain has a slow tail after every wake (at ff_cold channel 2 about
       1.1 dB high until about 16 ns after core_en), from the wake kick on g1
       decaying through Rb (Cin + Cgs). It fills the 32 ns window of the
       0.85 Mb/s mode and forces the wake bench's long tone.
     - serious
     - Ckick, 36 fF from core_en_b into g1 through 20 kohm of rppd, takes
       away the charge of the wake kick, and Rb is 10 kohm. A wake that
       changes channel switched the bank while the core woke, so the
       sequencer now moves core_en, ref_en and hold on the falling edge of
       gclk, half a cycle after the selects.
     - Own rows settled_gain and analog_wake of the wake bench, from
       core_en, with their rows at channels 1 and 3, at the six corners; the
       planted fault kick_from_core_en; the logic bench's check that core_en,
       ref_en and hold move only on falling edges and its slip of the
       selects onto that edge; make kick-sweep; the model's wake rows.
   * - R28
     - A kept state with hold closed through the off time loses the pairing
       of the sleep and wake kicks, so every short window sits about 1 dB
       high at the slow corners, and a fall of keep in an off time leaves
       the next ordinary wake high.
     - serious
     - In the kept state (input keep) only ref_en stays high. core_en and
       hold fall on the same edge at every cut, and a wake from the kept
       state closes hold on the first edge after the wake edge.
     - Own rows short_wake_ns, short_wake_gain and keep_fall_gain of the
       short_wake bench at the six corners on channel 2 and at tt on
       channels 1 and 3, which also prints vb and g1 less vref at every
       wake edge; the logic bench's kept-state cases, keep falling in an
       off time followed by 1 us off and an ordinary wake among them.
   * - R29
     - A fault of the kept state that opens hold on a kept cut cannot fail
       short_wake, because the kicks then pair as in every sleep.
     - serious
     - The planted fault is ref_en dropped on a kept cut, a slip of the
       logic.
     - Fault ref_dropped_on_kept_cut against logic_bench in
       signoff/sagpulse.toml.
   * - R30
     - The 0.85 Mb/s budget held only at a lucky phase of the window against
       clk; at the worst phase six cycles of core_en are needed.
     - serious
     - Input lag picks the falling-edge stage or a rising-edge stage a
       cycle after the state, so core_en's edges sit on a half-cycle grid
       and five cycles cover a window at every phase. The least on time of
       an ordinary wake is five cycles, whose refresh of Chold after 705 ns
       off at ff_hot is in the design notes. The power is measured from the
       supply currents, and every phase needs the same cycles.
     - Own row average_power_085 (at most 1.1 mW at tt, 1.058 mW by
       ``make average-power``); 0.11 and 6.81 Mb/s in runs/average_power.md
       (0.815 and 3.985 mW); the logic bench with lag low and high.
   * - R31
     - The CI line for the data rates left out runs (long_off, the kept-state
       fault at six corners, short_wake at 8 runs), about half the total.
     - serious
     - Every run was counted before landing: short_wake 8 runs, long_off 3,
       average_power_085 1 and the logic fault's one logic bench run, about
       30 CPU minutes on the CI machine. The kept-state fault is a logic
       slip, so it reruns no analog bench.
     - .ci/run's CPU print with the 2-core figure in the README.
   * - R32
     - The model's noise and compression rows and a standby row on the macro
       could not fail, because each would compare a figure with its own fit
       or read the same current however the macro is wired.
     - serious
     - With the macro: the model is compared on conditions its fit never saw,
       and the macro's row is a short wake and sleep on the extracted macro
       with the sequencer as transistors.
     - With the macro: the model's own rows and the macro configuration's
       row.
   * - R33
     - Burst fidelity rows named no pulse time, yet a correlation reaching
       back across core_en's kick fails.
     - minor
     - README and datasheet name the pulse 60 ns after the en edge and the
       kick.
     - None, documents only.
