* ==========================================================================
* lsup_stub_stuck_high.sp  Up-converter stand-in, X held at VDDH
* ==========================================================================

.subckt avr_lsup_x1 A X VDD VDDH VSS
Vx VDDH X 0
.ends
