sagpulse wake after 20 short bursts, each followed by 1 us off, from reset with Chold empty
.include spice/sagpulse_cosim.spice

.param channel = 2

.param tclk = 8.0128n
.param tlaunch = 1n
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}
.csparam channel = {channel}
.csparam fc = {fc}
.param t1 = {262*tclk + tlaunch}
.param period = {133*tclk}
.param twake = {t1 + 20*period}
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
* inverters as the clock.
* rst_n is released after edge 2 and the 256-cycle precharge runs with en low. From edge 262 en
* is high for one and two cycles in turn, every 133 cycles, so each short burst is followed by
* at least 131 cycles (1.05 us) with en low. The twenty-first rise, at twake, is the wake.
vrst rst_src 0 pwl(0 0 {2*tclk + tlaunch} 0 {2*tclk + tlaunch + 100p} {vdd})
xrst1 rst_b rst_src vbench 0 sg13g2_inv_1
xrst2 rst_n rst_b vbench 0 sg13g2_inv_1
ven en_src 0 pwl(0 0
+ {t1} 0 {t1 + 100p} {vdd} {t1 + tclk} {vdd} {t1 + tclk + 100p} 0
+ {t1 + 1*period} 0 {t1 + 1*period + 100p} {vdd} {t1 + 1*period + 2*tclk} {vdd} {t1 + 1*period + 2*tclk + 100p} 0
+ {t1 + 2*period} 0 {t1 + 2*period + 100p} {vdd} {t1 + 2*period + tclk} {vdd} {t1 + 2*period + tclk + 100p} 0
+ {t1 + 3*period} 0 {t1 + 3*period + 100p} {vdd} {t1 + 3*period + 2*tclk} {vdd} {t1 + 3*period + 2*tclk + 100p} 0
+ {t1 + 4*period} 0 {t1 + 4*period + 100p} {vdd} {t1 + 4*period + tclk} {vdd} {t1 + 4*period + tclk + 100p} 0
+ {t1 + 5*period} 0 {t1 + 5*period + 100p} {vdd} {t1 + 5*period + 2*tclk} {vdd} {t1 + 5*period + 2*tclk + 100p} 0
+ {t1 + 6*period} 0 {t1 + 6*period + 100p} {vdd} {t1 + 6*period + tclk} {vdd} {t1 + 6*period + tclk + 100p} 0
+ {t1 + 7*period} 0 {t1 + 7*period + 100p} {vdd} {t1 + 7*period + 2*tclk} {vdd} {t1 + 7*period + 2*tclk + 100p} 0
+ {t1 + 8*period} 0 {t1 + 8*period + 100p} {vdd} {t1 + 8*period + tclk} {vdd} {t1 + 8*period + tclk + 100p} 0
+ {t1 + 9*period} 0 {t1 + 9*period + 100p} {vdd} {t1 + 9*period + 2*tclk} {vdd} {t1 + 9*period + 2*tclk + 100p} 0
+ {t1 + 10*period} 0 {t1 + 10*period + 100p} {vdd} {t1 + 10*period + tclk} {vdd} {t1 + 10*period + tclk + 100p} 0
+ {t1 + 11*period} 0 {t1 + 11*period + 100p} {vdd} {t1 + 11*period + 2*tclk} {vdd} {t1 + 11*period + 2*tclk + 100p} 0
+ {t1 + 12*period} 0 {t1 + 12*period + 100p} {vdd} {t1 + 12*period + tclk} {vdd} {t1 + 12*period + tclk + 100p} 0
+ {t1 + 13*period} 0 {t1 + 13*period + 100p} {vdd} {t1 + 13*period + 2*tclk} {vdd} {t1 + 13*period + 2*tclk + 100p} 0
+ {t1 + 14*period} 0 {t1 + 14*period + 100p} {vdd} {t1 + 14*period + tclk} {vdd} {t1 + 14*period + tclk + 100p} 0
+ {t1 + 15*period} 0 {t1 + 15*period + 100p} {vdd} {t1 + 15*period + 2*tclk} {vdd} {t1 + 15*period + 2*tclk + 100p} 0
+ {t1 + 16*period} 0 {t1 + 16*period + 100p} {vdd} {t1 + 16*period + tclk} {vdd} {t1 + 16*period + tclk + 100p} 0
+ {t1 + 17*period} 0 {t1 + 17*period + 100p} {vdd} {t1 + 17*period + 2*tclk} {vdd} {t1 + 17*period + 2*tclk + 100p} 0
+ {t1 + 18*period} 0 {t1 + 18*period + 100p} {vdd} {t1 + 18*period + tclk} {vdd} {t1 + 18*period + tclk + 100p} 0
+ {t1 + 19*period} 0 {t1 + 19*period + 100p} {vdd} {t1 + 19*period + 2*tclk} {vdd} {t1 + 19*period + 2*tclk + 100p} 0
+ {twake} 0 {twake + 100p} {vdd})
xen1 en_b en_src vbench 0 sg13g2_inv_1
xen2 en en_b vbench 0 sg13g2_inv_1

* CHANNEL CODE, 01 CHANNEL 1, 10 CHANNEL 2, 11 CHANNEL 3
vch_1 ch_1_b 0 {channel == 1 ? vdd : 0}
xch_1 ch_1 ch_1_b vbench 0 sg13g2_inv_1
vch_0 ch_0_b 0 {channel == 2 ? vdd : 0}
xch_0 ch_0 ch_0_b vbench 0 sg13g2_inv_1

* RF WINDOW
* A 10 mV tone from 50 ns before the last en edge to 250 ns after it, with 2 ns ramps, and zero elsewhere.
vamp amp 0 pwl(0 0 {twake - 52n} 0 {twake - 50n} {atone} {twake + 248n} {atone} {twake + 250n} 0)
bsrc src 0 v = 'v(amp) * cos(2*pi*fc*time)'
rsrc src rf_in 50
rload rf_out 0 50
cmixer rf_out 0 100f

* Chold starts empty.
.ic v(xdut.xrf.xcore.vb)=0

xdut rf_in rf_out clk rst_n en ch_1 ch_0 ready vdda vddd 0 sagpulse_cosim

.tran 100p {twake + 251n} 0 1n
.control
let lg_ohms = @r.xdut.xrf.xlg.r1[resistance]
let lg_henry = @l.xdut.xrf.xlg.l1[inductance]
print channel fc lg_ohms lg_henry > channel.txt

save src rf_out clk en rst_n i(vdda) xdut.xrf.xcore.vb xdut.core_en xdut.ref_en xdut.hold xdut.xrf.xcore.cg
run
let source = v(src)
let output = v(rf_out)
let idda = i(vdda)
let vb = v(xdut.xrf.xcore.vb)
let core_en = v(xdut.core_en)
let ref_en = v(xdut.ref_en)
let hold = v(xdut.hold)
let cg = v(xdut.xrf.xcore.cg)
set wr_singlescale
set wr_vecnames
wrdata short_bursts.txt source output clk en rst_n idda vb core_en ref_en hold cg
.endc
.end
