bank sweep: sagpulse_rf held bias in the on state
.include dut.spice
.include channel.spice
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}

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

* PORTS
rsrc rf_in 0 50
rload rf_out 0 50
cmixer rf_out 0 100f

xdut rf_in rf_out core_en ref_en hold sel1 sel3 vdda 0 sagpulse_rf

.nodeset v(xdut.xcore.vref)=0.6 v(xdut.xcore.vb)=0.6

.control
op
let held = v(xdut.xcore.vb)
print held > held.txt
.endc
.end
