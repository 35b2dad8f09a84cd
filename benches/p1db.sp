sagpulse_rf input 1 dB compression at the channel's centre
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

* STEPPED TONE
* Open-circuit amplitude of the 50 ohm source, -40 to -5 dBm available in 1 dB steps of 5 ns from 12 ns.
* The first step starts at 2 ns to settle. The measurement reads the last 10 carrier periods of each step.
vamp amp 0 pwl(
+ 0 0 1.8n 0 2n 0.00632456 16.8n 0.00632456 17n 0.00709627
+ 21.8n 0.00709627 22n 0.00796214 26.8n 0.00796214 27n 0.00893367 31.8n 0.00893367
+ 32n 0.0100237 36.8n 0.0100237 37n 0.0112468 41.8n 0.0112468 42n 0.0126191
+ 46.8n 0.0126191 47n 0.0141589 51.8n 0.0141589 52n 0.0158866 56.8n 0.0158866
+ 57n 0.017825 61.8n 0.017825 62n 0.02 66.8n 0.02 67n 0.0224404
+ 71.8n 0.0224404 72n 0.0251785 76.8n 0.0251785 77n 0.0282508 81.8n 0.0282508
+ 82n 0.0316979 86.8n 0.0316979 87n 0.0355656 91.8n 0.0355656 92n 0.0399052
+ 96.8n 0.0399052 97n 0.0447744 101.8n 0.0447744 102n 0.0502377 106.8n 0.0502377
+ 107n 0.0563677 111.8n 0.0563677 112n 0.0632456 116.8n 0.0632456 117n 0.0709627
+ 121.8n 0.0709627 122n 0.0796214 126.8n 0.0796214 127n 0.0893367 131.8n 0.0893367
+ 132n 0.100237 136.8n 0.100237 137n 0.112468 141.8n 0.112468 142n 0.126191
+ 146.8n 0.126191 147n 0.141589 151.8n 0.141589 152n 0.158866 156.8n 0.158866
+ 157n 0.17825 161.8n 0.17825 162n 0.2 166.8n 0.2 167n 0.224404
+ 171.8n 0.224404 172n 0.251785 176.8n 0.251785 177n 0.282508 181.8n 0.282508
+ 182n 0.316979 186.8n 0.316979 187n 0.355656 )

* P1dB moves with the carrier's phase against the steps (by 0.09 dB at tt on channel 2), so tphase
* holds the phase of the datasheet's runs, whose steps started 38 ns later.
.param tphase = 38n
bsrc src 0 v = 'v(amp) * cos(2*pi*fc*(time + tphase))'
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
tran 2p 193n 7n 5p
let source = v(src)
let output = v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata p1db.txt source output
.endc
.end
