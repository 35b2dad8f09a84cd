sagpulse_rf load on core_en at one level
.include dut.spice
.include enable_level.spice

.param channel = 2
.param fc = {3993.6e6 + 499.2e6*(channel - 2)}
.csparam channel = {channel}
.csparam fc = {fc}

* SUPPLIES
vdda vdda 0 {vdd}

* CONTROL
ven core_en 0 dc {enable_level} ac 1
vref_en ref_en 0 {enable_level}
vhold hold 0 {enable_level}
vsel1 sel1 0 {channel == 1 ? vdd : 0}
vsel3 sel3 0 {channel == 3 ? vdd : 0}

* PORTS
rsrc rf_in 0 50
rload rf_out 0 50
cmixer rf_out 0 100f

.nodeset v(xdut.xcore.vref)=0.6 v(xdut.xcore.vb)=0.6

.control
ac lin 1 100meg 100meg
let load = -imag(i(ven)) / (2*pi*100e6)
print load > enable_load.txt
.endc
.end
