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
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ref_on dir=in}
L 4 -100 0 -80 0 {}
T {ref_on} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ref_on_b dir=in}
L 4 -100 20 -80 20 {}
T {ref_on_b} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=hold_on dir=in}
L 4 -100 40 -80 40 {}
T {hold_on} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=hold_on_b dir=in}
L 4 -100 60 -80 60 {}
T {hold_on_b} -75 54 0 0 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vref dir=out}
L 4 80 80 100 80 {}
T {vref} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=vb dir=out}
L 4 80 100 100 100 {}
T {vb} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=vdda dir=inout}
L 4 80 120 100 120 {}
T {vdda} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=vss dir=inout}
L 4 80 140 100 140 {}
T {vss} 75 134 0 1 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=dref dir=out}
L 4 -100 80 -80 80 {}
T {dref} -75 74 0 0 0.2 0.2 {}
T {@symname} -30 -40 0 0 0.2 0.2 {}
T {@name} -30 -60 0 0 0.2 0.2 {}
