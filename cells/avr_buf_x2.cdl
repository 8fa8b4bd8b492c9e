* ==========================================================================
* avr_buf_x2.cdl  Buffer schematic, two inverter stages
* ==========================================================================

* The output stage is two fingers of avr_inv_x1's devices, twice its drive.
* The input stage is avr_inv_x1 with a 1.50 um PMOS, which brings the rise
* and fall delays into a fanout of four of the buffer's own input level at
* tt, 1.20 V, 25 C on the schematic (benches/buf_sizing.sp): 71.6 ps rising
* and 72.4 ps falling.
.SUBCKT avr_buf_x2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B

* input stage
MN1 N1 A VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP1 N1 A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1

* output stage, two fingers
MN2A X N1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MN2B X N1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP2A X N1 VDD VDD sg13_lv_pmos w=1.43u l=0.13u ng=1 m=1
MP2B X N1 VDD VDD sg13_lv_pmos w=1.43u l=0.13u ng=1 m=1
.ENDS
