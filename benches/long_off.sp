sagpulse wake-up and first pulse after 10 us off, from reset with Chold empty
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
* It runs through both off times, as a host's clock would.
vclk clk_drive 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk_drive clk {rdrive}

* RESET AND ENABLE
* rst_n is released after edge 2 and the 256-cycle precharge runs with en low. en rises after edge
* 260 for 25 cycles, then after 1250 cycles (10.016 us) off for the wake with a tone, and after
* another 1250 cycles off for the burst with the first and the settled pulse.
.param twake = {1535*tclk + tlaunch}
.param tburst = {2810*tclk + tlaunch}
vrst rst_drive 0 pwl(0 0 {2*tclk + tlaunch} 0 {2*tclk + tlaunch + tedge} {vdd})
rrst rst_drive rst_n {rdrive}
ven en_drive 0 pwl(0 0 {260*tclk + tlaunch} 0 {260*tclk + tlaunch + tedge} {vdd} {285*tclk + tlaunch} {vdd}
+ {285*tclk + tlaunch + tedge} 0 {twake} 0 {twake + tedge} {vdd} {twake + 25*tclk} {vdd} {twake + 25*tclk + tedge} 0
+ {tburst} 0 {tburst + tedge} {vdd} {tburst + 50*tclk} {vdd} {tburst + 50*tclk + tedge} 0)
ren en_drive en {rdrive}

* CHANNEL CODE, 01 CHANNEL 1, 10 CHANNEL 2, 11 CHANNEL 3
vch_1 ch_1_drive 0 {channel == 1 ? 0 : vdd}
rch_1 ch_1_drive ch_1 {rdrive}
vch_0 ch_0_drive 0 {channel == 2 ? 0 : vdd}
rch_0 ch_0_drive ch_0 {rdrive}

* TONE
* 10 mV at fc with 2 ns ramps, from 4 ns ahead of the wake's en edge to 90 ns after it, as in the
* wake bench.
vamp amp 0 pwl(0 0 {twake - 4n} 0 {twake - 2n} {atone} {twake + 88n} {atone} {twake + 90n} 0)

* REFERENCE PULSES
* The first 60 ns after the burst's en edge, as in the burst bench, and the settled one 300 ns
* later, once vb has settled on vref.
* RRC pulse (roll-off 0.6, peak 1, cut at 6 Tp) on a cosine carrier, zero outside its 24 ns.
* Its argument is offset by 1e-7 so that it never lands on a removable singularity.
.func rrc(x) {abs(x) < 6 ? (cos(1.6*pi*x) + sin(0.4*pi*x)/(2.4*x)) / (1 - 5.76*x*x) / (1 + pi/6) : 0}
.func burst(c) {apulse * rrc((time - c)/tp + 1e-7) * cos(2*pi*fc*(time - c))}
.param cfirst = {tburst + 60n}
.param csettled = {tburst + 360n}
bsrc src 0 v = 'v(amp)*cos(2*pi*fc*time) + burst(cfirst) + burst(csettled)'
rsrc src rf_in 50
rload rf_out 0 50
cmixer rf_out 0 100f

* Chold starts empty.
.ic v(xdut.xrf.xcore.vb)=0

* keep and lag tied low: ordinary sleeps, core_en on the falling edge
xdut rf_in rf_out clk rst_n en 0 0 ch_1 ch_0 ready vdda vddd 0 sagpulse_cosim

.tran 100p {csettled + 40n} 0 1n
.control
let lg_ohms = @r.xdut.xrf.xlg.r1[resistance]
let lg_henry = @l.xdut.xrf.xlg.l1[inductance]
print channel fc lg_ohms lg_henry > channel.txt

save src rf_out clk en rst_n i(vdda) xdut.xrf.xcore.vb xdut.xrf.xcore.vref xdut.core_en xdut.ref_en xdut.hold xdut.xrf.xcore.cg
run
let source = v(src)
let output = v(rf_out)
let idda = i(vdda)
let vb = v(xdut.xrf.xcore.vb)
let vref = v(xdut.xrf.xcore.vref)
let core_en = v(xdut.core_en)
let ref_en = v(xdut.ref_en)
let hold = v(xdut.hold)
let cg = v(xdut.xrf.xcore.cg)
set wr_singlescale
set wr_vecnames
wrdata long_off.txt source output clk en rst_n idda vb vref core_en ref_en hold cg
.endc
.end
