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
* Open-circuit amplitude of the 50 ohm source, -40 to -5 dBm available in 1 dB steps of 5 ns from 50 ns.
* The first step starts at 40 ns to settle. The measurement reads the last 10 carrier periods of each step.
vamp amp 0 pwl(
+ 0 0 39.8n 0 40n 0.00632456 54.8n 0.00632456 55n 0.00709627 59.8n 0.00709627
+ 60n 0.00796214 64.8n 0.00796214 65n 0.00893367 69.8n 0.00893367 70n 0.0100237 74.8n 0.0100237
+ 75n 0.0112468 79.8n 0.0112468 80n 0.0126191 84.8n 0.0126191 85n 0.0141589 89.8n 0.0141589
+ 90n 0.0158866 94.8n 0.0158866 95n 0.017825 99.8n 0.017825 100n 0.02 104.8n 0.02
+ 105n 0.0224404 109.8n 0.0224404 110n 0.0251785 114.8n 0.0251785 115n 0.0282508 119.8n 0.0282508
+ 120n 0.0316979 124.8n 0.0316979 125n 0.0355656 129.8n 0.0355656 130n 0.0399052 134.8n 0.0399052
+ 135n 0.0447744 139.8n 0.0447744 140n 0.0502377 144.8n 0.0502377 145n 0.0563677 149.8n 0.0563677
+ 150n 0.0632456 154.8n 0.0632456 155n 0.0709627 159.8n 0.0709627 160n 0.0796214 164.8n 0.0796214
+ 165n 0.0893367 169.8n 0.0893367 170n 0.100237 174.8n 0.100237 175n 0.112468 179.8n 0.112468
+ 180n 0.126191 184.8n 0.126191 185n 0.141589 189.8n 0.141589 190n 0.158866 194.8n 0.158866
+ 195n 0.17825 199.8n 0.17825 200n 0.2 204.8n 0.2 205n 0.224404 209.8n 0.224404
+ 210n 0.251785 214.8n 0.251785 215n 0.282508 219.8n 0.282508 220n 0.316979 224.8n 0.316979
+ 225n 0.355656 )
bsrc src 0 v = 'v(amp) * cos(2*pi*fc*time)'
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
tran 2p 231n 45n 5p
let source = v(src)
let output = v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata p1db.txt source output
.endc
.end
