* ==========================================================================
* lef_probe_badpininfo.cdl  Probe cell schematic, one pin without direction
* ==========================================================================

.SUBCKT probe A Y VDD VSS
*.PININFO A:I Y VDD:B VSS:B
.ENDS
