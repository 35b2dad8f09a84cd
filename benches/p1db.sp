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
* Open-circuit amplitude of the 50 ohm source. The small-signal gain is read at -40 dBm available
* from 5 ns, then the tone steps from -28 to -13 dBm in 1 dB steps of 5 ns from 10 ns. The steps
* below -28 dBm compress the gain by under 0.05 dB and the least P1dB over the corners and channels
* lies 6 dB inside that span, so they were dropped. The highest P1dB is about -16.6 dBm, so the
* steps above -13 dBm were never read and were dropped as well. The operating point is settled
* (rf_out stays within 4 pV until the tone starts), so the tone starts at 5 ns, and the gain read
* at the end of the first 5 ns is within 1e-4 dB of its value 10 ns later. The carrier runs 100 ns
* ahead, so that every step meets it at the phase it had in the full staircase, whose -28 dBm step
* started at 110 ns. The measurement reads the last 10 carrier periods of each step, so the jump
* from -40 dBm follows the end of its step, where the ramps of the other steps end on it.
vamp amp 0 pwl(
+ 0 0 4.8n 0 5n 0.00632456 10n 0.00632456 10.2n 0.0251785 14.8n 0.0251785
+ 15n 0.0282508 19.8n 0.0282508 20n 0.0316979 24.8n 0.0316979 25n 0.0355656 29.8n 0.0355656
+ 30n 0.0399052 34.8n 0.0399052 35n 0.0447744 39.8n 0.0447744 40n 0.0502377 44.8n 0.0502377
+ 45n 0.0563677 49.8n 0.0563677 50n 0.0632456 54.8n 0.0632456 55n 0.0709627 59.8n 0.0709627
+ 60n 0.0796214 64.8n 0.0796214 65n 0.0893367 69.8n 0.0893367 70n 0.100237 74.8n 0.100237
+ 75n 0.112468 79.8n 0.112468 80n 0.126191 84.8n 0.126191 85n 0.141589 )
bsrc src 0 v = 'v(amp) * cos(2*pi*fc*(time + 100n))'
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
tran 2p 91n 2n 5p
let source = v(src)
let output = v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata p1db.txt source output
.endc
.end
