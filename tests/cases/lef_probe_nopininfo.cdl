* ==========================================================================
* lef_probe_nopininfo.cdl  Probe cell schematic without pin directions
* ==========================================================================

.SUBCKT probe A Y VDD VSS
.ENDS
