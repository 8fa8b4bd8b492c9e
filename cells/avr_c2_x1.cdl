* ==========================================================================
* avr_c2_x1.cdl  Interlocked C-element schematic, Y = A.B + Y.(A + B)
* ==========================================================================

* N1 to N4 are the four state nodes. N1 and N3 hold !Y, N2 and N4 hold Y.
* Each node is pulled up by a keeper gated from the node before it and
* pulled down by a keeper gated from the node after it, so one disturbed
* node is restored by the other three. The sizes are those of the topology
* study in doc/c2.rst.
.SUBCKT avr_c2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B

* input stacks on N1
MPA1 PS1 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPB1 N1 B PS1 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNA1 N1 A NS1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MNB1 NS1 B VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1

* input stacks on N3
MPA3 PS3 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPB3 N3 B PS3 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNA3 N3 A NS3 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MNB3 NS3 B VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1

* interlocked keepers; the NMOS are long so that the PMOS stacks write
* against them at the slow corner
MK1P N1 N4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MK1N N1 N2 VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
MK2P N2 N1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MK2N N2 N3 VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
MK3P N3 N2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MK3N N3 N4 VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
MK4P N4 N3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MK4N N4 N1 VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1

* guard gate: Y moves only when N1 and N3 agree
MGP1 GP N1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
MGP3 Y N3 GP VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
MGN1 Y N1 GN VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MGN3 GN N3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1

* keeper of Y while the guard gate is off
MYP YB Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MYN YB Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MFP Y YB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFN Y YB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ENDS
