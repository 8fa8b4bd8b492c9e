* ==========================================================================
* qcrit_cell.spice  Extracted-style cell of the critical-charge tests
* ==========================================================================

* n1 has both an NMOS and a PMOS drain, ns an NMOS drain alone and ps a
* PMOS drain alone. X1 is written on two lines and MN2 as a CDL device.
.subckt qcrit_cell A Y VDD VSS
X0 n1 A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u
X1 n1 A VDD VDD sg13_lv_pmos w=0.5u
+ l=0.13u
MN2 ns Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X3 Y n1 ps VDD sg13_lv_pmos w=0.3u l=0.13u
X4 ps n1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X5 Y n1 ns VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 n1 Y 1e-16
.ends qcrit_cell
