* ==========================================================================
* hardening_latch.cdl  Latch of two cross-coupled inverters
* ==========================================================================

.SUBCKT hardening_latch N1 N2 VDD VSS
MN1 N2 N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP1 N2 N1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2 N1 N2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP2 N1 N2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ENDS
