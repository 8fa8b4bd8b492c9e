* ==========================================================================
* powerup_stub_high.sp  Up-converter stand-in, X at VDDH, 10 Mohm load
* ==========================================================================

.subckt avr_lsup_x1 A X VDD VDDH VSS
Vx   VDDH X   0
Rddh VDDH VSS 10meg
.ends
