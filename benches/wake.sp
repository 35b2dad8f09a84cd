sagpulse wake-up after 1 us off, 4 GHz tone around the en edge
.include spice/sagpulse.spice
.include build/seq/sagpulse_seq_idle.spice

.param tclk = 8.0128n
.param fc = 3993.6e6
.param twake = {177.5*tclk}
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
* The sequencer starts idle after its precharge, set by .ic, so rst_n stays high.
* en changes at falling clock edges (k + 0.5) tclk and passes the same two inverters as the clock.
vrst rst_src 0 {vdd}
xrst1 rst_b rst_src vbench 0 sg13g2_inv_1
xrst2 rst_n rst_b vbench 0 sg13g2_inv_1
* en is high from 2.5 tclk for 50 cycles, so that hold brings Chold to vref, then low for 125 cycles
* (1.0016 us) until twake.
ven en_src 0 pwl(0 0 {2.5*tclk} 0 {2.5*tclk + 100p} {vdd} {52.5*tclk} {vdd} {52.5*tclk + 100p} 0 {twake} 0 {twake + 100p} {vdd})
xen1 en_b en_src vbench 0 sg13g2_inv_1
xen2 en en_b vbench 0 sg13g2_inv_1

* RF WINDOW
* A 10 mV tone from 50 ns before the en edge to 250 ns after it, with 2 ns ramps, and zero elsewhere.
vamp amp 0 pwl(0 0 {twake - 52n} 0 {twake - 50n} {atone} {twake + 248n} {atone} {twake + 250n} 0)
bsrc src 0 v = 'v(amp) * cos(2*pi*fc*time)'
rsrc src rf_in 50
rload rf_out 0 50
cmixer rf_out 0 100f

* Chold starts near vref, and the on phase does the rest.
.ic v(xdut.xrf.xcore.vb)=0.6

xdut rf_in rf_out clk rst_n en ready vdda vddd 0 sagpulse

.tran 100p {twake + 251n} {twake - 60n} 1n
.control
save src rf_out en xdut.xrf.xcore.xlna.g1 xdut.xrf.xcore.vb
run
let source = v(src)
let output = v(rf_out)
let g1 = v(xdut.xrf.xcore.xlna.g1)
let vb = v(xdut.xrf.xcore.vb)
set wr_singlescale
set wr_vecnames
wrdata wake.txt source output en g1 vb
.endc
.end
