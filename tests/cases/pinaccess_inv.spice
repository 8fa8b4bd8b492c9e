* ==========================================================================
* pinaccess_inv.spice  Inverter netlist with the LEF's pins as ports
* ==========================================================================

.subckt avr_inv_x1 A Y VDD
+ VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.43u l=0.13u
.ends avr_inv_x1
