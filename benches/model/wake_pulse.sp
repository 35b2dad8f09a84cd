sagpulse reference pulse on the wake transient, Chold at its on-state value
.include dut.spice
.include held.spice

.param tclk = 8.0128n
.param tp = {1/499.2e6}
.param channel = 2
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}
.csparam channel = {channel}
.csparam fc = {fc}
* The window read runs from 8 Tp before the pulse's centre, which leaves 0.5 ns ahead of it.
.param twake = 16n
.param tc = {twake + 0.5n}
.param apulse = 10m

* SUPPLIES
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* CONTROL THROUGH KIT BUFFERS
vcore_en core_en_src 0 pwl(0 0 {twake} 0 {twake + 100p} {vdd})
vref_en ref_en_src 0 pwl(0 0 {twake} 0 {twake + 100p} {vdd})
vhold hold_src 0 pwl(0 0 {twake + 2*tclk} 0 {twake + 2*tclk + 100p} {vdd})
xcore_en core_en core_en_src vbench 0 sg13g2_buf_1
xref_en ref_en ref_en_src vbench 0 sg13g2_buf_1
xhold hold hold_src vbench 0 sg13g2_buf_1

* CHANNEL SELECT
vsel1 sel1_b 0 {channel == 1 ? 0 : vdd}
xsel1 sel1 sel1_b vbench 0 sg13g2_inv_1
vsel3 sel3_b 0 {channel == 3 ? 0 : vdd}
xsel3 sel3 sel3_b vbench 0 sg13g2_inv_1

* SOURCE AND LOAD
bx x 0 v = '(time - tc)/tp + 1e-7'
bsrc src 0 v = 'apulse * (abs(v(x)) < 6 ? (cos(1.6*pi*v(x)) + sin(0.4*pi*v(x))/(2.4*v(x))) / (1 - 5.76*v(x)*v(x)) / (1 + pi/6) : 0) * cos(2*pi*fc*(time - tc))'
rsrc src rf_in 50
rload rf_out 0 50
cmixer rf_out 0 100f

.tran 2p {tc + 37n} 0 5p
.control
save src rf_out
run
let source = v(src)
let output = v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata wake_pulse.txt source output
.endc
.end
