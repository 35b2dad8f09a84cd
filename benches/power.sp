sagpulse active power, whole circuit on with the clock running
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/sagpulse.spice

.param tclk = 8.0128n

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* CLOCK, 124.8 MHZ THROUGH TWO KIT INVERTERS
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {tclk/2 - 100p} {tclk})
xclk1 clk_b clk_src vbench 0 sg13g2_inv_1
xclk2 clk clk_b vbench 0 sg13g2_inv_4

* RESET AND ENABLE
* Both change at falling clock edges (k + 0.5) tclk and pass the same two inverters as the clock.
* rst_n is released at 2.5 tclk and en rises at 260.5 tclk, after the 256-cycle precharge.
vrst rst_src 0 pwl(0 0 {2.5*tclk} 0 {2.5*tclk + 100p} {vdd})
xrst1 rst_b rst_src vbench 0 sg13g2_inv_1
xrst2 rst_n rst_b vbench 0 sg13g2_inv_1
ven en_src 0 pwl(0 0 {260.5*tclk} 0 {260.5*tclk + 100p} {vdd})
xen1 en_b en_src vbench 0 sg13g2_inv_1
xen2 en en_b vbench 0 sg13g2_inv_1

* PORTS
rsrc rf_in 0 50
rload rf_out 0 50
cmixer rf_out 0 100f

xdut rf_in rf_out clk rst_n en ready vdda vddd 0 sagpulse

.tran 100p {260.5*tclk + 300n} {260.5*tclk + 100n}

.control
save vdda vddd en ready i(vdda) i(vddd)
run
let idda = i(vdda)
let iddd = i(vddd)
set wr_singlescale
set wr_vecnames
wrdata power.txt vdda idda vddd iddd en ready
.endc
.end
