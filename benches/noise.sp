sagpulse_rf noise figure over the channel and 250 MHz either side
.include spice/sagpulse_rf.spice

.param channel = 2
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}
.csparam channel = {channel}
.csparam fc = {fc}

* KLU gives wrong .noise results, so the Sparse solver is chosen here
.option sparse

* SUPPLIES
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* CONTROL, HELD ON THROUGH KIT INVERTERS
xcore_en core_en 0 vbench 0 sg13g2_inv_1
xref_en ref_en 0 vbench 0 sg13g2_inv_1
xhold hold 0 vbench 0 sg13g2_inv_1

* CHANNEL SELECT
vsel1 sel1_b 0 {channel == 1 ? 0 : vdd}
xsel1 sel1 sel1_b vbench 0 sg13g2_inv_1
vsel3 sel3_b 0 {channel == 3 ? 0 : vdd}
xsel3 sel3 sel3_b vbench 0 sg13g2_inv_1

* SOURCE AND LOAD
vsrc src 0 dc 0 ac 1
rsrc src rf_in 50
rload rf_out 0 50 noisy=0
cmixer rf_out 0 100f

xdut rf_in rf_out core_en ref_en hold sel1 sel3 vdda 0 sagpulse_rf

.control
let lg_ohms = @r.xdut.xlg.r1[resistance]
let lg_henry = @l.xdut.xlg.l1[inductance]
print channel fc lg_ohms lg_henry > channel.txt

let noise_start = fc - 500e6
let noise_stop = fc + 500e6
noise v(rf_out) vsrc lin 101 $&noise_start $&noise_stop
setplot noise1
let inoise = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise
.endc
.end
