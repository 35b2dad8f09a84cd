sagpulse_rf operating point of M1 to M4 and Mref, read at the end of a short transient
.include spice/sagpulse_rf.spice

.param channel = 2
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}
.csparam channel = {channel}
.csparam fc = {fc}

* SUPPLIES
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* CONTROL, ON FROM THE START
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

* PROBE FINGERS
* Each device is read through one unit finger beside the core whose terminals copy the
* device's node voltages, because extraction splits the devices into renumbered fingers.
* The copies load no node of the core. Currents are scaled by the fingers of each device
* (M1, M3 and M4 100, M2 50, Mref 8).
ed1 pd1 0 xdut.xcore.d1 0 1
eg1 pg1 0 xdut.xcore.g1 0 1
es1 ps1 0 xdut.src 0 1
xpm1 pd1 pg1 ps1 0 sg13_lv_nmos w=2u l=0.13u ng=1
ed2 pd2 0 xdut.xcore.d2 0 1
eg2 pg2 0 xdut.xcore.cg 0 1
es2 ps2 0 xdut.xcore.d1 0 1
xpm2 pd2 pg2 ps2 0 sg13_lv_nmos w=2u l=0.13u ng=1
ed3 pd3 0 xdut.xcore.d3 0 1
eg3 pg3 0 xdut.xcore.g3 0 1
es3 ps3 0 xdut.xcore.s3 0 1
xpm3 pd3 pg3 ps3 0 sg13_lv_nmos w=2u l=0.13u ng=1
ed4 pd4 0 xdut.xcore.s3 0 1
eg4 pg4 0 xdut.xcore.vb 0 1
xpm4 pd4 pg4 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
edref pdref 0 xdut.xcore.dref 0 1
egref pgref 0 xdut.xcore.vref 0 1
xpmref pdref pgref 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* The kit MOS are subcircuits around one PSP instance, whose vdss is the drain saturation voltage.
.tran 1n 300n

.control
let lg_ohms = @r.xdut.xlg.r1[resistance]
let lg_henry = @l.xdut.xlg.l1[inductance]
print channel fc lg_ohms lg_henry > channel.txt

save vdda xdut.xcore.d2
save @n.xpm1.nsg13_lv_nmos[vds] @n.xpm1.nsg13_lv_nmos[vdss] @n.xpm1.nsg13_lv_nmos[ids]
save @n.xpm2.nsg13_lv_nmos[vds] @n.xpm2.nsg13_lv_nmos[vdss] @n.xpm2.nsg13_lv_nmos[ids]
save @n.xpm3.nsg13_lv_nmos[vds] @n.xpm3.nsg13_lv_nmos[vdss] @n.xpm3.nsg13_lv_nmos[ids]
save @n.xpm4.nsg13_lv_nmos[vds] @n.xpm4.nsg13_lv_nmos[vdss] @n.xpm4.nsg13_lv_nmos[ids]
save @n.xpmref.nsg13_lv_nmos[vds] @n.xpmref.nsg13_lv_nmos[vdss] @n.xpmref.nsg13_lv_nmos[ids]
run
let load_drop = v(vdda) - v(xdut.xcore.d2)
let m1_vds = @n.xpm1.nsg13_lv_nmos[vds]
let m1_vdss = @n.xpm1.nsg13_lv_nmos[vdss]
let m1_ids = @n.xpm1.nsg13_lv_nmos[ids] * 100
let m2_vds = @n.xpm2.nsg13_lv_nmos[vds]
let m2_vdss = @n.xpm2.nsg13_lv_nmos[vdss]
let m2_ids = @n.xpm2.nsg13_lv_nmos[ids] * 50
let m3_vds = @n.xpm3.nsg13_lv_nmos[vds]
let m3_vdss = @n.xpm3.nsg13_lv_nmos[vdss]
let m3_ids = @n.xpm3.nsg13_lv_nmos[ids] * 100
let m4_vds = @n.xpm4.nsg13_lv_nmos[vds]
let m4_vdss = @n.xpm4.nsg13_lv_nmos[vdss]
let m4_ids = @n.xpm4.nsg13_lv_nmos[ids] * 100
let mref_vds = @n.xpmref.nsg13_lv_nmos[vds]
let mref_vdss = @n.xpmref.nsg13_lv_nmos[vdss]
let mref_ids = @n.xpmref.nsg13_lv_nmos[ids] * 8
set wr_singlescale
set wr_vecnames
wrdata op.txt load_drop m1_vds m1_vdss m1_ids m2_vds m2_vdss m2_ids m3_vds m3_vdss m3_ids m4_vds m4_vdss m4_ids mref_vds mref_vdss mref_ids
.endc
.end
