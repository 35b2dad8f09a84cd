sagpulse active power, whole circuit on with the clock running
.include spice/sagpulse.spice
.include build/seq/sagpulse_seq_on.spice

.param channel = 2
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}
.csparam channel = {channel}
.csparam fc = {fc}

.param tclk = 8.0128n

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* CLOCK, 124.8 MHZ INTO THE CLOCK GATE
* The clock gate's CLK pin is the only load on clk. The source and its resistance stand in for a
* kit inv_4, whose edge into that pin is 27 ps (10 to 90%) and whose Liberty delay grows by
* 0.73 ns per pF.
.param tedge = 30p
.param rdrive = 1k
vclk clk_drive 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk_drive clk {rdrive}

* RESET AND ENABLE
* The sequencer starts in its on state, set by .ic after precharge, so rst_n and en stay high.
vrst rst_src 0 {vdd}
xrst1 rst_b rst_src vbench 0 sg13g2_inv_1
xrst2 rst_n rst_b vbench 0 sg13g2_inv_1
ven en_src 0 {vdd}
xen1 en_b en_src vbench 0 sg13g2_inv_1
xen2 en en_b vbench 0 sg13g2_inv_1

* CHANNEL CODE, 01 CHANNEL 1, 10 CHANNEL 2, 11 CHANNEL 3
vch_1 ch_1_b 0 {channel == 1 ? vdd : 0}
xch_1 ch_1 ch_1_b vbench 0 sg13g2_inv_1
vch_0 ch_0_b 0 {channel == 2 ? vdd : 0}
xch_0 ch_0 ch_0_b vbench 0 sg13g2_inv_1

* PORTS
rsrc rf_in 0 50
rload rf_out 0 50
cmixer rf_out 0 100f

.nodeset v(xdut.xrf.xcore.vref)=0.5 v(xdut.xrf.xcore.vb)=0.5

* keep and lag tied low: ordinary sleeps, core_en on the falling edge
xdut rf_in rf_out clk rst_n en 0 0 ch_1 ch_0 ready vdda vddd 0 sagpulse

.tran 100p 200n 50n 1n

.control
let lg_ohms = @r.xdut.xrf.xlg.r1[resistance]
let lg_henry = @l.xdut.xrf.xlg.l1[inductance]
print channel fc lg_ohms lg_henry > channel.txt

save vdda vddd en ready i(vdda) i(vddd)
run
let idda = i(vdda)
let iddd = i(vddd)
set wr_singlescale
set wr_vecnames
wrdata power.txt vdda idda vddd iddd en ready
.endc
.end
