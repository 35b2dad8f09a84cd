kick sweep: sagpulse_rf noise figure, 3 to 5 GHz
.include dut.spice
.include channel.spice
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}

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

* CHANNEL AS EVALUATED
vchannel channel_level 0 {channel}
vfc fc_level 0 {fc}

* SOURCE AND LOAD
vsrc src 0 dc 0 ac 1
rsrc src rf_in 50
rload rf_out 0 50 noisy=0
cmixer rf_out 0 100f

xdut rf_in rf_out core_en ref_en hold sel1 sel3 vdda 0 sagpulse_rf

.control
op
print @vchannel[dc] @vfc[dc] @r.xdut.xlg.r1[resistance] > evaluated.txt

noise v(rf_out) vsrc lin 201 3G 5G
setplot noise1
let inoise = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise
.endc
.end
