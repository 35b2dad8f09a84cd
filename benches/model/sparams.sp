sagpulse S-parameters for the model fit, 1.5 to 7.6 GHz
.include dut.spice

.param channel = 2
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}
.csparam channel = {channel}
.csparam fc = {fc}

* SUPPLIES
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* CONTROL, HELD ON THROUGH KIT INVERTERS
xcore_en core_en 0 vbench 0 sg13g2_inv_1
xref_en ref_en 0 vbench 0 sg13g2_inv_1
xhold hold 0 vbench 0 sg13g2_inv_1

* CHANNEL SELECT
vsel1 sel1_b 0 {channel == 1 ? 0 : vdd}
xsel1 sel1 sel1_b vbench 0 sg13g2_inv_1
vsel3 sel3_b 0 {channel == 3 ? 0 : vdd}
xsel3 sel3 sel3_b vbench 0 sg13g2_inv_1

* PORTS
v1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
v2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
cmixer rf_out 0 100f

.control
* The fit windows of channels 1 to 3 span 1.5 to 7.5 GHz, and the sweep covers them on the grid of
* 200 points a decade from 0.1 GHz.
sp dec 200 1.49623566G 7.58577575G
set wr_singlescale
set wr_vecnames
let s11 = s_1_1
let s21 = s_2_1
wrdata sparams.txt s11 s21
.endc
.end
