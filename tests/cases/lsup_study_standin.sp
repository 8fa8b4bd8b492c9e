* ==========================================================================
* lsup_study_standin.sp  Ideal stand-in for avr_lsup_x1
* ==========================================================================

* X follows A after the delay td, at hi times VDDH while A is high and lo
* times VDDH while A is low. The line is matched at both ends, so it halves
* the level that Ex doubles.
.subckt avr_lsup_x1 A X VDD VDDH VSS
Blevel level VSS V = V(VDDH, VSS) * (V(A, VSS) > V(VDD, VSS) / 2 ? hi : lo)
Rsend  level near 50
Tdelay near VSS far VSS Z0=50 TD={td}
Rend   far VSS 50
Ex     X VSS far VSS 2
.ends
