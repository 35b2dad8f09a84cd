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
* Open-circuit amplitude of the 50 ohm source. The small-signal gain is read at -40 dBm available,
* from 40 ns, then the tone steps from -28 to -10 dBm in 1 dB steps of 5 ns from 55 ns. The steps
* below -28 dBm compress the gain by under 0.05 dB and the least P1dB over the corners and channels
* lies 6 dB inside that span, so they were dropped. The carrier runs 55 ns ahead, so that every
* step meets it at the phase it had in the full staircase, whose -28 dBm step started at 110 ns.
* The measurement reads the last 10 carrier periods of each step, so the jump from -40 dBm follows
* the end of its step, where the ramps of the other steps end on it.
vamp amp 0 pwl(
+ 0 0 39.8n 0 40n 0.00632456 55n 0.00632456 55.2n 0.0251785 59.8n 0.0251785
+ 60n 0.0282508 64.8n 0.0282508 65n 0.0316979 69.8n 0.0316979 70n 0.0355656 74.8n 0.0355656
+ 75n 0.0399052 79.8n 0.0399052 80n 0.0447744 84.8n 0.0447744 85n 0.0502377 89.8n 0.0502377
+ 90n 0.0563677 94.8n 0.0563677 95n 0.0632456 99.8n 0.0632456 100n 0.0709627 104.8n 0.0709627
+ 105n 0.0796214 109.8n 0.0796214 110n 0.0893367 114.8n 0.0893367 115n 0.100237 119.8n 0.100237
+ 120n 0.112468 124.8n 0.112468 125n 0.126191 129.8n 0.126191 130n 0.141589 134.8n 0.141589
+ 135n 0.158866 139.8n 0.158866 140n 0.17825 144.8n 0.17825 145n 0.2 )
bsrc src 0 v = 'v(amp) * cos(2*pi*fc*(time + 55n))'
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
tran 2p 151n 45n 5p
let source = v(src)
let output = v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata p1db.txt source output
.endc
.end
