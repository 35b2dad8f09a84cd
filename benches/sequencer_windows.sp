sagpulse sequencer vddd charge of an ordinary window and of short wakes in the kept state, transistor sequencer
.include spice/sagpulse.spice
.include build/seq/sagpulse_seq_on.spice

.param channel = 2
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}
.csparam channel = {channel}
.csparam fc = {fc}

.param tclk = 8.0128n
.param tlaunch = 1n

* SPANS, IN CYCLES FROM THE START
* Each span holds one wake and its return to the gated state, and each baseline none.
.param sleep_from = 26
.param sleep_to = 32
.param ordinary_from = 14
.param ordinary_to = 26
.param short_1_from = 44
.param short_2_from = 50
.param short_3_from = 58
.param short_to = 66
.param kept_from = 66
.param kept_to = 72
.csparam sleep_from = {sleep_from}
.csparam sleep_to = {sleep_to}
.csparam ordinary_from = {ordinary_from}
.csparam ordinary_to = {ordinary_to}
.csparam short_1_from = {short_1_from}
.csparam short_2_from = {short_2_from}
.csparam short_3_from = {short_3_from}
.csparam short_to = {short_to}
.csparam kept_from = {kept_from}
.csparam kept_to = {kept_to}

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* CLOCK, 124.8 MHZ INTO THE CLOCK GATE
* The source and its resistance stand in for a kit inv_4, as in the power bench.
.param tedge = 30p
.param rdrive = 1k
vclk clk_drive 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk_drive clk {rdrive}

* RESET, ENABLE, KEEP AND LAG
* The sequencer starts in its on state, set by .ic after precharge. en falls after edge 2, so the
* sequencer sleeps from edge 4. An ordinary wake on edge 15 lasts the least on time of five cycles.
* keep rises after edge 32, and the ordinary wake on edge 35 is cut into the kept state. Short wakes
* of two cycles follow on edges 45, 53 and 61, with lag raised for the second and lowered for the
* third, in the kept state. Each pin comes through two kit inverters.
vrst rst_src 0 {vdd}
xrst1 rst_b rst_src vbench 0 sg13g2_inv_1
xrst2 rst_n rst_b vbench 0 sg13g2_inv_1
ven en_src 0 pwl(0 {vdd} {2*tclk + tlaunch} {vdd} {2*tclk + tlaunch + 100p} 0
+ {14*tclk + tlaunch} 0 {14*tclk + tlaunch + 100p} {vdd} {19*tclk + tlaunch} {vdd} {19*tclk + tlaunch + 100p} 0
+ {34*tclk + tlaunch} 0 {34*tclk + tlaunch + 100p} {vdd} {39*tclk + tlaunch} {vdd} {39*tclk + tlaunch + 100p} 0
+ {44*tclk + tlaunch} 0 {44*tclk + tlaunch + 100p} {vdd} {46*tclk + tlaunch} {vdd} {46*tclk + tlaunch + 100p} 0
+ {52*tclk + tlaunch} 0 {52*tclk + tlaunch + 100p} {vdd} {54*tclk + tlaunch} {vdd} {54*tclk + tlaunch + 100p} 0
+ {60*tclk + tlaunch} 0 {60*tclk + tlaunch + 100p} {vdd} {62*tclk + tlaunch} {vdd} {62*tclk + tlaunch + 100p} 0)
xen1 en_b en_src vbench 0 sg13g2_inv_1
xen2 en en_b vbench 0 sg13g2_inv_1
vkeep keep_src 0 pwl(0 0 {32*tclk + tlaunch} 0 {32*tclk + tlaunch + 100p} {vdd})
xkeep1 keep_b keep_src vbench 0 sg13g2_inv_1
xkeep2 keep keep_b vbench 0 sg13g2_inv_1
vlag lag_src 0 pwl(0 0 {50*tclk + tlaunch} 0 {50*tclk + tlaunch + 100p} {vdd} {58*tclk + tlaunch} {vdd} {58*tclk + tlaunch + 100p} 0)
xlag1 lag_b lag_src vbench 0 sg13g2_inv_1
xlag2 lag lag_b vbench 0 sg13g2_inv_1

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

xdut rf_in rf_out clk rst_n en keep lag ch_1 ch_0 ready vdda vddd 0 sagpulse

.tran 100p {kept_to*tclk} 0 1n
.control
let lg_ohms = @r.xdut.xrf.xlg.r1[resistance]
let lg_henry = @l.xdut.xrf.xlg.l1[inductance]
print channel fc lg_ohms lg_henry > channel.txt
print sleep_from sleep_to ordinary_from ordinary_to short_1_from short_2_from short_3_from short_to kept_from kept_to > spans.txt

save en i(vddd) xdut.core_en xdut.ref_en
run
let iddd = i(vddd)
let core_en = v(xdut.core_en)
let ref_en = v(xdut.ref_en)
set wr_singlescale
set wr_vecnames
wrdata sequencer_windows.txt en iddd core_en ref_en
.endc
.end
