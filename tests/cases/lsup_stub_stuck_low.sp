* ==========================================================================
* lsup_stub_stuck_low.sp  Up-converter stand-in, X held at VSS
* ==========================================================================

.subckt avr_lsup_x1 A X VDD VDDH VSS
Vx X VSS 0
.ends
