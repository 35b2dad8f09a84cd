sagpulse first 10 ns of the wake of wake.sp, Chold at its on-state value
.include dut.spice
.include held.spice

.param tclk = 8.0128n
.param channel = 2
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}
.csparam channel = {channel}
.csparam fc = {fc}
.param atone = 10m
.param tp = {1/499.2e6}
* The model bench takes the model's kick lag from this run and turn_on.sp, in place of a whole
* run of wake.sp, so the edges and the tone must stay as in wake.sp. The run stops 10 ns after the wake.
.param twake = {20n - 7*tp}
.param tsleep = {twake + 110n}
.param tstop = {twake + 10n}

* SUPPLIES
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* CONTROL THROUGH KIT BUFFERS
vcore_en core_en_src 0 pwl(0 0 {twake} 0 {twake + 100p} {vdd} {tsleep} {vdd} {tsleep + 100p} 0)
vref_en ref_en_src 0 pwl(0 0 {twake} 0 {twake + 100p} {vdd} {tsleep + tclk} {vdd} {tsleep + tclk + 100p} 0)
vhold hold_src 0 pwl(0 0 {twake + 2*tclk} 0 {twake + 2*tclk + 100p} {vdd} {tsleep} {vdd} {tsleep + 100p} 0)
xcore_en core_en core_en_src vbench 0 sg13g2_buf_1
xref_en ref_en ref_en_src vbench 0 sg13g2_buf_1
xhold hold hold_src vbench 0 sg13g2_buf_1

* CHANNEL SELECT
vsel1 sel1_b 0 {channel == 1 ? 0 : vdd}
xsel1 sel1 sel1_b vbench 0 sg13g2_inv_1
vsel3 sel3_b 0 {channel == 3 ? 0 : vdd}
xsel3 sel3 sel3_b vbench 0 sg13g2_inv_1

* SOURCE AND LOAD
vamp amp 0 pwl(0 0 2n {atone})
bsrc src 0 v = 'v(amp) * cos(2*pi*fc*time)'
rsrc src rf_in 50
rload rf_out 0 50
cmixer rf_out 0 100f

.tran 2p {tstop} 0 10p
.control
save src rf_out core_en
run
let source = v(src)
let output = v(rf_out)
let enable = v(core_en)
set wr_singlescale
set wr_vecnames
wrdata wake_start.txt source output enable
.endc
.end
