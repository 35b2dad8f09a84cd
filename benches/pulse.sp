sagpulse_rf pulse fidelity, one reference pulse on the channel's centre
.include spice/sagpulse_rf.spice

.param channel = 2

.param tp = {1/499.2e6}
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}
.csparam channel = {channel}
.csparam fc = {fc}
* The transient starts from the operating point, which is settled, so the pulse needs no lead-in.
* The window read runs from 8 Tp before the centre to 20 ns after the pulse's end.
.param tc = 16.5n
.param apulse = 10m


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

* SOURCE AND LOAD
* RRC pulse (roll-off 0.6, peak 1, cut at 6 Tp) on a cosine carrier. Its argument x is offset by 1e-7 so that it never
* lands on a removable singularity.
bx x 0 v = '(time - tc)/tp + 1e-7'
bsrc src 0 v = 'apulse * (abs(v(x)) < 6 ? (cos(1.6*pi*v(x)) + sin(0.4*pi*v(x))/(2.4*v(x))) / (1 - 5.76*v(x)*v(x)) / (1 + pi/6) : 0) * cos(2*pi*fc*(time - tc))'
rsrc src rf_in 50
rload rf_out 0 50
cmixer rf_out 0 100f

xdut rf_in rf_out core_en ref_en hold sel1 sel3 vdda 0 sagpulse_rf

.nodeset v(xdut.xcore.vref)=0.6 v(xdut.xcore.vb)=0.6

.control
let lg_ohms = @r.xdut.xlg.r1[resistance]
let lg_henry = @l.xdut.xlg.l1[inductance]
print channel fc lg_ohms lg_henry > channel.txt

save src rf_out
tran 2p 53.5n 0 5p
let source = v(src)
let output = v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata pulse.txt source output
.endc
.end
