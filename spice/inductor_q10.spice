.subckt inductor_q10 a b params: l=1n
L1 a mid {l}
* Q = 10 at fc, the centre of the channel in use, which every deck sets
R1 mid b {2*3.14159265358979*fc*l/10}
.ends inductor_q10
