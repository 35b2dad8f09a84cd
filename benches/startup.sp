sagpulse_rf reference start-up from ref_en
.include spice/sagpulse_rf.spice

.param channel = 2
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}
.csparam channel = {channel}
.csparam fc = {fc}

* SUPPLIES
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* CONTROL
* ref_en rises at about 10 ns through a kit inverter. The core and the hold switch stay off, as in precharge.
vref_en_b ref_en_b 0 pulse({vdd} 0 10n 100p 100p 1 2)
xref_en ref_en ref_en_b vbench 0 sg13g2_inv_1
xcore_en core_en vbench vbench 0 sg13g2_inv_1
xhold hold vbench vbench 0 sg13g2_inv_1

* CHANNEL SELECT
vsel1 sel1_b 0 {channel == 1 ? 0 : vdd}
xsel1 sel1 sel1_b vbench 0 sg13g2_inv_1
vsel3 sel3_b 0 {channel == 3 ? 0 : vdd}
xsel3 sel3 sel3_b vbench 0 sg13g2_inv_1

* PORTS
rsrc rf_in 0 50
rload rf_out 0 50
cmixer rf_out 0 100f

xdut rf_in rf_out core_en ref_en hold sel1 sel3 vdda 0 sagpulse_rf

.control
let lg_ohms = @r.xdut.xlg.r1[resistance]
let lg_henry = @l.xdut.xlg.l1[inductance]
print channel fc lg_ohms lg_henry > channel.txt

save ref_en xdut.xcore.vref
tran 10p 160n
let ref_en = v(ref_en)
let vref = v(xdut.xcore.vref)
set wr_singlescale
set wr_vecnames
wrdata startup.txt ref_en vref
.endc
.end
