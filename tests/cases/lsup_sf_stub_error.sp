* ==========================================================================
* lsup_sf_stub_error.sp  Up-converter stand-in that ngspice refuses
* ==========================================================================

* The subcircuit that it calls exists nowhere, so ngspice stops with an error.
.subckt avr_lsup_x1 A X VDD VDDH VSS
Xmissing A X VSS no_such_cell
.ends
