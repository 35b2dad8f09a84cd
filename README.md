# sagpulse

sagpulse is a duty-cycled low-noise amplifier for the receiver of an IEEE 802.15.4a impulse-radio
ranging chip on channel 2 (3993.6 MHz, 499.2 MHz wide), built on IHP SG13G2 1.2 V MOS. It is
switched off between bursts and amplifies again within 50 ns of its enable edge, because its bias
is held on a MIM capacitor while the core is off. A small sequencer in kit standard cells turns the
core, the bias reference and the hold switch on and off in order.

## Block diagram

```
 RF PATH
   rf_in --Lg 4.5n-- lna_in --Cin-- g1 (M1 gate)     M1 source --src-- Ls 0.38n -- vss
   M1 drain -- M2 (gate cg) -- d2 -- RL 34 -- ld -- Lpk 3n -- vdda
   d2 --Cc-- g3 (Rg3 to vdda) -- M3 follower (switch in its drain) -- s3 --Cout-- rf_out
   s3 -- M4 tail (gate vb) -- vss

 HELD BIAS
   ref_en -- constant-gm reference -- Mref under a copy of M2 -- vref --Mh (hold)-- vb
   vb -- Chold to vss;  vb --Rb-- g1;  vb -- M4 gate

 CONTROL
   clk, rst_n, en -- sagpulse_seq (kit cells, sg13g2_lgcp_1 clock gate) -- core_en, ref_en, hold, ready
```

The three inductors are lumped models with Q = 10 outside the core. Everything else is inside
sagpulse_core (xschem/sagpulse_core.sch with lna, buffer, bias_hold and enable).

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in | in | RF input from a 50 ohm source, DC blocked on chip |
| rf_out | out | RF output into 50 ohm in parallel with 100 fF, DC blocked on chip |
| clk | in | sequencer clock, 124.8 MHz |
| rst_n | in | reset, asserted low, released synchronously to clk by the host |
| en | in | amplifier enable, synchronous to clk |
| ready | out | asserted 6 clock edges after en is sampled high, deasserted on sleep |
| vdda | supply | analog supply, 1.08 to 1.32 V |
| vddd | supply | sequencer supply, same level as vdda |
| vss | ground | common ground and substrate |

After rst_n is released the sequencer precharges Chold for 256 cycles with en ignored. An en that
rises during precharge is served when it ends. Every wake keeps hold closed for at least 4 cycles,
so an en pulse shorter than that is stretched.

The held bias is specified for an off time of at most 1 us. After a longer off time the host must
pulse rst_n, raise en and wait for ready, which then follows a full precharge.

## Results

Every figure below is from the schematic with estimated wire loads, run by `signoff sim` on the bench
named, at the typical corner (tt, 1.2 V, 25 C) unless the row says otherwise. The worst corner is
given where the run covered all five corners. No figure comes from an extracted layout or the model,
which are not built yet.

| Row | Limit | tt | Worst corner | Run (`signoff sim`, bench and corners) | Source |
|---|---|---|---|---|---|
| fidelity | at least 0.9 | 0.9988 | 0.9987 (ss_cold) | pulse, five corners | schematic |
| s21 | at least 10 dB | 15.25 dB | 13.49 dB (ss_hot) | sparams, five corners | schematic |
| s11 | at most -6 dB | -12.26 dB | -11.35 dB (ss_hot) | sparams, five corners | schematic |
| nf | at most 4.5 dB at the channel edges | 1.91 dB | 2.44 dB (ss_hot) | noise, five corners | schematic |
| wake | at most 50 ns | 5.50 ns | 5.99 ns (ss_hot) | wake, five corners | schematic |
| power | at most 18 mW at tt | 12.85 mW | tt only | power, tt | schematic |
| pd_current | at most 5 uA at ff_hot | ff_hot only | 3.20 uA (ff_hot) | standby, ff_hot | schematic |
| nf_typical (stretch) | at most 3.5 dB at tt | 1.91 dB | tt only | noise, tt | schematic |
| p1db (stretch) | at least -20 dBm | -17.79 dBm | -18.85 dBm (ss_cold) | p1db, five corners | schematic |
| burst_typical | at least 0.9 at tt | 0.9990 | tt only | burst, tt | schematic |
| burst | at least 0.9 | 0.9990 | 0.9990 (ff_cold) | burst, five corners | schematic |
| startup | at most 16 ns | 3.68 ns | 6.71 ns (ss_cold) | startup, five corners | schematic |
| stability | mu at least 1, 0.1 to 20 GHz | 1.012 | 1.008 (ff_hot) | sparams, five corners | schematic |
| s21_mismatch | at least 10 dB, 10 samples | 14.75 dB | 12.92 dB (ss_cold) | sparams, five corners, 10 samples each | schematic |
| model_agreement | at most 0.03 | not built | | | |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_route | see the limits | not built | | | |
| first_burst (own row) | at least 0.9 | 0.9991 | 0.9990 (ff_cold) | burst, five corners | schematic |
| headroom (own row) | at least 0.08 V | 0.215 V | 0.115 V (ss_hot) | op, five corners | schematic |
| load_drop (own row) | at most 0.3 V | 0.195 V | 0.267 V (ff_hot) | op, five corners | schematic |

The pulse gain is 15.95 dB at tt and 14.20 dB at ss_hot (pulse bench). The first pulse after the
wake from 1 us off has a gain of 15.97 dB at tt (burst bench). The runs were made on the sources of commit 33e4b34.

`.ci/run` on a clean clone of commit e5ee26a gave the same figures and ended SIGNOFF OPEN, with
every failure listed in signoff/pending. It took 62 minutes on 8 cores, above the 30 minute aim,
because each burst run takes about 42 minutes. The rows that are not met at some corner, and the
parts not built yet, are listed in signoff/pending, which CI prints.

## Use

```
make burst      # sets up the Python environment, builds the netlists and runs the burst bench at tt
make test       # tests of the measurement code
```

`make bench BENCH=wake CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the
whole configuration. CI runs `.ci/run`.

The project needs these tools on the PATH: xschem, ngspice, Yosys, OpenROAD and
`signoff`, the project's sign-off command, which judges the benches against the specification's
limits in signoff/sagpulse.limits.toml. Only a last line SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that every failure is listed in signoff/pending. The IHP SG13G2 kit is
read from $PDK_ROOT (default /opt/pdk).

## Files

| Path | Contents |
|---|---|
| xschem/ | core schematics and symbols |
| spice/ | inductor model, RF top (sagpulse_rf) and whole top with the sequencer (sagpulse) |
| rtl/sagpulse_seq.sv | sequencer |
| flow/ | synthesis script, CDL writer and the SPICE and initial-state generators for the sequencer |
| benches/ | ngspice decks |
| meas/ | measurements run as the benches' post steps |
| tests/ | tests of the measurements, with cases in tests/cases/ written by tests/make_cases.py |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review and design notes |
