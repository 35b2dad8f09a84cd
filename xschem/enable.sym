v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 280 80 280 {}
L 4 -80 -20 -80 280 {}
L 4 80 -20 80 280 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=core_en dir=in}
L 4 -100 0 -80 0 {}
T {core_en} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ref_en dir=in}
L 4 -100 20 -80 20 {}
T {ref_en} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=hold dir=in}
L 4 -100 40 -80 40 {}
T {hold} -75 34 0 0 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=cg dir=out}
L 4 80 60 100 60 {}
T {cg} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=sw_b dir=out}
L 4 80 80 100 80 {}
T {sw_b} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=ref_on dir=out}
L 4 80 100 100 100 {}
T {ref_on} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=ref_on_b dir=out}
L 4 80 120 100 120 {}
T {ref_on_b} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=hold_on dir=out}
L 4 80 140 100 140 {}
T {hold_on} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=hold_on_b dir=out}
L 4 80 160 100 160 {}
T {hold_on_b} 75 154 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=vdda dir=inout}
L 4 80 180 100 180 {}
T {vdda} 75 174 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=vss dir=inout}
L 4 80 200 100 200 {}
T {vss} 75 194 0 1 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=sel1 dir=in}
L 4 -100 60 -80 60 {}
T {sel1} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=sel3 dir=in}
L 4 -100 80 -80 80 {}
T {sel3} -75 74 0 0 0.2 0.2 {}
B 5 97.5 217.5 102.5 222.5 {name=on12 dir=out}
L 4 80 220 100 220 {}
T {on12} 75 214 0 1 0.2 0.2 {}
B 5 97.5 237.5 102.5 242.5 {name=on1 dir=out}
L 4 80 240 100 240 {}
T {on1} 75 234 0 1 0.2 0.2 {}
B 5 97.5 257.5 102.5 262.5 {name=core_en_b dir=out}
L 4 80 260 100 260 {}
T {core_en_b} 75 254 0 1 0.2 0.2 {}
T {@symname} -30 -40 0 0 0.2 0.2 {}
T {@name} -30 -60 0 0 0.2 0.2 {}
