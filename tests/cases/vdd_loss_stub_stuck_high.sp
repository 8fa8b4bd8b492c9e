* ==========================================================================
* vdd_loss_stub_stuck_high.sp  Up-converter stand-in, X held at VDDH, 99 nA
* ==========================================================================

.subckt avr_lsup_x1 A X VDD VDDH VSS
Vx     VDDH X 0
Biddh  VDDH VSS I = 99n
.ends
