* ==========================================================================
* lsup_stub_rise89.sp  Up-converter stand-in, 89 % at 20 ns on the rise
* ==========================================================================

* S is X as a share of VDDH. It ramps linearly from each 50 % point of A, so
* that X stands at 89 % of VDDH 20 ns after the rise and at 9 % 20 ns
* after the fall.
.subckt avr_lsup_x1 A X VDD VDDH VSS
.param rise_ramp = {20n / 0.89}
.param fall_ramp = {20n / 0.91}
Bramp 0 S I = v(A,VSS) > 0.5 * v(VDD,VSS) ? (v(S) < 1 ? 1 / rise_ramp : 0) : (v(S) > 0 ? -1 / fall_ramp : 0)
Cramp S 0 1
Rramp S 0 1e15
Bx    X VSS V = v(VDDH,VSS) * min(max(v(S), 0), 1)
.ends
