# sagpulse

sagpulse is a duty-cycled low-noise amplifier for the receiver of an IEEE 802.15.4a impulse-radio
ranging chip on channels 1 (3494.4 MHz), 2 (3993.6 MHz) and 3 (4492.8 MHz), each 499.2 MHz wide,
built on IHP SG13G2 1.2 V MOS. It is switched off between bursts and amplifies again within 50 ns
of its enable edge, because its bias is held on a MIM capacitor while the core is off. A switched
input capacitor centres the input match on the channel in use. A small sequencer in kit standard
cells turns the core, the bias reference and the hold switch on and off in order, and takes the
channel from the host at every wake.

## Block diagram

```
 RF PATH
   rf_in --Lg 4.5n-- lna_in --[input capacitor bank]-- g1 (M1 gate)   M1 source --src-- Ls 0.40n -- vss
   M1 drain -- M2 (gate cg) -- d2 -- RL 34 -- ld -- Lpk 3n -- vdda;  d2 -- Cpk 50f -- vss
   d2 --Cc-- g3 (Rg3 to vdda) -- M3 follower (switch in its drain) -- s3 --Cout-- rf_out
   s3 -- M4 tail (gate vb) -- vss

 INPUT CAPACITOR BANK (cin_bank, from lna_in to g1; every MIM's top plate on g1)
   Cfix 0.32p, always in                                         alone: channel 3
   C12 0.26p -- x12 -- MS12 30u (gate from on12 via 20k) -- lna_in   on at channels 1 and 2
   C1  1.15p -- x1  -- MS1 40u (gate from on1 via 5k)    -- lna_in   on at channel 1
   20k rppd across each switch, so no node floats

 HELD BIAS
   ref_en -- constant-gm reference -- Mref under a copy of M2 -- vref --Mh (hold)-- vb
   vb -- Chold to vss;  vb --Rb-- g1;  vb -- M4 gate

 CONTROL
   clk, rst_n, en, ch[1:0] -- sagpulse_seq (kit cells, sg13g2_lgcp_1 clock gate)
       -- core_en, ref_en, hold, ready, sel1, sel3 -- enable block drivers on vdda -- on12, on1
```

The three inductors are lumped models with Q = 10 outside the core. Everything else is inside
sagpulse_core (xschem/sagpulse_core.sch with lna, cin_bank, buffer, bias_hold and enable).

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in | in | RF input from a 50 ohm source, DC blocked on chip |
| rf_out | out | RF output into 50 ohm in parallel with 100 fF, DC blocked on chip |
| clk | in | sequencer clock, 124.8 MHz |
| rst_n | in | reset, asserted low, released synchronously to clk by the host |
| en | in | amplifier enable, synchronous to clk |
| keep | in | keep the bias reference on between bursts (the kept state), synchronous to clk and launched like en |
| lag | in | core_en, ref_en and hold a whole cycle after the sequencer's edge in place of half a cycle; changed only in power-down or the kept state |
| ch_1, ch_0 | in | channel code ch[1:0], synchronous to clk and launched like en: 01 channel 1, 11 channel 3, 10 or 00 channel 2 |
| ready | out | asserted 5 clock edges after en is sampled high (2 after a wake from the kept state), deasserted on sleep |
| vdda | supply | analog supply, 1.08 to 1.32 V |
| vddd | supply | sequencer supply, same level as vdda |
| vss | ground | common ground and substrate |

After rst_n is released the sequencer precharges Chold for 256 cycles with en ignored. An en that
rises during precharge is served when it ends. The sequencer's state moves on the rising edges of
clk that sample en and keep, and core_en, ref_en and hold follow it on the falling edge half a
cycle later, or with lag high on the next rising edge. Edges are counted from the wake edge k, the
rising edge that samples en high:

| Event | core_en | ref_en | hold | ready |
|---|---|---|---|---|
| wake from sleep | rises at k | rises at k | closes at k + 2 | rises at k + 5 |
| cut, en sampled low at edge c, keep low | falls at c | falls at c + 1 | opens at c | falls at c |
| cut with keep high (the kept state) | falls at c | stays high | opens at c | falls at c |
| wake from the kept state | rises at k | stays high | closes at k + 1 | rises at k + 2 |
| keep sampled low in the kept state at edge j | | falls at j | | |

