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

Every figure in the first table is from the schematic with estimated wire loads, run by `signoff sim`
on the bench named, at the typical corner (tt, 1.2 V, 25 C) unless the row says otherwise. The worst
corner is given where the run covered all five corners. The figures of the extracted core follow in
their own table below. No figure comes from the model, which is not built yet.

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

### Extracted core

The core is now drawn (see Layout below), and signoff/sagpulse.toml simulates the netlist that Magic
extracts from it (capacitance only). The rows below were run with `signoff sim -j 2
signoff/sagpulse.toml sparams` (five corners), `signoff sim -j 2 signoff/sagpulse.toml noise pulse
startup --corner tt` and `signoff run signoff/core.toml` on the sources of commit ba6848c. The
schematic column repeats the first table.

| Row | Limit | Extracted, tt | Extracted, worst corner | Schematic, tt |
|---|---|---|---|---|
| s21 | at least 10 dB | 15.31 dB | 13.27 dB (ss_hot) | 15.25 dB |
| s11 | at most -6 dB | -8.02 dB | -7.70 dB (ff_hot) | -12.26 dB |
| stability | mu at least 1 | 1.0126 | 1.0084 (ff_hot) | 1.0124 |
| s21_mismatch | at least 10 dB, 10 samples | 15.07 dB | tt only | 14.75 dB |
| fidelity | at least 0.9 | 0.9998 | not run | 0.9988 |
| nf | at most 4.5 dB at the channel edges | 2.11 dB | not run | 1.91 dB |
| startup | at most 16 ns | 3.96 ns | not run | 3.68 ns |

The pulse gain on the extracted core is 15.61 dB at tt, against 15.95 dB on the schematic.

S21 on the extracted core alone (signoff/core.toml) is 15.31 dB at tt, 13.65 dB at ss_cold, 13.27 dB
at ss_hot, 16.75 dB at ff_cold and 16.31 dB at ff_hot, with zero DRC errors and an LVS match.

The input match loses about 4 dB of S11 in the layout, because g1 gains 71 fF of wiring
capacitance, 36 fF of it to vss (most of it under the bottom plate of Cin) and 17 fF to src. The row
is still met with 1.7 dB to spare.

The op bench does not run on the extracted core. It reads Vds and Vdsat from the schematic instances
(xlna.xm1 and the others), which extraction splits into renumbered fingers, so ngspice stops with
"no such vector m1_vds" at ff_hot. The wake bench reads xcore.xlna.g1, which the extracted netlist
calls xlna_g1. ngspice refuses that vector on the extracted core (tried in a copy of the op deck), so
the half-hour wake run was not started. Both rows are listed in signoff/pending. With the schematic, the
op bench gives a least headroom of 0.182 V (M2) and a load drop of 0.267 V at ff_hot. Because the
extraction holds no resistance, the DC operating point of the extracted core cannot differ from the
schematic's beyond junction leakage, so the shared ground paths are estimated by hand (see Layout).

## Layout

