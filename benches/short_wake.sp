sagpulse 6.81 Mb/s windows opened by short wakes from the kept state, then keep falls and an ordinary wake follows 1 us later
.include spice/sagpulse_cosim.spice

.param channel = 2

.param tclk = 8.0128n
.param tlaunch = 1n
.param tp = {1/499.2e6}
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}
.csparam channel = {channel}
.csparam fc = {fc}
.param atone = 10m
.param apulse = 10m

* HOST DRIVE
* Each pin is driven by a source with 30 ps ramps through about the output resistance of a kit
* inv_4 (its Liberty delay grows by 0.73 ns per pF). The co-simulated sequencer reads its pins
* through an adc_bridge, which draws no current, so the pins carry no capacitance of their own.
.param tedge = 30p
.param rdrive = 1k

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* CLOCK, 124.8 MHZ
vclk clk_drive 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk_drive clk {rdrive}

* SCHEDULE
* rst_n is released after edge 2 and the 256-cycle precharge runs with en low. en and keep rise
* after edge 260 for a first ordinary wake of 8 cycles, whose cut leaves the reference on.
* Ten symbols of 16 cycles follow from edge 272 (s), two windows each at the hopping positions h
* and h + 16 of the symbol's 32 half-cycle burst positions, with h = 3, 7, 0, 7, 2 twice over. Off
* times between windows are then 32.05 to 88.14 ns. The first five symbols carry a tone and the
* last five a reference pulse in each window.
* A window n cycles and lag half cycles after s has en high for 2 cycles up to edge n. core_en then
* rises half a cycle ahead of the window, on the falling edge (lag low, window on a rising edge) or
* on the rising edge (lag high, window on a falling edge), about 3.4 ns ahead after its delay.
* lag moves with en, always in the kept state.
* keep falls after edge s + 156, two edges after the last cut, and en rises 125 cycles (1.0016 us)
* later for an ordinary wake of 52 cycles with lag low, long enough for vb to settle on vref.
.param s = {272*tclk}
vrst rst_drive 0 pwl(0 0 {2*tclk + tlaunch} 0 {2*tclk + tlaunch + tedge} {vdd})
rrst rst_drive rst_n {rdrive}
ven en_drive 0 pwl(0 0
+ {260*tclk + tlaunch} 0 {260*tclk + tlaunch + tedge} {vdd} {268*tclk + tlaunch} {vdd} {268*tclk + tlaunch + tedge} 0
+ {s + -1*tclk + tlaunch} 0 {s + -1*tclk + tlaunch + tedge} {vdd} {s + 1*tclk + tlaunch} {vdd} {s + 1*tclk + tlaunch + tedge} 0
+ {s + 7*tclk + tlaunch} 0 {s + 7*tclk + tlaunch + tedge} {vdd} {s + 9*tclk + tlaunch} {vdd} {s + 9*tclk + tlaunch + tedge} 0
+ {s + 17*tclk + tlaunch} 0 {s + 17*tclk + tlaunch + tedge} {vdd} {s + 19*tclk + tlaunch} {vdd} {s + 19*tclk + tlaunch + tedge} 0
+ {s + 25*tclk + tlaunch} 0 {s + 25*tclk + tlaunch + tedge} {vdd} {s + 27*tclk + tlaunch} {vdd} {s + 27*tclk + tlaunch + tedge} 0
+ {s + 30*tclk + tlaunch} 0 {s + 30*tclk + tlaunch + tedge} {vdd} {s + 32*tclk + tlaunch} {vdd} {s + 32*tclk + tlaunch + tedge} 0
+ {s + 38*tclk + tlaunch} 0 {s + 38*tclk + tlaunch + tedge} {vdd} {s + 40*tclk + tlaunch} {vdd} {s + 40*tclk + tlaunch + tedge} 0
+ {s + 49*tclk + tlaunch} 0 {s + 49*tclk + tlaunch + tedge} {vdd} {s + 51*tclk + tlaunch} {vdd} {s + 51*tclk + tlaunch + tedge} 0
+ {s + 57*tclk + tlaunch} 0 {s + 57*tclk + tlaunch + tedge} {vdd} {s + 59*tclk + tlaunch} {vdd} {s + 59*tclk + tlaunch + tedge} 0
+ {s + 63*tclk + tlaunch} 0 {s + 63*tclk + tlaunch + tedge} {vdd} {s + 65*tclk + tlaunch} {vdd} {s + 65*tclk + tlaunch + tedge} 0
+ {s + 71*tclk + tlaunch} 0 {s + 71*tclk + tlaunch + tedge} {vdd} {s + 73*tclk + tlaunch} {vdd} {s + 73*tclk + tlaunch + tedge} 0
+ {s + 79*tclk + tlaunch} 0 {s + 79*tclk + tlaunch + tedge} {vdd} {s + 81*tclk + tlaunch} {vdd} {s + 81*tclk + tlaunch + tedge} 0
+ {s + 87*tclk + tlaunch} 0 {s + 87*tclk + tlaunch + tedge} {vdd} {s + 89*tclk + tlaunch} {vdd} {s + 89*tclk + tlaunch + tedge} 0
+ {s + 97*tclk + tlaunch} 0 {s + 97*tclk + tlaunch + tedge} {vdd} {s + 99*tclk + tlaunch} {vdd} {s + 99*tclk + tlaunch + tedge} 0
+ {s + 105*tclk + tlaunch} 0 {s + 105*tclk + tlaunch + tedge} {vdd} {s + 107*tclk + tlaunch} {vdd} {s + 107*tclk + tlaunch + tedge} 0
+ {s + 110*tclk + tlaunch} 0 {s + 110*tclk + tlaunch + tedge} {vdd} {s + 112*tclk + tlaunch} {vdd} {s + 112*tclk + tlaunch + tedge} 0
+ {s + 118*tclk + tlaunch} 0 {s + 118*tclk + tlaunch + tedge} {vdd} {s + 120*tclk + tlaunch} {vdd} {s + 120*tclk + tlaunch + tedge} 0
+ {s + 129*tclk + tlaunch} 0 {s + 129*tclk + tlaunch + tedge} {vdd} {s + 131*tclk + tlaunch} {vdd} {s + 131*tclk + tlaunch + tedge} 0
+ {s + 137*tclk + tlaunch} 0 {s + 137*tclk + tlaunch + tedge} {vdd} {s + 139*tclk + tlaunch} {vdd} {s + 139*tclk + tlaunch + tedge} 0
+ {s + 143*tclk + tlaunch} 0 {s + 143*tclk + tlaunch + tedge} {vdd} {s + 145*tclk + tlaunch} {vdd} {s + 145*tclk + tlaunch + tedge} 0
+ {s + 151*tclk + tlaunch} 0 {s + 151*tclk + tlaunch + tedge} {vdd} {s + 153*tclk + tlaunch} {vdd} {s + 153*tclk + tlaunch + tedge} 0
+ {s + 281*tclk + tlaunch} 0 {s + 281*tclk + tlaunch + tedge} {vdd} {s + 333*tclk + tlaunch} {vdd} {s + 333*tclk + tlaunch + tedge} 0)
ren en_drive en {rdrive}
vkeep keep_drive 0 pwl(0 0 {260*tclk + tlaunch} 0 {260*tclk + tlaunch + tedge} {vdd} {s + 156*tclk + tlaunch} {vdd}
+ {s + 156*tclk + tlaunch + tedge} 0)
rkeep keep_drive keep {rdrive}
vlag lag_drive 0 pwl(0 0
+ {s + -1*tclk + tlaunch} 0 {s + -1*tclk + tlaunch + tedge} {vdd}
+ {s + 30*tclk + tlaunch} {vdd} {s + 30*tclk + tlaunch + tedge} 0
+ {s + 49*tclk + tlaunch} 0 {s + 49*tclk + tlaunch + tedge} {vdd}
+ {s + 63*tclk + tlaunch} {vdd} {s + 63*tclk + tlaunch + tedge} 0
+ {s + 79*tclk + tlaunch} 0 {s + 79*tclk + tlaunch + tedge} {vdd}
+ {s + 110*tclk + tlaunch} {vdd} {s + 110*tclk + tlaunch + tedge} 0
+ {s + 129*tclk + tlaunch} 0 {s + 129*tclk + tlaunch + tedge} {vdd}
+ {s + 143*tclk + tlaunch} {vdd} {s + 143*tclk + tlaunch + tedge} 0)
rlag lag_drive lag {rdrive}

