.subckt inductor_q10 a b params: l=1n
L1 a mid {l}
* Q = 10 at 3993.6 MHz
R1 mid b {2*3.14159265358979*3993.6e6*l/10}
.ends inductor_q10
