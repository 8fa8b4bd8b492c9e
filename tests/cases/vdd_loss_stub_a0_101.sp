* ==========================================================================
* vdd_loss_stub_a0_101.sp  Up-converter stand-in, 101 nA with A low
* ==========================================================================

* T counts microseconds from VDD's fall through 0.3 V. X stands at VDDH until
* then and falls linearly to 9 % of VDDH at T = 10.
.subckt avr_lsup_x1 A X VDD VDDH VSS
.param share = 0.09
Bclock 0 T I = v(VDD,VSS) < 0.3 ? 1u : 0
Cclock T 0 1p
Rclock T 0 1e15
Bx     X VSS V = v(VDDH,VSS) * max(1 - (1 - share) * v(T) / 10, 0)

* VDDH current, 101 nA with A low and 99 nA with A high
Biddh  VDDH VSS I = v(A,VSS) > 0.5 * v(VDD,VSS) ? 99n : 101n
.ends
