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
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 80 -20 80 180 {}
B 5 97.5 17.5 102.5 22.5 {name=src dir=inout}
L 4 80 20 100 20 {}
T {src} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=d2 dir=inout}
L 4 80 40 100 40 {}
T {d2} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=ld dir=inout}
L 4 80 60 100 60 {}
T {ld} 75 54 0 1 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=cg dir=in}
L 4 -100 80 -80 80 {}
T {cg} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vb dir=in}
L 4 -100 100 -80 100 {}
T {vb} -75 94 0 0 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=vss dir=inout}
L 4 80 120 100 120 {}
T {vss} 75 114 0 1 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=g1 dir=out}
L 4 -100 120 -80 120 {}
T {g1} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=d1 dir=out}
L 4 -100 140 -80 140 {}
T {d1} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=core_en_b dir=in}
L 4 -100 160 -80 160 {}
T {core_en_b} -75 154 0 0 0.2 0.2 {}
T {@symname} -30 -40 0 0 0.2 0.2 {}
T {@name} -30 -60 0 0 0.2 0.2 {}
