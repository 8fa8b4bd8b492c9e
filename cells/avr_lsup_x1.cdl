* ==========================================================================
* avr_lsup_x1.cdl  PSLC up-converter schematic, A at VDD, X at VDDH
* ==========================================================================

.SUBCKT avr_lsup_x1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B

* input inverter, 1.2 V
MNI INB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPI INB A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* Q side: latch PMOS at VDDH, input PMOS at Q
MP3 N1 QB VDDH VDDH sg13_hv_pmos w=0.3u l=1.0u ng=1 m=1
MP1 Q INB N1 VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MN1 Q INB VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1

* QB side
MP4 N2 Q VDDH VDDH sg13_hv_pmos w=0.3u l=1.0u ng=1 m=1
MP2 QB A N2 VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MN2 QB A VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1

* VDD-loss clear: VLIM sits two NMOS thresholds below VDDH, so MPD is off
* while A is at VDD and CLR rises only when A is low. With VDD lost, A and
* INB are both low and MNC pulls Q to VSS, so QB rises and X falls.
* The diodes are longer than the minimum and MPD is 2 um long, which keeps
* the weak-inversion current of MPD with A high at 125 C below 10 nA while
* VLIM stays high enough at -40 C to clear within 10 us.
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
