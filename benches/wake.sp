sagpulse wake-up after 1 us off, from reset with Chold empty, 4 GHz tone around the en edge
.include spice/sagpulse_cosim.spice

.param channel = 2

.param tclk = 8.0128n
.param tlaunch = 1n
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}
.param twake = {410*tclk + tlaunch}
.param atone = 10m

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* CLOCK, 124.8 MHZ THROUGH TWO KIT INVERTERS
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {tclk/2 - 100p} {tclk})
xclk1 clk_b clk_src vbench 0 sg13g2_inv_1
xclk2 clk clk_b vbench 0 sg13g2_inv_4

* RESET AND ENABLE
* A synchronous host launches both tlaunch after a rising clock edge, through the same two
* inverters as the clock, so wake_ns holds the whole cycle before en is sampled.
* rst_n is released after edge 2 and the 256-cycle precharge runs with en low. en rises after
* edge 260, stays high for 25 cycles (200 ns), and rises again 125 cycles (1.0016 us) after it
* falls, at twake.
vrst rst_src 0 pwl(0 0 {2*tclk + tlaunch} 0 {2*tclk + tlaunch + 100p} {vdd})
xrst1 rst_b rst_src vbench 0 sg13g2_inv_1
xrst2 rst_n rst_b vbench 0 sg13g2_inv_1
ven en_src 0 pwl(0 0 {260*tclk + tlaunch} 0 {260*tclk + tlaunch + 100p} {vdd} {285*tclk + tlaunch} {vdd}
+ {285*tclk + tlaunch + 100p} 0 {twake} 0 {twake + 100p} {vdd})
xen1 en_b en_src vbench 0 sg13g2_inv_1
xen2 en en_b vbench 0 sg13g2_inv_1

* CHANNEL CODE, 01 CHANNEL 1, 10 CHANNEL 2, 11 CHANNEL 3
vch_1 ch_1_b 0 {channel == 1 ? vdd : 0}
xch_1 ch_1 ch_1_b vbench 0 sg13g2_inv_1
vch_0 ch_0_b 0 {channel == 2 ? vdd : 0}
xch_0 ch_0 ch_0_b vbench 0 sg13g2_inv_1

* RF WINDOW
* A 10 mV tone from 50 ns before the en edge to 250 ns after it, with 2 ns ramps, and zero elsewhere.
vamp amp 0 pwl(0 0 {twake - 52n} 0 {twake - 50n} {atone} {twake + 248n} {atone} {twake + 250n} 0)
bsrc src 0 v = 'v(amp) * cos(2*pi*fc*time)'
rsrc src rf_in 50
rload rf_out 0 50
cmixer rf_out 0 100f

* Chold starts empty.
.ic v(xdut.xrf.xcore.vb)=0

xdut rf_in rf_out clk rst_n en ch_1 ch_0 ready vdda vddd 0 sagpulse_cosim

.tran 100p {twake + 251n} {250*tclk} 1n
.control
save src rf_out en i(vdda) xdut.xrf.xcore.g1 xdut.xrf.xcore.vb xdut.core_en xdut.ref_en xdut.hold xdut.xrf.xcore.cg
run
let source = v(src)
let output = v(rf_out)
let idda = i(vdda)
let g1 = v(xdut.xrf.xcore.g1)
let vb = v(xdut.xrf.xcore.vb)
let core_en = v(xdut.core_en)
let ref_en = v(xdut.ref_en)
let hold = v(xdut.hold)
let cg = v(xdut.xrf.xcore.cg)
set wr_singlescale
set wr_vecnames
wrdata wake.txt source output en idda g1 vb core_en ref_en hold cg
.endc
.end
