* ==========================================================================
* lsup_compare_standin.sp  Behavioural stand-in for the compared converters
* ==========================================================================

* X follows A after the delay td, at hi times VDDH while A is high and lo
* times VDDH while A is low. The line is matched at both ends, so it halves
* the level that Ex doubles. VDDH gives leak1 amperes while A is high and
* leak0 while A is low. MD1 stands for the detector's top diode and draws
* about (VDDH - 1 V) / rdet through Rdet.
.subckt avr_lsup_x1 A X VDD VDDH VSS
Blevel level VSS V = V(VDDH, VSS) * (V(A, VSS) > V(VDD, VSS) / 2 ? hi : lo)
Rsend  level near 50
Tdelay near VSS far VSS Z0=50 TD={td}
Rend   far VSS 50
Ex     X VSS far VSS 2
Bleak  VDDH VSS I = V(A, VSS) > V(VDD, VSS) / 2 ? leak1 : leak0
MD1    VDDH VDDH VMID VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
Rdet   VMID VSS {rdet}
.ends
