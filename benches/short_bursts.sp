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

* The tone starts 12 ns ahead of the last en edge and lasts ttone with its ramps. The post step
* reads the settled level over its last 30 ns and needs it to run at least 80 ns past the edge.
* 102 ns ends it 90 ns after the edge, since the gain settles within 3 ns of core_en.
.param ttone = 102n

* HOST DRIVE
* Each pin is driven by a source with 30 ps ramps through about the output resistance of a kit
* inv_4 (its Liberty delay grows by 0.73 ns per pF). The co-simulated sequencer reads its pins
* through an adc_bridge, which draws no current, so the pins carry no capacitance of their own.
* A few femtofarads there doubled the time steps of every clock cycle for their RC corners.
.param tedge = 30p
.param rdrive = 1k

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* CLOCK, 124.8 MHZ
vclk clk_drive 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk_drive clk {rdrive}

* RESET AND ENABLE
* A synchronous host launches both tlaunch after a rising clock edge. rst_n is released after
* edge 2 and the 256-cycle precharge runs with en low. From edge 262 en is high for one and two
* cycles in turn, every 133 cycles, so each short burst is followed by at least 131 cycles
* (1.05 us) with en low. The twenty-first rise, at twake, is the wake.
vrst rst_drive 0 pwl(0 0 {2*tclk + tlaunch} 0 {2*tclk + tlaunch + tedge} {vdd})
rrst rst_drive rst_n {rdrive}
ven en_drive 0 pwl(0 0
+ {t1} 0 {t1 + tedge} {vdd} {t1 + tclk} {vdd} {t1 + tclk + tedge} 0
+ {t1 + 1*period} 0 {t1 + 1*period + tedge} {vdd} {t1 + 1*period + 2*tclk} {vdd} {t1 + 1*period + 2*tclk + tedge} 0
+ {t1 + 2*period} 0 {t1 + 2*period + tedge} {vdd} {t1 + 2*period + tclk} {vdd} {t1 + 2*period + tclk + tedge} 0
+ {t1 + 3*period} 0 {t1 + 3*period + tedge} {vdd} {t1 + 3*period + 2*tclk} {vdd} {t1 + 3*period + 2*tclk + tedge} 0
+ {t1 + 4*period} 0 {t1 + 4*period + tedge} {vdd} {t1 + 4*period + tclk} {vdd} {t1 + 4*period + tclk + tedge} 0
+ {t1 + 5*period} 0 {t1 + 5*period + tedge} {vdd} {t1 + 5*period + 2*tclk} {vdd} {t1 + 5*period + 2*tclk + tedge} 0
+ {t1 + 6*period} 0 {t1 + 6*period + tedge} {vdd} {t1 + 6*period + tclk} {vdd} {t1 + 6*period + tclk + tedge} 0
+ {t1 + 7*period} 0 {t1 + 7*period + tedge} {vdd} {t1 + 7*period + 2*tclk} {vdd} {t1 + 7*period + 2*tclk + tedge} 0
+ {t1 + 8*period} 0 {t1 + 8*period + tedge} {vdd} {t1 + 8*period + tclk} {vdd} {t1 + 8*period + tclk + tedge} 0
+ {t1 + 9*period} 0 {t1 + 9*period + tedge} {vdd} {t1 + 9*period + 2*tclk} {vdd} {t1 + 9*period + 2*tclk + tedge} 0
+ {t1 + 10*period} 0 {t1 + 10*period + tedge} {vdd} {t1 + 10*period + tclk} {vdd} {t1 + 10*period + tclk + tedge} 0
+ {t1 + 11*period} 0 {t1 + 11*period + tedge} {vdd} {t1 + 11*period + 2*tclk} {vdd} {t1 + 11*period + 2*tclk + tedge} 0
+ {t1 + 12*period} 0 {t1 + 12*period + tedge} {vdd} {t1 + 12*period + tclk} {vdd} {t1 + 12*period + tclk + tedge} 0
+ {t1 + 13*period} 0 {t1 + 13*period + tedge} {vdd} {t1 + 13*period + 2*tclk} {vdd} {t1 + 13*period + 2*tclk + tedge} 0
+ {t1 + 14*period} 0 {t1 + 14*period + tedge} {vdd} {t1 + 14*period + tclk} {vdd} {t1 + 14*period + tclk + tedge} 0
+ {t1 + 15*period} 0 {t1 + 15*period + tedge} {vdd} {t1 + 15*period + 2*tclk} {vdd} {t1 + 15*period + 2*tclk + tedge} 0
+ {t1 + 16*period} 0 {t1 + 16*period + tedge} {vdd} {t1 + 16*period + tclk} {vdd} {t1 + 16*period + tclk + tedge} 0
+ {t1 + 17*period} 0 {t1 + 17*period + tedge} {vdd} {t1 + 17*period + 2*tclk} {vdd} {t1 + 17*period + 2*tclk + tedge} 0
+ {t1 + 18*period} 0 {t1 + 18*period + tedge} {vdd} {t1 + 18*period + tclk} {vdd} {t1 + 18*period + tclk + tedge} 0
+ {t1 + 19*period} 0 {t1 + 19*period + tedge} {vdd} {t1 + 19*period + 2*tclk} {vdd} {t1 + 19*period + 2*tclk + tedge} 0
+ {twake} 0 {twake + tedge} {vdd})
ren en_drive en {rdrive}

* CHANNEL CODE, 01 CHANNEL 1, 10 CHANNEL 2, 11 CHANNEL 3
vch_1 ch_1_drive 0 {channel == 1 ? 0 : vdd}
rch_1 ch_1_drive ch_1 {rdrive}
vch_0 ch_0_drive 0 {channel == 2 ? 0 : vdd}
rch_0 ch_0_drive ch_0 {rdrive}

* RF WINDOW
* A 10 mV tone at fc with 2 ns ramps, and zero elsewhere.
vamp amp 0 pwl(0 0 {twake - 12n} 0 {twake - 10n} {atone} {twake - 14n + ttone} {atone} {twake - 12n + ttone} 0)
bsrc src 0 v = 'v(amp) * cos(2*pi*fc*time)'
rsrc src rf_in 50
rload rf_out 0 50
cmixer rf_out 0 100f

* Chold starts empty.
.ic v(xdut.xrf.xcore.vb)=0

* keep and lag tied low: ordinary sleeps, core_en on the falling edge
xdut rf_in rf_out clk rst_n en 0 0 ch_1 ch_0 ready vdda vddd 0 sagpulse_cosim

.tran 100p {twake - 11n + ttone} 0 1n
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
