* ==========================================================================
* avr_lsup_dcvs_x1.cdl  DCVS up-converter schematic, A at VDD, X at VDDH
* ==========================================================================

.SUBCKT avr_lsup_dcvs_x1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B

* input inverter, 1.2 V
MNI INB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPI INB A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* Q side: cross-coupled PMOS from VDDH
MP1 Q QB VDDH VDDH sg13_hv_pmos w=0.3u l=1.0u ng=1 m=1
MN1 Q INB VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1

* QB side
MP2 QB Q VDDH VDDH sg13_hv_pmos w=0.3u l=1.0u ng=1 m=1
MN2 QB A VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1

* VDD-loss clear, as in avr_lsup_x1
MD1 VDDH VDDH VMID VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 m=1
MD2 VMID VMID VLIM VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 m=1
MPD CLR A VLIM VDDH sg13_hv_pmos w=0.3u l=2.0u ng=1 m=1
MND CLR A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MNC Q CLR VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1

* MCR holds charge on VLIM so that CLR rises at -40 C, where the diodes
* carry almost no current.
MCR VSS VLIM VSS VSS sg13_hv_nmos w=1.5u l=2.0u ng=1 m=1

* output inverter, X = !QB
MPO X QB VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1 m=1
MNO X QB VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
.ENDS
