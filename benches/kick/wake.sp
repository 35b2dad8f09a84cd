kick sweep: sagpulse_rf sleep and wake into the channel from the previous one, tone at the channel's centre
.include dut.spice
.include channel.spice
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}
.param tclk = 8.0128n
.param tsleep = 5n
.param twake = 105n
.param tstop = 185n
.param atone = 10m

* SUPPLIES
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* CONTROL THROUGH KIT BUFFERS
* On from the operating point. core_en and hold fall at tsleep and ref_en a cycle later, so the
* sleep kick is stored on Chold as in the whole circuit. At twake core_en and ref_en rise together
* and hold closes two cycles later.
vcore_en core_en_src 0 pwl(0 {vdd} {tsleep} {vdd} {tsleep + 100p} 0 {twake} 0 {twake + 100p} {vdd})
vref_en ref_en_src 0 pwl(0 {vdd} {tsleep + tclk} {vdd} {tsleep + tclk + 100p} 0 {twake} 0 {twake + 100p} {vdd})
vhold hold_src 0 pwl(0 {vdd} {tsleep} {vdd} {tsleep + 100p} 0 {twake + 2*tclk} 0 {twake + 2*tclk + 100p} {vdd})
xcore_en core_en core_en_src vbench 0 sg13g2_buf_1
xref_en ref_en ref_en_src vbench 0 sg13g2_buf_1
xhold hold hold_src vbench 0 sg13g2_buf_1

* CHANNEL SELECT
* The previous channel until lead before core_en rises (half a cycle in the sequencer).
vsel1 sel1_src 0 pwl(0 {previous == 1 ? vdd : 0} {twake - lead} {previous == 1 ? vdd : 0} {twake - lead + 100p} {channel == 1 ? vdd : 0})
vsel3 sel3_src 0 pwl(0 {previous == 3 ? vdd : 0} {twake - lead} {previous == 3 ? vdd : 0} {twake - lead + 100p} {channel == 3 ? vdd : 0})
xsel1 sel1 sel1_src vbench 0 sg13g2_buf_1
xsel3 sel3 sel3_src vbench 0 sg13g2_buf_1

* CHANNEL AS EVALUATED
vchannel channel_level 0 {channel}
vprevious previous_level 0 {previous}
vlead lead_level 0 {lead}
vfc fc_level 0 {fc}

* SOURCE AND LOAD
* The tone starts 10 ns ahead of the wake, since it sets the time steps of the run.
vamp amp 0 pwl(0 0 {twake - 12n} 0 {twake - 10n} {atone})
bsrc src 0 v = 'v(amp) * cos(2*pi*fc*time)'
rsrc src rf_in 50
rload rf_out 0 50
cmixer rf_out 0 100f

xdut rf_in rf_out core_en ref_en hold sel1 sel3 vdda 0 sagpulse_rf

.nodeset v(xdut.xcore.vref)=0.6 v(xdut.xcore.vb)=0.6

.tran 10p {tstop} 0 20p
.control
op
print @vchannel[dc] @vfc[dc] @r.xdut.xlg.r1[resistance] @vprevious[dc] @vlead[dc] > evaluated.txt

save src rf_out core_en xdut.xcore.g1 xdut.xcore.vb xdut.xcore.cg
run
let source = v(src)
let output = v(rf_out)
let enable = v(core_en)
let g1 = v(xdut.xcore.g1)
let vb = v(xdut.xcore.vb)
let cg = v(xdut.xcore.cg)
set wr_singlescale
set wr_vecnames
wrdata wake.txt source output enable g1 vb cg
.endc
.end