An ordinary wake lasts at least 5 cycles and a wake from the kept state at least 2, so an earlier
en drop is taken at edge k + 5 or k + 2. A cut stores the sleep kick on Chold, because hold opens
on the same edge as core_en falls, and the next wake's kick undoes it. keep raised in the full
sleep changes nothing until the next wake, which is an ordinary one, and the kept state starts at
the first cut after it. The clock gate shuts in sleep and in the kept state until en or keep asks
for a change.

The sequencer samples ch on every edge that starts a wake (en sampled high, the end of precharge
with en high, and a wake that cancels a pending cut) and holds it until the next, so the input
network never changes inside a burst. Reset selects channel 2. The selects move on that rising
edge, and core_en, ref_en and hold follow the state on the falling edge half a cycle later, so the
input bank has switched before the core wakes.

The specification's wake row holds after 1 us off, and the own row long_off shows the held bias
serving 10 us. After an off time longer than 10 us the host must pulse rst_n, raise en and wait for
ready, which then follows a full precharge.

## Data rates

Every data rate of 802.15.4a runs duty-cycled, with two windows a symbol. core_en must rise at least
3 ns before a window and fall after it. core_en's rise puts a kick on rf_out through Cout before the
window opens. The 3 ns lead holds the window's gain. A correlation whose span reaches back across
core_en's rise fails the fidelity row. core_en's edges sit on a half-cycle grid (falling edges of
clk with lag low, rising edges with lag high), so the host takes the latest grid edge at least 3 ns
before each window, sets lag from it and launches en for the rising edge before it. Every phase then
needs the same on time. The average power is measured on the whole circuit at tt, channel 2, by
`make average-power` on commit e0fae51 (runs/average_power.md): the vdda current over two symbols of
the co-simulated circuit, with the extracted core, plus the vddd current from the transistor power
and standby benches weighted by the sequencer's on and off time and the sequencer's measured charge
of each wake.

| Data rate | Window | Off time | keep | core_en a window | Average power at tt | Budget |
|---|---|---|---|---|---|---|
| 0.11 Mb/s | 256.4 ns | 2.05 to 5.64 us | low | 33 cycles | 0.815 mW | at most 1.0 mW |
| 0.85 Mb/s | 32.05 ns | 256 to 705 ns | low | 5 cycles | 1.058 mW | at most 1.1 mW (CI row average_power_085) |
| 6.81 Mb/s | 4.0 ns | 32 to 88 ns | high | 2 cycles, from the kept state | 3.985 mW | at most 4 mW |

## Results

Every transistor figure below is from the extracted layout of the core (Magic, capacitance only,
with the equal fingers of each device merged) with the lumped inductors and the wiring outside the
core. They come from `.ci/run` on a clean clone of commit 40d70fe (repeated with equal figures on
dee8754, 73e7c5e and 198660e), whose `signoff run
signoff/sagpulse.toml` ran every row at the five corners of the lock and at the crossing
ss_rc_bcs_hot (ss, 1.08 V, 85 C, low-resistance passives), which the project keeps in CI. The rows
of channel 2 are the specification's first rows; the rows of channels 1 and 3 (names ending in
_channels, and the own rows wake_match and wake_gain) run the same benches with `.param channel`
set to 1 and 3. The typical corner is tt, 1.2 V, 25 C. signoff's report calls the transistor
figures "met on the schematic" because the kit cells of the testbenches (buffers, the sequencer)
are simulated from their SPICE netlists. The core itself is the extracted one. Both
configurations ended SIGNOFF PASS, with every row met and signoff/pending empty.

