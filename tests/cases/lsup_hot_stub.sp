* ==========================================================================
* lsup_hot_stub.sp  Up-converter stand-in with a set static current
* ==========================================================================

* The test replaces both currents, in nA, before each run. X follows A at
* VDDH, and the current from VDDH to VSS depends on the state of A only.
.param current_a0 = 0
.param current_a1 = 0
.subckt avr_lsup_x1 A X VDD VDDH VSS
Bstatic VDDH VSS I = v(A,VSS) > 0.5 * v(VDD,VSS) ? current_a1 * 1e-9 : current_a0 * 1e-9
Bx      X    VSS V = v(A,VSS) > 0.5 * v(VDD,VSS) ? v(VDDH,VSS) : 0
.ends