* CHANNEL CODE, 01 CHANNEL 1, 10 CHANNEL 2, 11 CHANNEL 3
vch_1 ch_1_drive 0 {channel == 1 ? 0 : vdd}
rch_1 ch_1_drive ch_1 {rdrive}
vch_0 ch_0_drive 0 {channel == 2 ? 0 : vdd}
rch_0 ch_0_drive ch_0 {rdrive}

* TONES
* 10 mV at fc with 2 ns ramps, in each window of the first five symbols from 1 ns ahead of the
* nominal core_en edge to 1 ns past the window, and for the settled level 40 ns long from 44 ns
* after the settled pulse.
vamp amp 0 pwl(0 0
+ {s + 1*tclk - 3n} 0 {s + 1*tclk - 1n} {atone} {s + 2*tclk + 1n} {atone} {s + 2*tclk + 3n} 0
+ {s + 9*tclk - 3n} 0 {s + 9*tclk - 1n} {atone} {s + 10*tclk + 1n} {atone} {s + 10*tclk + 3n} 0
+ {s + 19*tclk - 3n} 0 {s + 19*tclk - 1n} {atone} {s + 20*tclk + 1n} {atone} {s + 20*tclk + 3n} 0
+ {s + 27*tclk - 3n} 0 {s + 27*tclk - 1n} {atone} {s + 28*tclk + 1n} {atone} {s + 28*tclk + 3n} 0
+ {s + 31.5*tclk - 3n} 0 {s + 31.5*tclk - 1n} {atone} {s + 32.5*tclk + 1n} {atone} {s + 32.5*tclk + 3n} 0
+ {s + 39.5*tclk - 3n} 0 {s + 39.5*tclk - 1n} {atone} {s + 40.5*tclk + 1n} {atone} {s + 40.5*tclk + 3n} 0
+ {s + 51*tclk - 3n} 0 {s + 51*tclk - 1n} {atone} {s + 52*tclk + 1n} {atone} {s + 52*tclk + 3n} 0
+ {s + 59*tclk - 3n} 0 {s + 59*tclk - 1n} {atone} {s + 60*tclk + 1n} {atone} {s + 60*tclk + 3n} 0
+ {s + 64.5*tclk - 3n} 0 {s + 64.5*tclk - 1n} {atone} {s + 65.5*tclk + 1n} {atone} {s + 65.5*tclk + 3n} 0
+ {s + 72.5*tclk - 3n} 0 {s + 72.5*tclk - 1n} {atone} {s + 73.5*tclk + 1n} {atone} {s + 73.5*tclk + 3n} 0
+ {csettled + 42n} 0 {csettled + 44n} {atone} {csettled + 84n} {atone} {csettled + 86n} 0)

