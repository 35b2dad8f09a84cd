# KIT FILES
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# NETLIST
read_verilog build/seq/sagpulse_seq.v
link_design sagpulse_seq

# SUPPLIES
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# CDL IN THE KIT'S PIN ORDER
write_cdl -masters $kit/spice/sg13g2_stdcell.spice build/seq/sagpulse_seq.cdl
