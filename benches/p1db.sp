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
* Open-circuit amplitude of the 50 ohm source, -40 to -5 dBm available in 1 dB steps of 5 ns from 300 ns.
* The first step starts at 290 ns to settle. The measurement reads the last 10 carrier periods of each step.
vamp amp 0 pwl(
+ 0 0 289.8n 0 290n 0.00632456 304.8n 0.00632456 305n 0.00709627 309.8n 0.00709627
+ 310n 0.00796214 314.8n 0.00796214 315n 0.00893367 319.8n 0.00893367 320n 0.0100237 324.8n 0.0100237
+ 325n 0.0112468 329.8n 0.0112468 330n 0.0126191 334.8n 0.0126191 335n 0.0141589 339.8n 0.0141589
+ 340n 0.0158866 344.8n 0.0158866 345n 0.017825 349.8n 0.017825 350n 0.02 354.8n 0.02
+ 355n 0.0224404 359.8n 0.0224404 360n 0.0251785 364.8n 0.0251785 365n 0.0282508 369.8n 0.0282508
+ 370n 0.0316979 374.8n 0.0316979 375n 0.0355656 379.8n 0.0355656 380n 0.0399052 384.8n 0.0399052
+ 385n 0.0447744 389.8n 0.0447744 390n 0.0502377 394.8n 0.0502377 395n 0.0563677 399.8n 0.0563677
+ 400n 0.0632456 404.8n 0.0632456 405n 0.0709627 409.8n 0.0709627 410n 0.0796214 414.8n 0.0796214
+ 415n 0.0893367 419.8n 0.0893367 420n 0.100237 424.8n 0.100237 425n 0.112468 429.8n 0.112468
+ 430n 0.126191 434.8n 0.126191 435n 0.141589 439.8n 0.141589 440n 0.158866 444.8n 0.158866
+ 445n 0.17825 449.8n 0.17825 450n 0.2 454.8n 0.2 455n 0.224404 459.8n 0.224404
+ 460n 0.251785 464.8n 0.251785 465n 0.282508 469.8n 0.282508 470n 0.316979 474.8n 0.316979
+ 475n 0.355656 )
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
tran 2p 481n 295n 5p
let source = v(src)
let output = v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata p1db.txt source output
.endc
.end