* REFERENCE PULSES
* One in each window of the last five symbols at the centre of the window's first chip, one at the
* same phase in the ordinary wake, and a settled one 38 cycles later.
* RRC pulse (roll-off 0.6, peak 1, cut at 6 Tp) on a cosine carrier, zero outside its 24 ns.
* Its argument is offset by 1e-7 so that it never lands on a removable singularity.
.func rrc(x) {abs(x) < 6 ? (cos(1.6*pi*x) + sin(0.4*pi*x)/(2.4*x)) / (1 - 5.76*x*x) / (1 + pi/6) : 0}
.func burst(c) {apulse * rrc((time - c)/tp + 1e-7) * cos(2*pi*fc*(time - c))}
.param c1 = {s + 81.5*tclk + tp/2}
.param c2 = {s + 89.5*tclk + tp/2}
.param c3 = {s + 99.5*tclk + tp/2}
.param c4 = {s + 107.5*tclk + tp/2}
.param c5 = {s + 112*tclk + tp/2}
.param c6 = {s + 120*tclk + tp/2}
.param c7 = {s + 131.5*tclk + tp/2}
.param c8 = {s + 139.5*tclk + tp/2}
.param c9 = {s + 145*tclk + tp/2}
.param c10 = {s + 153*tclk + tp/2}
.param cfirst = {s + 283*tclk + tp/2}
.param csettled = {cfirst + 38*tclk}
bsrc src 0 v = 'v(amp)*cos(2*pi*fc*time) + burst(csettled) + burst(c1) + burst(c2) + burst(c3) + burst(c4) + burst(c5)
+ + burst(c6) + burst(c7) + burst(c8) + burst(c9) + burst(c10) + burst(cfirst)'
rsrc src rf_in 50
rload rf_out 0 50
cmixer rf_out 0 100f

* Chold starts empty.
.ic v(xdut.xrf.xcore.vb)=0

xdut rf_in rf_out clk rst_n en keep lag ch_1 ch_0 ready vdda vddd 0 sagpulse_cosim

.tran 100p {csettled + 90n} 0 1n
.control
let lg_ohms = @r.xdut.xrf.xlg.r1[resistance]
let lg_henry = @l.xdut.xrf.xlg.l1[inductance]
print channel fc lg_ohms lg_henry > channel.txt

save src rf_out clk en keep rst_n i(vdda) xdut.xrf.xcore.vb xdut.xrf.xcore.vref xdut.xrf.xcore.g1 xdut.core_en xdut.ref_en xdut.hold xdut.xrf.xcore.cg
run
let source = v(src)
let output = v(rf_out)
let idda = i(vdda)
let vb = v(xdut.xrf.xcore.vb)
let vref = v(xdut.xrf.xcore.vref)
let g1 = v(xdut.xrf.xcore.g1)
let core_en = v(xdut.core_en)
let ref_en = v(xdut.ref_en)
let hold = v(xdut.hold)
let cg = v(xdut.xrf.xcore.cg)
set wr_singlescale
set wr_vecnames
wrdata short_wake.txt source output clk en keep rst_n idda vb vref g1 core_en ref_en hold cg
.endc
.end