The core is drawn by layout/sagpulse_core.tcl in Magic with the kit's device generators (`make
layout`, about 6 s). It measures 269 um by 156.6 um (42,112 um2). Every MOS has its gates on a bar
on its routing side, and its source and drain columns leave on metal2 strips and on a metal3 bar over
the diffusion. The bias and enable devices sit in two rows around one channel of metal4 tracks. The
lower (nMOS) row reaches the tracks on metal3 and the upper (pMOS) row on metal5, so the two rows
never meet on one layer. layout/add_extblock.py adds EXTBlock over the body of each rppd, and
`make plot` draws doc/sagpulse_core_layout.png from the GDS.

![sagpulse_core layout](doc/sagpulse_core_layout.png)

Matching as drawn:

- The M4 row holds M4 and Mref on the same unit finger (2 um by 0.13 um) as `dummy M4(25) Mref(2)
  M4(25) Mref(2) Mref(2) M4(25) Mref(2) M4(25) dummy`.
- MN2 and MN1 share one row as `dummy MN2(32) MN1(2) MN2(32) MN1(2) MN1(2) MN2(32) MN1(2) MN2(32)
  dummy`, and MP3, MP1 and MP2 are groups of 4 and 2 fingers in a symmetric order, with pMOS dummies
  on vdda.
- No slice of M1 is drawn in the M4 row. The source of M1 is src, which leaves the core for Ls, not
  vss, so a slice of M1 beside Mref would not share its source.
- Cin, Chold, Ccg and Cout are larger than the 30 um side that the generator draws, so each is four
  equal quarters under one TopMetal1 plate. LVS merges the quarters into the schematic's single device
  within 1%, and the DRC deck accepts them.
- vb runs between two vss tracks in the channel and along its run from Rb, which cut its coupling to
  cg from 7.0 fF to 1.1 fF.

The vss pin is one TopMetal2 landing of 30 um by 30 um under the M4 row. M4 returns through its
metal5 strips onto a TopMetal1 collector, Mref through its own metal5 and metal4 strips and bar, and
the reference, the drivers and the capacitor bottom plates on TopMetal2 from the channel. The three
meet only on the landing. The estimates below use the kit's high sheet and cut resistances (metal4
and metal5 0.103 ohm/sq, TopMetal1 0.021 ohm/sq, TopMetal2 0.015 ohm/sq, TopVia1 4 ohm, TopVia2 2.2
ohm) and the ff_hot currents of the op bench on the schematic.

| Path | Current at ff_hot | Drawn as | Resistance | Drop |
|---|---|---|---|---|
| Landing, shared by all three returns | 8.7 mA | TopMetal2, at most half a square from any entry to the centre | 0.008 ohm | 0.07 mV |
| M4 return, own | 7.85 mA | metal5 strips, 248 TopVia1, TopMetal1 collector 5 um wide, 28 TopVia2 | 0.18 ohm | 1.4 mV |
| Mref return, own | 0.57 mA | four metal5 strips 1.2 um wide, metal4 and metal5 bar 4 um wide, 28 TopVia1, 6 TopVia2 | 1.05 ohm | 0.6 mV |
| Reference and drivers, own | 0.28 mA | TopMetal2 4 um by 87 um and 6 um by 30 um | 0.4 ohm | 0.11 mV |

The only shared path is the landing, at 0.008 ohm. Mref sits 0.6 mV and M4 1.4 mV above it, which
moves Id1 and Id4 against the reference by less than 1% (gm/Id of about 8.5 /V).

Inside the reference, the wiring from the sources of MN2 to the top of RS (ns) and from the bottom
of RS to the sources of MN1 (vss) adds to RS in the constant-gm loop. RS therefore sits under the
middle of the MN1 and MN2 row, with short metal4 tracks on both sides, and every source and supply
drop of the bias rows lands on two or more cuts. With 9 to 20 ohm for each cut of Via1 to Via4, the
ns side adds 1.4 to 2.5 mV and the vss side 0.8 to 1.6 mV at 0.14 mA, which is 15 to 29 ohm in
series with the 1.1 kohm of RS. That lowers gm of M1 by 1.4 to 2.6% and the bias currents by 3 to 5%,
which the capacitance-only extraction does not show. With 29 ohm added in series with RS in the
extracted ss_hot sparams deck, S21 fell by 0.10 dB (13.27 dB to 13.17 dB). These paths are not
shared between returns, but they are well above 0.2 ohm.

## Use

```
make burst      # sets up the Python environment, builds the netlists and the layout, and runs the burst bench at tt
make test       # tests of the measurement code
make layout     # core layout in Magic, build/layout/sagpulse_core.gds
make plot       # doc/sagpulse_core_layout.png from that GDS
```

`make bench BENCH=wake CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the
whole configuration. CI runs `.ci/run`.

The project needs these tools on the PATH: xschem, ngspice, Yosys, OpenROAD, Magic, KLayout's
Python module (through $PYTHON_EXE) and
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
| layout/ | core layout script, the EXTBlock step and the layout plot |
| flow/ | synthesis script, CDL writer and the SPICE and initial-state generators for the sequencer |
| benches/ | ngspice decks |
| meas/ | measurements run as the benches' post steps |
| tests/ | tests of the measurements, with cases in tests/cases/ written by tests/make_cases.py |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review, design notes and the layout plot |
