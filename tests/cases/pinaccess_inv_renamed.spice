* ==========================================================================
* pinaccess_inv_renamed.spice  Inverter netlist whose input is not the LEF's
* ==========================================================================

.subckt avr_inv_x1 IN Y VDD VSS
X0 Y IN VSS VSS sg13_lv_nmos w=0.8u l=0.13u
X1 Y IN VDD VDD sg13_lv_pmos w=1.43u l=0.13u
.ends avr_inv_x1
