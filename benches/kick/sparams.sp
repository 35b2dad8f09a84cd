kick sweep: sagpulse_rf S-parameters, 0.1 to 20 GHz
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

* CHANNEL AS EVALUATED
vchannel channel_level 0 {channel}
vfc fc_level 0 {fc}

* PORTS
v1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
v2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
cmixer rf_out 0 100f

xdut rf_in rf_out core_en ref_en hold sel1 sel3 vdda 0 sagpulse_rf

.nodeset v(xdut.xcore.vref)=0.6 v(xdut.xcore.vb)=0.6

.control
op
print @vchannel[dc] @vfc[dc] @r.xdut.xlg.r1[resistance] > evaluated.txt

sp dec 200 0.1G 20.5G
set wr_singlescale
set wr_vecnames
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
wrdata sparams.txt s11 s21 s12 s22
.endc
.end
