* sagpulse_rf: the drawn core with its lumped inductors, control pins brought out

.include inductor_q10.spice

.subckt sagpulse_rf rf_in rf_out core_en ref_en hold sel1 sel3 vdda vss
xcore lna_in src ld rf_out core_en ref_en hold sel1 sel3 vdda vss sagpulse_core

* INDUCTORS
xlg rf_in lna_in inductor_q10 l=4.5n
xls src vss inductor_q10 l=0.40n
xlpk ld vdda inductor_q10 l=3n

* ESTIMATED WIRE LOADS
* Routing outside the core, from its pins to the inductors and the output pad. The
* wiring inside the core comes with the extracted netlist.
cw_in lna_in vss 30f
cw_src src vss 20f
cw_ld ld vss 20f
cw_out rf_out vss 30f
.ends sagpulse_rf
