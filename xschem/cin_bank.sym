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
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=lna_in dir=in}
L 4 -100 0 -80 0 {}
T {lna_in} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=on12 dir=in}
L 4 -100 40 -80 40 {}
T {on12} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=on1 dir=in}
L 4 -100 60 -80 60 {}
T {on1} -75 54 0 0 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vss dir=inout}
L 4 80 80 100 80 {}
T {vss} 75 74 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=g1 dir=out}
L 4 80 0 100 0 {}
T {g1} 75 -6 0 1 0.2 0.2 {}
T {@symname} -30 -40 0 0 0.2 0.2 {}
T {@name} -30 -60 0 0 0.2 0.2 {}
