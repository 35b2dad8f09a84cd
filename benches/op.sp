sagpulse_rf operating point of M1 to M4 and Mref, read at the end of a short transient
.include spice/sagpulse_rf.spice

* SUPPLIES
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* CONTROL, ON FROM THE START
xcore_en core_en 0 vbench 0 sg13g2_inv_1
xref_en ref_en 0 vbench 0 sg13g2_inv_1
xhold hold 0 vbench 0 sg13g2_inv_1

* PORTS
rsrc rf_in 0 50
rload rf_out 0 50
cmixer rf_out 0 100f

xdut rf_in rf_out core_en ref_en hold vdda 0 sagpulse_rf

.nodeset v(xdut.xcore.vref)=0.6 v(xdut.xcore.vb)=0.6

* The kit MOS are subcircuits around one PSP instance, whose vdss is the drain saturation voltage.
.tran 1n 300n

.control
save vdda xdut.xcore.d2
save @n.xdut.xcore.xlna.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xlna.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xlna.xm1.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xlna.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xlna.xm2.nsg13_lv_nmos[vdss] @n.xdut.xcore.xlna.xm2.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xbuf.xm3.nsg13_lv_nmos[vds] @n.xdut.xcore.xbuf.xm3.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbuf.xm3.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xbuf.xm4.nsg13_lv_nmos[vds] @n.xdut.xcore.xbuf.xm4.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbuf.xm4.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xbias.xmref.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmref.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmref.nsg13_lv_nmos[ids]
run
let load_drop = v(vdda) - v(xdut.xcore.d2)
let m1_vds = @n.xdut.xcore.xlna.xm1.nsg13_lv_nmos[vds]
let m1_vdss = @n.xdut.xcore.xlna.xm1.nsg13_lv_nmos[vdss]
let m1_ids = @n.xdut.xcore.xlna.xm1.nsg13_lv_nmos[ids]
let m2_vds = @n.xdut.xcore.xlna.xm2.nsg13_lv_nmos[vds]
let m2_vdss = @n.xdut.xcore.xlna.xm2.nsg13_lv_nmos[vdss]
let m2_ids = @n.xdut.xcore.xlna.xm2.nsg13_lv_nmos[ids]
let m3_vds = @n.xdut.xcore.xbuf.xm3.nsg13_lv_nmos[vds]
let m3_vdss = @n.xdut.xcore.xbuf.xm3.nsg13_lv_nmos[vdss]
let m3_ids = @n.xdut.xcore.xbuf.xm3.nsg13_lv_nmos[ids]
let m4_vds = @n.xdut.xcore.xbuf.xm4.nsg13_lv_nmos[vds]
let m4_vdss = @n.xdut.xcore.xbuf.xm4.nsg13_lv_nmos[vdss]
let m4_ids = @n.xdut.xcore.xbuf.xm4.nsg13_lv_nmos[ids]
let mref_vds = @n.xdut.xcore.xbias.xmref.nsg13_lv_nmos[vds]
let mref_vdss = @n.xdut.xcore.xbias.xmref.nsg13_lv_nmos[vdss]
let mref_ids = @n.xdut.xcore.xbias.xmref.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata op.txt load_drop m1_vds m1_vdss m1_ids m2_vds m2_vdss m2_ids m3_vds m3_vdss m3_ids m4_vds m4_vdss m4_ids mref_vds mref_vdss mref_ids
.endc
.end
