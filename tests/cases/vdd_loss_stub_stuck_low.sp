* ==========================================================================
* vdd_loss_stub_stuck_low.sp  Up-converter stand-in, X held at VSS, 99 nA
* ==========================================================================

.subckt avr_lsup_x1 A X VDD VDDH VSS
Vx     X VSS 0
Biddh  VDDH VSS I = 99n
.ends