| Row | Limit | Channel | tt | Worst corner | Bench | Source |
|---|---|---|---|---|---|---|
| fidelity, fidelity_channels | at least 0.9 | 1 | 0.99893 | 0.99875 (ff_cold) | pulse | extracted |
|  |  | 2 | 0.99880 | 0.99820 (ss_rc_bcs_hot) |  |  |
|  |  | 3 | 0.99886 | 0.99777 (ss_hot) |  |  |
| s21, s21_channels | at least 10 dB | 1 | 12.87 dB | 10.66 dB (ss_hot) | sparams | extracted |
|  |  | 2 | 13.66 dB | 11.41 dB (ss_hot) |  |  |
|  |  | 3 | 13.95 dB | 10.91 dB (ss_hot) |  |  |
| s11, s11_channels | at most -6 dB | 1 | -11.71 dB | -11.44 dB (ss_rc_bcs_hot) | sparams | extracted |
|  |  | 2 | -10.74 dB | -9.89 dB (ss_rc_bcs_hot) |  |  |
|  |  | 3 | -10.60 dB | -9.25 dB (ss_rc_bcs_hot) |  |  |
| nf, nf_channels | at most 4.5 dB at the channel edges | 1 | 2.55 dB | 3.43 dB (ss_hot) | noise | extracted |
|  |  | 2 | 2.68 dB | 3.61 dB (ss_hot) |  |  |
|  |  | 3 | 2.86 dB | 3.81 dB (ss_hot) |  |  |
| wake, wake_channels | at most 50 ns | 1 | 12.76 ns | 13.22 ns (ss_hot) | wake | extracted |
|  |  | 2 | 12.67 ns | 13.22 ns (ss_hot) |  |  |
|  |  | 3 | 12.60 ns | 13.24 ns (ss_cold) |  |  |
| stability, stability_channels | mu at least 1, 0.1 to 20 GHz | 1 | 1.0128 | 1.0086 (ff_hot) | sparams | extracted |
|  |  | 2 | 1.0129 | 1.0086 (ff_hot) |  |  |
|  |  | 3 | 1.0129 | 1.0086 (ff_hot) |  |  |
| p1db, p1db_channels | at least -20 dBm (stretch) | 1 | -16.77 dBm | -17.82 dBm (ss_cold) | p1db | extracted |
|  |  | 2 | -18.00 dBm | -18.93 dBm (ss_cold) |  |  |
|  |  | 3 | -18.61 dBm | -19.78 dBm (ff_hot) |  |  |
| model_agreement, model_agreement_channels | at most 0.03 | 1 | 0.00003 | 0.00006 (ff_hot) | model | model against extracted |
|  |  | 2 | 0.00005 | 0.00007 (ff_cold) |  |  |
|  |  | 3 | 0.00006 | 0.00012 (ss_cold) |  |  |
| settled_gain, settled_gain_channels | at most 3 ns | 1 | 1.36 ns | 1.63 ns (ss_hot) | wake | extracted |
|  |  | 2 | 1.27 ns | 1.65 ns (ss_hot) |  |  |
|  |  | 3 | 1.18 ns | 2.11 ns (ss_cold) |  |  |
| analog_wake, analog_wake_channels | at most 2 ns | 1 | 1.21 ns | 1.60 ns (ss_hot) | wake | extracted |
|  |  | 2 | 1.12 ns | 1.60 ns (ss_hot) |  |  |
|  |  | 3 | 1.05 ns | 1.62 ns (ss_cold) |  |  |
| wake_match | at most -6 dB | 1 | -14.29 dB | -14.21 dB (ff_cold) | wake | extracted |
|  |  | 3 | -12.67 dB | -11.76 dB (ss_cold) |  |  |
| wake_gain | at least 10 dB | 1 | 13.59 dB | 11.33 dB (ss_hot) | wake | extracted |
|  |  | 3 | 14.34 dB | 11.57 dB (ss_hot) |  |  |
| model_s21, model_s21_channels | at most 0.5 dB | 1 | 0.02 dB | 0.02 dB (ff_cold) | model | model against extracted |
|  |  | 2 | 0.02 dB | 0.02 dB (ss_cold) |  |  |
|  |  | 3 | 0.01 dB | 0.02 dB (ff_hot) |  |  |
| model_wake, model_wake_channels | at most 2 ns | 1 | 0.13 ns | 0.26 ns (ff_cold) | model | model against extracted |
|  |  | 2 | 0.05 ns | 0.26 ns (ff_cold) |  |  |
|  |  | 3 | 0.11 ns | 0.45 ns (ff_cold) |  |  |
| model_wake_pulse, model_wake_pulse_channels | at most 0.03 | 1 | 0.0008 | 0.0059 (ff_cold) | model | model against extracted |
|  |  | 2 | 0.0015 | 0.0039 (ff_hot) |  |  |
|  |  | 3 | 0.0008 | 0.0039 (ss_cold) |  |  |
| model_fit, model_fit_channels | at most 0.05 dB | 1 | 0.023 dB | 0.024 dB (ff_cold) | model | fit against extracted |
|  |  | 2 | 0.016 dB | 0.021 dB (ss_cold) |  |  |
|  |  | 3 | 0.016 dB | 0.018 dB (ff_hot) |  |  |
| model_gain, model_gain_channels | at least 10 dB | 1 | 12.86 dB | 10.64 dB (ss_hot) | model | model |
|  |  | 2 | 13.65 dB | 11.39 dB (ss_hot) |  |  |
|  |  | 3 | 13.95 dB | 10.92 dB (ss_hot) |  |  |
| power | at most 18 mW at tt | 2 | 12.55 mW | tt only | power | extracted |
| pd_current | at most 5 uA at ff_hot | 2 | ff_hot only | 3.90 uA (ff_hot) | standby | extracted |
| burst_typical | at least 0.9 at tt, first pulse 60 ns after the en edge | 2 | 0.99882 | tt only | burst | extracted |
| burst | at least 0.9, first pulse 60 ns after the en edge | 2 | 0.99882 | 0.99821 (ff_cold) | burst | extracted |
| startup | at most 16 ns | 2 | 3.97 ns | 9.56 ns (ss_cold) | startup | extracted |
| s21_mismatch | at least 10 dB, 10 samples at tt | 2 | 13.30 dB (lowest sample) | tt only | sparams | extracted |
| nf_typical, nf_typical_channels (stretch) | at most 3.5 dB at tt | 1, 2, 3 | 2.55, 2.68, 2.86 dB | tt only | noise | extracted |
| logic_bench | 0 failed checks | | 0 | no corner | logic_bench | RTL in Icarus |
| logic_reset | 0 unknown outputs | | 0 | no corner | logic_reset | routed netlist in Icarus |
| logic_setup | slack at least 0, slow and fast, 5% derate | | | 1.38 ns (slow) | logic_flow | OpenROAD flow |
| logic_hold | slack at least 0, slow and fast, 5% derate | | | 0.050 ns (fast) | logic_flow | OpenROAD flow |
| logic_route | no violation | | | 0 | logic_flow | OpenROAD flow |
| first_burst (own row) | at least 0.9, first pulse 60 ns after the en edge | 2 | 0.99888 | 0.99830 (ff_cold) | burst | extracted |
| headroom (own row) | at least 0.08 V | 2 | 0.253 V | 0.110 V (ss_rc_bcs_hot) | op | extracted |
| load_drop (own row) | at most 0.3 V | 2 | 0.190 V | 0.262 V (ff_hot) | op | extracted |
| short_bursts (own row) | at most 50 ns at ff_hot | 2 | ff_hot only | 12.61 ns (ff_hot) | short_bursts | extracted |
| headroom_mismatch (own row) | at least 0.08 V, 10 samples at ss_rc_bcs_hot | 2 | ss_rc_bcs_hot only | 0.092 V (lowest sample) | op | extracted |
| model_wake_ns (own row) | at most 50 ns | 2 | 1.09 ns | 1.65 ns (ss_hot) | model | model |
| long_off (own row) | at most 50 ns after 10 us off | 2 | not run | 13.24 ns (ss_hot of ff_hot, ss_hot, ss_rc_bcs_hot) | long_off | extracted |
| long_off_fidelity (own row) | at least 0.9, first pulse 60 ns after the en edge that follows 10 us off | 2 | not run | 0.99822 (ss_rc_bcs_hot) | long_off | extracted |
| long_off_gain (own row) | first pulse within 1 dB of settled after 10 us off | 2 | not run | 0.037 dB (ff_hot) | long_off | extracted |
| short_wake_ns, short_wake_ns_channels (own rows) | at most 2 ns from core_en, worst of ten 6.81 Mb/s windows | 1 | 1.20 ns | tt only | short_wake | extracted |
|  |  | 2 | 1.21 ns | 1.57 ns (ss_hot) |  |  |
|  |  | 3 | 1.04 ns | tt only |  |  |
| short_wake_gain, short_wake_gain_channels (own rows) | each window within 1 dB of settled | 1 | 0.148 dB | tt only | short_wake | extracted |
|  |  | 2 | 0.061 dB | 0.155 dB (ss_cold) |  |  |
|  |  | 3 | 0.047 dB | tt only |  |  |
| keep_fall_gain, keep_fall_gain_channels (own rows) | first pulse 1 us after keep falls within 1 dB of settled | 1 | 0.181 dB | tt only | short_wake | extracted |
|  |  | 2 | 0.083 dB | 0.188 dB (ss_cold) |  |  |
|  |  | 3 | 0.069 dB | tt only |  |  |
| average_power_085 (own row) | at most 1.1 mW at tt, 0.85 Mb/s | 2 | 1.058 mW | tt only | average_power_085 | extracted, vddd from recorded transistor runs |

