* ==========================================================================
* hardening_probes.cdl  Schematics of the drawn hardening probes
* ==========================================================================

* rings, runs and contacts alone
.SUBCKT probe VDD VSS
.ENDS

* three inverters in a ring
.SUBCKT ring3 N1 N2 N3 VDD VSS
MN1 N2 N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP1 N2 N1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2 N3 N2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP2 N3 N2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN3 N1 N3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP3 N1 N3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ENDS

* four inverters in a ring, so N1 and N3 hold one value and N2 and N4 the other
.SUBCKT ring4 N1 N2 N3 N4 VDD VSS
MN1 N2 N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP1 N2 N1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN2 N3 N2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP2 N3 N2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN3 N4 N3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP3 N4 N3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN4 N1 N4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP4 N1 N4 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ENDS

* current mirror on a diode-connected device
.SUBCKT mirror IN OUT VSS
MD IN IN VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
MM OUT IN VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
.ENDS
