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

* The tone starts tlead ahead of the en edge and lasts ttone with its ramps. The post step reads the
* settled level over its last 30 ns and needs it to run at least 80 ns past the edge.
* 94 ns ends it 90 ns after the edge, since the gain settles within 3 ns of core_en. core_en
* follows en by about one and a half clock cycles, so a tone at full level 2 ns ahead of en shows
* the core off.
.param tlead = 4n
.param ttone = 94n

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
* A synchronous host launches both tlaunch after a rising clock edge, so wake_ns holds the whole
* cycle before en is sampled. rst_n is released after edge 2 and the 256-cycle precharge runs with
* en low. en rises after edge 260, stays high for 25 cycles (200 ns), and rises again 125 cycles
* (1.0016 us) after it falls, at twake.
vrst rst_drive 0 pwl(0 0 {2*tclk + tlaunch} 0 {2*tclk + tlaunch + tedge} {vdd})
rrst rst_drive rst_n {rdrive}
ven en_drive 0 pwl(0 0 {260*tclk + tlaunch} 0 {260*tclk + tlaunch + tedge} {vdd} {285*tclk + tlaunch} {vdd}
+ {285*tclk + tlaunch + tedge} 0 {twake} 0 {twake + tedge} {vdd})
ren en_drive en {rdrive}

* CHANNEL CODE, 01 CHANNEL 1, 10 CHANNEL 2, 11 CHANNEL 3
* ch selects first_channel from reset and the channel itself from twake, launched with en.
* Channels 1 and 3 thus start on each other, and every switch of the bank moves on the wake edge.
.param ch_1_first = {first_channel == 1 ? 0 : vdd}
.param ch_0_first = {first_channel == 2 ? 0 : vdd}
.param ch_1_wake = {channel == 1 ? 0 : vdd}
.param ch_0_wake = {channel == 2 ? 0 : vdd}
vch_1 ch_1_drive 0 pwl(0 {ch_1_first} {twake} {ch_1_first} {twake + tedge} {ch_1_wake})
rch_1 ch_1_drive ch_1 {rdrive}
vch_0 ch_0_drive 0 pwl(0 {ch_0_first} {twake} {ch_0_first} {twake + tedge} {ch_0_wake})
rch_0 ch_0_drive ch_0 {rdrive}

* RF WINDOW
* A 10 mV tone at fc with 2 ns ramps, and zero elsewhere.
vamp amp 0 pwl(0 0 {twake - tlead} 0 {twake - tlead + 2n} {atone} {twake - tlead - 2n + ttone} {atone} {twake - tlead + ttone} 0)
bsrc src 0 v = 'v(amp) * cos(2*pi*fc*time)'
rsrc src rf_in 50
rload rf_out 0 50
cmixer rf_out 0 100f

* Chold starts empty.
.ic v(xdut.xrf.xcore.vb)=0

* keep and lag tied low: ordinary sleeps, core_en on the falling edge
xdut rf_in rf_out clk rst_n en 0 0 ch_1 ch_0 ready vdda vddd 0 sagpulse_cosim

.tran 100p {twake - tlead + 1n + ttone} {250*tclk} 1n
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
