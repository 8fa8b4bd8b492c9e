* ==========================================================================
* lef_probe.cdl  Probe cell schematic for the LEF writer tests
* ==========================================================================

.SUBCKT probe A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
