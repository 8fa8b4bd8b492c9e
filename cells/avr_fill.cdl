* ==========================================================================
* avr_fill.cdl  Fill cell schematic
* ==========================================================================

.SUBCKT avr_fill VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
