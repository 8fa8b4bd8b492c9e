* ==========================================================================
* powerup_stub_leaky.sp  Up-converter stand-in, X at 4.37 %, 52.5 nA
* ==========================================================================

.subckt avr_lsup_x1 A X VDD VDDH VSS
Bx   X    VSS V = 0.0437 * v(VDDH,VSS)
Iddh VDDH VSS 52.5n
.ends
