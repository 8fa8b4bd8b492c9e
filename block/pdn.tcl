# ==============================================================================
# pdn.tcl  Power grid of the block avrel_pipe
# ==============================================================================

# supplies
add_global_connection -net VDD  -pin_pattern {^VDD$}  -power
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
add_global_connection -net VSS  -pin_pattern {^VSS$}  -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDH
define_pdn_grid -name core -voltage_domains CORE -pins TopMetal1

# rails and the VDDH track at each row's mid-height
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal3 -width 0.42 -pitch 9.24 -offset 4.62 -nets VDDH

# vertical stripes, one for each supply
add_pdn_stripe -grid core -layer TopMetal1 -width 1.64 -spacing 1.64 -pitch 19.68 -offset 4.92 \
  -nets {VDD VSS VDDH}

add_pdn_connect -grid core -layers {Metal1 TopMetal1}
add_pdn_connect -grid core -layers {Metal3 TopMetal1}
