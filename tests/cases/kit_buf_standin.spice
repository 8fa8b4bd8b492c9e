* sg13g2_buf_2 stand-in with made-up wiring
* ==========================================================================
* kit_buf_standin.spice  Stand-in of an extracted kit buffer
* ==========================================================================
.subckt sg13g2_buf_2 X A VDD VSS
X0 n1 A VSS VSS sg13_lv_nmos ad=0.2p pd=1.9u as=0.1p ps=1.1u w=0.64u l=0.13u
X1 n1 A VDD VDD sg13_lv_pmos ad=0.3p pd=2.6u as=0.2p ps=1.5u w=1u l=0.13u
X2 X n1 VSS VSS sg13_lv_nmos ad=0.14p pd=1.1u as=0.25p ps=2.1u w=0.74u l=0.13u
X3 VDD n1 X VDD sg13_lv_pmos ad=0.2p pd=1.5u as=0.21p ps=1.5u w=1.12u l=0.13u
Cw0 A n1 0.25f
Cw1 X n1 0.5f
Cw2 VSS X 0.2f
.ends sg13g2_buf_2