settled_gain and analog_wake (own rows, and their rows at channels 1 and 3) are read from core_en
by the wake bench, so they hold no clock wait: from core_en to the last time the tone's output
envelope is outside 0.5 dB (settled gain) or 1 dB (analog wake) of its settled value. At channels
1 and 3 the wake comes from the other outer channel. Both are met at every corner and channel, at
most 2.11 ns (ss_cold, channel 3) and 1.62 ns, because the sequencer raises core_en half a cycle
after it moves the selects, so the bank has switched before the core wakes. That half cycle adds
about 4 ns to wake_ns and to short_bursts, and the setup slack of the sequencer's flow fell to 1.98 ns
over the half-cycle paths to its outputs (1.38 ns since the late stage). The cure of the wake kick (Ckick from core_en_b into g1,
Rb of 10 kohm) left S11 0.02 to 0.24 dB higher at every corner and channel (channel 2 at
ss_rc_bcs_hot -9.89 dB against -10.01 dB) while S21 and NF gained, and the shorter P1dB staircase
reads P1dB 0.13 to 0.23 dB lower, because its small-signal step no longer ends on a ramp (design
notes, design failures and verification cost).

S11 at channel 2 is -9.89 dB at its worst corner, against -7.71 dB (ff_hot) before the input
capacitor bank re-centred the match on the extracted core. The wake, burst, short_bursts, long_off,
short_wake and average_power_085 benches run the routed sequencer co-simulated in Icarus, and the
power and standby benches run it as kit transistors. The data-rate rows (long_off to
average_power_085) are described in the design notes; their gain errors are magnitudes, and every
window lost gain but two, which gained at most 0.010 dB. The wake at channels 1 and 3 starts on the other outer channel, so ch passes
the sequencer and switches the whole bank on the wake edge. wake_ns holds the whole clock cycle
that en waits before it is sampled and the half cycle to the falling edge that raises core_en. The model's figures compare the Verilog-A model, fitted at
each corner and channel to the extracted core, with that core on sagpulse_rf with core_en driven
directly, so its wake (about 1 to 2 ns) holds no clock wait. The power-down current at ff_hot is
3.903, 3.901 and 3.908 uA at channels 1, 2 and 3 on the extracted core (``signoff sim
signoff/sagpulse.toml standby --corner ff_hot --at channel=1,3`` and the plain run, on commit
910247b, whose sequencer is the present one), against 3.57 uA with the sequencer of 19 flops
before keep and lag. The flow's setup slack fell from 1.98 to 1.38 ns and its hold slack from
0.079 to 0.050 ns with the late stage. The extracted core alone (`signoff run
signoff/core.toml`, Magic's netlist as extracted) ends SIGNOFF PASS with zero DRC errors, an LVS
match, S21 of at least 10 dB at the five corners, its planted layout fault caught, and an area of
46381 um2.

Seven planted faults are patches in tests/faults/ that signoff applies to a copy. Each was caught
in the same run, and the figures of the faulted copies below are from it.

| Fault | Slip | Caught by | Figure of the faulted copy |
|---|---|---|---|
| rl_narrow (core.toml) | RL drawn 1 um wide | s21 of the core | -1.82 to 0.88 dB at the five corners |
| ls_tenfold | Ls entered as 4.0 nH | s21 | 2.94 to 4.82 dB at the six corners |
| lpk_tenth | Lpk entered as 0.3 nH, which moves the model's fitted gain | model_gain | -2.23 to 1.17 dB at the six corners |
| hold_two_cycles | sequencer takes an early en drop four edges after the wake edge, so hold opens after two closed cycles | logic_bench | 116 failed checks |
| ref_dropped_on_kept_cut | sequencer drops ref_en on the edge after a kept cut, as if keep were ignored for the reference | logic_bench | 550 failed checks |
| selects_exchanged | the select lines of channels 1 and 3 exchanged in the enable block and the layout | s11_channels | S11 of -5.07 to -2.01 dB at channels 1 and 3, six corners |
| kick_from_core_en | the kick compensation Ckick driven from core_en in place of core_en_b, in the schematic and the layout | settled_gain | 1.50 to 11.65 ns at the six corners, five of them outside 3 ns |

The datasheet (doc/datasheet.rst) gives the figures per channel with their plots, S22, S12 and
P1dB at each channel centre, the core's area and the data rates with their average power and host
contract. The burst train of the model at channels 1 to 3 is in
runs/burst_train.md and the transistor burst in runs/burst_transistors.md. The design notes give
the bank sweep, the layout, the stability over frequency, the crossings of the corners, the two
views of the sequencer, its flow and the model.

The same `.ci/run` took 27.6 minutes on 8 cores and 116.7 CPU minutes (user and system), and exited
with 0. `signoff run signoff/sagpulse.toml` took 19.8 minutes of wall time (spec 843 s, the six
faults 344 s) and 101 CPU minutes. Two transistor burst runs (`make burst-transistors`, outside CI)
shared one core of the machine throughout. A `.ci/run` on a clean clone of dee8754 ran on six of
the eight cores (taskset 0-5) while the transistor burst runs had the other two, and exited with 0
after 31.4 minutes and 124.1 CPU minutes. The last `.ci/run`, on a clean clone of 73e7c5e (whose
changes after 40d70fe are documents, the transistor burst's record and its time-out outside CI),
had the machine to itself: exit 0 after 25.6 minutes on 8 cores and 117.4 CPU minutes, both
configurations SIGNOFF PASS with every figure equal to those of 40d70fe, signoff/sagpulse.toml
20.1 minutes (spec 813 s, faults 393 s) and 109 CPU minutes, the two sign-off runs 110. By that
total a 2-core machine of the same speed needs about 59 minutes for the whole of `.ci/run`, inside
CI's 120 minutes, and one half as fast about 117 minutes, just inside them. By the loaded run's
124.1 CPU minutes the half-speed machine would need about 124 minutes, over them. The decks were
not made cheaper in this work. A last `.ci/run` on a clean clone of 198660e (shared test helpers, one
task of the logic bench for the one- and two-cycle pulses, documents) exited with 0 after
23.9 minutes and 106.0 CPU minutes with the machine to itself, both configurations SIGNOFF PASS
with the same figures, signoff/sagpulse.toml 18.8 minutes and 98 CPU minutes: about 53 minutes on
2 cores of the same speed and 106 on a machine half as fast.

The rows of the data rates were counted before they landed: short_wake 8 runs (1290 s of run time
in the CI run of dee8754, longest 176 s), long_off 3 (474 s, longest 161 s), average_power_085 1 (31 s),
and the kept-state fault one logic bench run, about 30 CPU minutes in all, which is the growth over
the 63 to 81 CPU minutes of the models configuration in the CI runs of c1ddbef and d977a6c. The
kept-state fault is a slip of the logic, so it reruns no analog bench. Each bench's time-out is at
least three times its longest run in all three runs (short_wake 176 s against 18 minutes, long_off
161 s against 15, standby 542 s against 30, wake 69 s and model 81 s against 10). The cost of each
bench before and after the cheaper decks is in the design notes.

## Layout

![sagpulse_core layout](doc/sagpulse_core_layout.png)

The core is drawn by layout/sagpulse_core.tcl in Magic with the kit's device generators and measures
296.3 um by 156.6 um (46381 um2). The input capacitor bank sits at its left end beside lna_in and
g1, with every MIM's top plate on g1 and the switches on lna_in. M4 and Mref share one row of unit
fingers, the reference devices are interdigitated, and Mref, M4 and the reference return to one vss
landing on separate paths. The design notes give the matching, the returns and the extracted
capacitance of the RF nets.

## Use

```
make burst              # sets up Python, builds the netlists, the sequencer and the layout, runs the burst bench at tt
make test               # tests of the measurement code and the netlist steps
make layout             # core layout in Magic and its extraction, in build/layout/
make plot               # doc/sagpulse_core_layout.png from the GDS
make crossings          # the short benches at the crossings of the corners (outside CI)
make burst-transistors  # the burst bench with the transistor sequencer at tt and ss_cold (outside CI)
make burst-train        # the fitted model on 204 bursts at tt and ss_rc_bcs_hot, channels 1 to 3, into runs/ (outside CI)
make bank-sweep         # candidates for the input capacitor bank at channels 1 to 3, tt and ss_hot (outside CI)
make kick-sweep         # candidates for the cure of the wake kick and of the bank's kick on the extracted core, tt, ff_cold and ss_hot, its last table in runs/kick_sweep.md (outside CI)
make datasheet-plots    # the datasheet's plots and tables in doc/, from their own runs at the five corners and three channels (outside CI)
make average-power      # average power of the 0.11, 0.85 and 6.81 Mb/s modes at tt into runs/average_power.md (0.85 Mb/s is also a CI row)
make sequencer-current  # the transistor sequencer's vddd current from the power and standby benches at tt into runs/sequencer_current.toml
```

`make bench BENCH=wake CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the
whole configuration. CI runs `.ci/run`, which runs `signoff run` on signoff/sagpulse.toml and
signoff/core.toml.

The project needs these tools on the PATH: xschem, ngspice, Icarus Verilog (iverilog), Magic,
Netgen, KLayout with its Python module (through $PYTHON_EXE), Yosys, OpenROAD and `signoff`, the
project's sign-off command, which judges the benches against the specification's limits in
signoff/sagpulse.limits.toml. Only a last line SIGNOFF PASS from `signoff run` is signed off.
SIGNOFF OPEN means that every failure is listed in signoff/pending. The IHP SG13G2 kit is read
from $PDK_ROOT (default /opt/pdk), and the OpenROAD flow scripts with their ihp-sg13g2 platform
from $FLOW_HOME (default /opt/orfs/flow in CI). `make build` runs that flow on the sequencer, and
its final netlist is the one that the decks and the co-simulation read.

## Files

| Path | Contents |
|---|---|
| xschem/ | core schematics and symbols |
| spice/ | inductor model, RF top (sagpulse_rf), whole top with the transistor sequencer (sagpulse) and with the co-simulated one (sagpulse_cosim) |
| rtl/sagpulse_seq.sv | sequencer |
| model/sagpulse.va | behavioural model, compiled by OpenVAF |
| layout/ | core layout script, the EXTBlock step and the layout plot |
| flow/ | the sequencer's OpenROAD flow (logic_flow.sh, its settings and constraints in flow/orfs/, the report reader), CDL writer and the SPICE and initial-state generators for the sequencer, and the finger merge of the extracted core |
| benches/ | ngspice decks, the model bench's decks in benches/model/, the bank sweep and its decks in benches/bank/, the sequencer's testbench and reset test with their runner (logic_bench.sv, logic_reset.sv, logic_run.py), and the configurations of the runs outside CI (crossings, transistor burst, bank sweep, average power) |
| meas/ | measurements run as the benches' post steps, the model fit and the model bench, the burst train, and the ngspice batch runner that the last two and the bank sweep share |
| tests/ | tests of the measurements, the fit, the channel plan, the inductor and switch models and the netlist steps, with cases in tests/cases/ written by tests/make_cases.py, the five planted faults of CI in tests/faults/, and there too a planted copy of the model bench run outside CI (model_decks_channel2) |
| signoff/ | sign-off configurations (sagpulse.toml, core.toml), locked limits and the pending list |
| doc/ | datasheet with its plots, its generated tables and their script, design review, design notes and the layout plot |
| runs/ | recorded runs outside CI (transistor burst, burst train per channel, average power of each data rate) and the sequencer current that the average power benches read |
