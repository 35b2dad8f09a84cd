sagpulse average power at 6.81 Mb/s, short wakes with the reference kept, two symbols of windows after a first wake, from reset and precharge
.include spice/sagpulse_cosim.spice

.param channel = 2

.param tclk = 8.0128n
.param tlaunch = 1n
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}
.csparam channel = {channel}
.csparam fc = {fc}

* MODE
* A symbol is 16 cycles and a window half a cycle (2 chips). The windows sit at the hopping positions
* h and h + 16 of the 32 burst positions of a symbol, with h = 7, 0, 7, 0 in symbols 0 to 3, so the
* off times between windows are 15, 22, 15 and 8 bursts (60, 88, 60 and 32 ns). A window at an odd
* position starts half a cycle later against clk than one at an even position.
.param symbol = {16*tclk}
.param window = {tclk/2}

* Windows at even positions start 6.0 ns after a rising clock edge and those at odd positions 6.0 ns
* after a falling one. Every phase needs two cycles of core_en, and the host takes the latest edge
* of core_en that meets the host contract, about 5.4 ns ahead of the window: the rising edge of clk
* through the late stage (lag high) at even positions and the falling edge (lag low) at odd ones.
.param phase = 6n

* Window k at position pk (in half cycles from symbol 1) has its core_en edge ck = e1 + pk/2 cycles.
* The host launches en one edge ahead of the wake edge wk and holds it for two cycles, so the short
* wake is cut on the second edge after wk. wk = ck - 1 with lag high and ck - 1/2 with lag low.
* lag changes with the en launch of a window, in the kept state.
.param e1 = 284
.param w_a = {e1 - 13}
.param w_b = {e1 - 5}
.param w1 = {e1 - 1}
.param w2 = {e1 + 7}
.param w3 = {e1 + 19}
.param w4 = {e1 + 27}
.param w5 = {e1 + 31}
.param start_1 = {e1*tclk + phase}
.param start_2 = {(e1 + 8)*tclk + phase}
.param start_3 = {(e1 + 19.5)*tclk + phase}
.param start_4 = {(e1 + 27.5)*tclk + phase}
.param start_5 = {(e1 + 32)*tclk + phase}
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
* rst_n is released after edge 2 and the 256-cycle precharge ends on edge 259. keep rises with en
* for the first wake, an ordinary one on edge 261 that lasts the least on time of five cycles and is
* cut into the kept state. Windows a and b (symbol 0, positions 7 and 23) follow as short wakes.
vrst rst_drive 0 pwl(0 0 {2*tclk + tlaunch} 0 {2*tclk + tlaunch + tedge} {vdd})
rrst rst_drive rst_n {rdrive}
ven en_drive 0 pwl(0 0
+ {260*tclk + tlaunch} 0 {260*tclk + tlaunch + tedge} {vdd} {265*tclk + tlaunch} {vdd} {265*tclk + tlaunch + tedge} 0
+ {(w_a - 1)*tclk + tlaunch} 0 {(w_a - 1)*tclk + tlaunch + tedge} {vdd} {(w_a + 1)*tclk + tlaunch} {vdd} {(w_a + 1)*tclk + tlaunch + tedge} 0
+ {(w_b - 1)*tclk + tlaunch} 0 {(w_b - 1)*tclk + tlaunch + tedge} {vdd} {(w_b + 1)*tclk + tlaunch} {vdd} {(w_b + 1)*tclk + tlaunch + tedge} 0
+ {(w1 - 1)*tclk + tlaunch} 0 {(w1 - 1)*tclk + tlaunch + tedge} {vdd} {(w1 + 1)*tclk + tlaunch} {vdd} {(w1 + 1)*tclk + tlaunch + tedge} 0
+ {(w2 - 1)*tclk + tlaunch} 0 {(w2 - 1)*tclk + tlaunch + tedge} {vdd} {(w2 + 1)*tclk + tlaunch} {vdd} {(w2 + 1)*tclk + tlaunch + tedge} 0
+ {(w3 - 1)*tclk + tlaunch} 0 {(w3 - 1)*tclk + tlaunch + tedge} {vdd} {(w3 + 1)*tclk + tlaunch} {vdd} {(w3 + 1)*tclk + tlaunch + tedge} 0
+ {(w4 - 1)*tclk + tlaunch} 0 {(w4 - 1)*tclk + tlaunch + tedge} {vdd} {(w4 + 1)*tclk + tlaunch} {vdd} {(w4 + 1)*tclk + tlaunch + tedge} 0
+ {(w5 - 1)*tclk + tlaunch} 0 {(w5 - 1)*tclk + tlaunch + tedge} {vdd})
ren en_drive en {rdrive}
vkeep keep_drive 0 pwl(0 0 {260*tclk + tlaunch} 0 {260*tclk + tlaunch + tedge} {vdd})
rkeep keep_drive keep {rdrive}
vlag lag_drive 0 pwl(0 0
+ {(w1 - 1)*tclk + tlaunch} 0 {(w1 - 1)*tclk + tlaunch + tedge} {vdd}
+ {(w3 - 1)*tclk + tlaunch} {vdd} {(w3 - 1)*tclk + tlaunch + tedge} 0
+ {(w5 - 1)*tclk + tlaunch} 0 {(w5 - 1)*tclk + tlaunch + tedge} {vdd})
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

* The run is kept from the end of window b and stops once core_en has risen for window 5.
.tran 100p {(e1 + 32)*tclk + 5n} {(e1 - 3)*tclk} 1n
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
