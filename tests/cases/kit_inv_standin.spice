* sg13g2_inv_1 stand-in with made-up wiring
* ==========================================================================
* kit_inv_standin.spice  Stand-in of an extracted kit inverter
* ==========================================================================
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.25p pd=2.16u as=0.25p ps=2.16u w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos ad=0.38p pd=2.92u as=0.38p ps=2.92u w=1.12u l=0.13u
Cw0 A VDD 0.1f
Cw1 A VSS 0.2f
Cw2 A Y 0.05f
Cw3 VDD Y 0.3f
.ends sg13g2_inv_1
