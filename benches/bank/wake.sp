bank sweep: sagpulse_rf wake with the bank switched on the wake edge, tone at the new channel's centre
.include dut.spice
.include channel.spice
.include held.spice
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}
.param tclk = 8.0128n
.param twake = 20n
.param tstop = 170n
.param atone = 10m

* SUPPLIES
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* CONTROL THROUGH KIT BUFFERS
* Off until twake, with the selects of the previous channel. core_en, ref_en and the selects
* change on the wake edge and hold closes two cycles later, as the sequencer does.
vcore_en core_en_src 0 pwl(0 0 {twake} 0 {twake + 100p} {vdd})
vhold hold_src 0 pwl(0 0 {twake + 2*tclk} 0 {twake + 2*tclk + 100p} {vdd})
xcore_en core_en core_en_src vbench 0 sg13g2_buf_1
xref_en ref_en core_en_src vbench 0 sg13g2_buf_1
xhold hold hold_src vbench 0 sg13g2_buf_1

* CHANNEL SELECT, PREVIOUS CHANNEL UNTIL THE WAKE EDGE
vsel1 sel1_src 0 pwl(0 {previous == 1 ? vdd : 0} {twake} {previous == 1 ? vdd : 0} {twake + 100p} {channel == 1 ? vdd : 0})
vsel3 sel3_src 0 pwl(0 {previous == 3 ? vdd : 0} {twake} {previous == 3 ? vdd : 0} {twake + 100p} {channel == 3 ? vdd : 0})
xsel1 sel1 sel1_src vbench 0 sg13g2_buf_1
xsel3 sel3 sel3_src vbench 0 sg13g2_buf_1

* CHANNEL AS EVALUATED
vchannel channel_level 0 {channel}
vprevious previous_level 0 {previous}
vfc fc_level 0 {fc}

* SOURCE AND LOAD
vamp amp 0 pwl(0 0 2n {atone})
bsrc src 0 v = 'v(amp) * cos(2*pi*fc*time)'
rsrc src rf_in 50
rload rf_out 0 50
cmixer rf_out 0 100f

xdut rf_in rf_out core_en ref_en hold sel1 sel3 vdda 0 sagpulse_rf

.tran 2p {tstop} 0 10p
.control
op
print @vchannel[dc] @vfc[dc] @r.xdut.xlg.r1[resistance] @vprevious[dc] > evaluated.txt

save src rf_out core_en xdut.xcore.g1
run
let source = v(src)
let output = v(rf_out)
let enable = v(core_en)
let g1 = v(xdut.xcore.g1)
set wr_singlescale
set wr_vecnames
wrdata wake.txt source output enable g1
.endc
.end
