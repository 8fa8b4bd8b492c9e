* ==========================================================================
* avr_tie.cdl  Tie cell schematic
* ==========================================================================

* Each gate is held by the other device's drain, so no gate meets a rail.
.SUBCKT avr_tie HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN LO HI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP HI LO VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ENDS
