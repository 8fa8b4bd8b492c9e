* ==========================================================================
* avr_inv_x1.cdl  Inverter schematic
* ==========================================================================

* Sizes give equal rise and fall delay into a fanout of four at tt, 1.20 V,
* 25 C on the schematic (benches/inv_sizing.sp): 46.8 ps each way.
.SUBCKT avr_inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP Y A VDD VDD sg13_lv_pmos w=1.43u l=0.13u ng=1 m=1
.ENDS
