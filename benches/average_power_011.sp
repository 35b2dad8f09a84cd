sagpulse average power at 0.11 Mb/s, two symbols of windows after a first wake, from reset and precharge
.include spice/sagpulse_cosim.spice

.param channel = 2

.param tclk = 8.0128n
.param tlaunch = 1n
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}
.csparam channel = {channel}
.csparam fc = {fc}

* MODE
* A symbol is 1024 cycles and a window 32 cycles (128 chips). The windows sit at the hopping
* positions h and h + 16 of the 32 burst positions of a symbol, with h = 7, 0, 7, 0 in symbols 0 to
* 3, so the off times between windows are 15, 22, 15 and 8 bursts (3.85, 5.64, 3.85 and 2.05 us).
* Chold is not precharged again before a window.
.param symbol = {1024*tclk}
.param window = {32*tclk}

* Each window starts 6.0 ns after a rising clock edge. Every phase needs 33 cycles of core_en and
* 34 of ref_en, and at this one exactly one edge of core_en meets the host contract, the rising
* edge of clk through the late stage (lag high), about 5.4 ns ahead of the window.
.param phase = 6n

* Window k starts phase after edge ek. The host launches en two edges ahead of ek, so the wake edge
* is ek - 1 and core_en rises on ek, and takes en down so that it is sampled low 33 edges after
* the wake edge.
.param e1 = 550
.param e0 = {e1 - 288}
.param e2 = {e1 + 512}
.param e3 = {e1 + 1248}
.param e4 = {e1 + 1760}
.param e5 = {e1 + 2048}
.param start_1 = {e1*tclk + phase}
.param start_2 = {e2*tclk + phase}
.param start_3 = {e3*tclk + phase}
.param start_4 = {e4*tclk + phase}
.param start_5 = {e5*tclk + phase}
.csparam symbol = {symbol}
.csparam window = {window}
.csparam start_1 = {start_1}
.csparam start_2 = {start_2}
.csparam start_3 = {start_3}
.csparam start_4 = {start_4}
.csparam start_5 = {start_5}

* HOST DRIVE
* Each pin is driven by a source with 30 ps ramps through about the output resistance of a kit
* inv_4. The co-simulated sequencer reads its pins through an adc_bridge, which draws no current.
.param tedge = 30p
.param rdrive = 1k

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* CLOCK, 124.8 MHZ
vclk clk_drive 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk_drive clk {rdrive}

* RESET, ENABLE, KEEP AND LAG
* rst_n is released after edge 2 and the 256-cycle precharge ends on edge 259. The first wake,
* window 0 (symbol 0, position 23), is on edge 261.
vrst rst_drive 0 pwl(0 0 {2*tclk + tlaunch} 0 {2*tclk + tlaunch + tedge} {vdd})
rrst rst_drive rst_n {rdrive}
ven en_drive 0 pwl(0 0
+ {(e0 - 2)*tclk + tlaunch} 0 {(e0 - 2)*tclk + tlaunch + tedge} {vdd} {(e0 + 31)*tclk + tlaunch} {vdd} {(e0 + 31)*tclk + tlaunch + tedge} 0
+ {(e1 - 2)*tclk + tlaunch} 0 {(e1 - 2)*tclk + tlaunch + tedge} {vdd} {(e1 + 31)*tclk + tlaunch} {vdd} {(e1 + 31)*tclk + tlaunch + tedge} 0
+ {(e2 - 2)*tclk + tlaunch} 0 {(e2 - 2)*tclk + tlaunch + tedge} {vdd} {(e2 + 31)*tclk + tlaunch} {vdd} {(e2 + 31)*tclk + tlaunch + tedge} 0
+ {(e3 - 2)*tclk + tlaunch} 0 {(e3 - 2)*tclk + tlaunch + tedge} {vdd} {(e3 + 31)*tclk + tlaunch} {vdd} {(e3 + 31)*tclk + tlaunch + tedge} 0
+ {(e4 - 2)*tclk + tlaunch} 0 {(e4 - 2)*tclk + tlaunch + tedge} {vdd} {(e4 + 31)*tclk + tlaunch} {vdd} {(e4 + 31)*tclk + tlaunch + tedge} 0
+ {(e5 - 2)*tclk + tlaunch} 0 {(e5 - 2)*tclk + tlaunch + tedge} {vdd})
ren en_drive en {rdrive}
vkeep keep_drive 0 0
rkeep keep_drive keep {rdrive}
vlag lag_drive 0 {vdd}
rlag lag_drive lag {rdrive}

* CHANNEL CODE, 01 CHANNEL 1, 10 CHANNEL 2, 11 CHANNEL 3
vch_1 ch_1_drive 0 {channel == 1 ? 0 : vdd}
rch_1 ch_1_drive ch_1 {rdrive}
vch_0 ch_0_drive 0 {channel == 2 ? 0 : vdd}
rch_0 ch_0_drive ch_0 {rdrive}

* PORTS
rsrc rf_in 0 50
rload rf_out 0 50
cmixer rf_out 0 100f

* Chold starts empty.
.ic v(xdut.xrf.xcore.vb)=0

xdut rf_in rf_out clk rst_n en keep lag ch_1 ch_0 ready vdda vddd 0 sagpulse_cosim

* The run is kept from the end of window 0 and stops once core_en has risen for window 5.
.tran 100p {e5*tclk + 5n} {(e0 + 34)*tclk} 1n
.control
let lg_ohms = @r.xdut.xrf.xlg.r1[resistance]
let lg_henry = @l.xdut.xrf.xlg.l1[inductance]
print channel fc lg_ohms lg_henry > channel.txt
print symbol window start_1 start_2 start_3 start_4 start_5 > windows.txt

save clk en i(vdda) i(vddd) xdut.core_en xdut.ref_en xdut.hold xdut.xrf.xcore.cg
run
let idda = i(vdda)
let iddd = i(vddd)
let core_en = v(xdut.core_en)
let ref_en = v(xdut.ref_en)
let hold = v(xdut.hold)
let cg = v(xdut.xrf.xcore.cg)
set wr_singlescale
set wr_vecnames
wrdata average_power.txt clk en idda iddd core_en ref_en hold cg
.endc
.end
