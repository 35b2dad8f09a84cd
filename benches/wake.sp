sagpulse wake-up after 1 us off into the channel, from reset with Chold empty, tone at the channel's centre around the en edge
.include spice/sagpulse_cosim.spice

.param channel = 2

.param tclk = 8.0128n
.param tlaunch = 1n
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}
.csparam channel = {channel}
.csparam fc = {fc}
.param first_channel = {channel == 1 ? 3 : (channel == 3 ? 1 : 2)}
.csparam first_channel = {first_channel}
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
* ch selects first_channel from reset and the channel itself from twake, launched and buffered as en.
* Channels 1 and 3 thus start on each other, and every switch of the bank moves on the wake edge.
.param ch_1_first = {first_channel == 1 ? 0 : vdd}
.param ch_0_first = {first_channel == 2 ? 0 : vdd}
.param ch_1_wake = {channel == 1 ? 0 : vdd}
.param ch_0_wake = {channel == 2 ? 0 : vdd}
vch_1 ch_1_src 0 pwl(0 {ch_1_first} {twake} {ch_1_first} {twake + 100p} {ch_1_wake})
xch_1a ch_1_b ch_1_src vbench 0 sg13g2_inv_1
xch_1b ch_1 ch_1_b vbench 0 sg13g2_inv_1
vch_0 ch_0_src 0 pwl(0 {ch_0_first} {twake} {ch_0_first} {twake + 100p} {ch_0_wake})
xch_0a ch_0_b ch_0_src vbench 0 sg13g2_inv_1
xch_0b ch_0 ch_0_b vbench 0 sg13g2_inv_1

* RF WINDOW
* A 10 mV tone at fc from 10 ns before the en edge to 250 ns after it, with 2 ns ramps, and zero elsewhere.
* The tone costs most of the run's time steps, so it starts only just ahead of the edge.
vamp amp 0 pwl(0 0 {twake - 12n} 0 {twake - 10n} {atone} {twake + 248n} {atone} {twake + 250n} 0)
bsrc src 0 v = 'v(amp) * cos(2*pi*fc*time)'
rsrc src rf_in 50
rload rf_out 0 50
cmixer rf_out 0 100f

* Chold starts empty.
.ic v(xdut.xrf.xcore.vb)=0

xdut rf_in rf_out clk rst_n en ch_1 ch_0 ready vdda vddd 0 sagpulse_cosim

.tran 100p {twake + 251n} {250*tclk} 1n
.control
let lg_ohms = @r.xdut.xrf.xlg.r1[resistance]
let lg_henry = @l.xdut.xrf.xlg.l1[inductance]
print channel fc lg_ohms lg_henry first_channel > channel.txt

save src rf_in rf_out en ch_1 ch_0 i(vdda) xdut.xrf.xcore.g1 xdut.xrf.xcore.vb xdut.core_en xdut.ref_en xdut.hold xdut.xrf.xcore.cg
run
let source = v(src)
let input = v(rf_in)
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
wrdata wake.txt source input output en ch_1 ch_0 idda g1 vb core_en ref_en hold cg
.endc
.end
