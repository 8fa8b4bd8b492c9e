* avr_lsup_x1 static VDDH current against VDD
* ==========================================================================
* lsup_detector_static.sp  Static VDDH current of the detector against VDD
* ==========================================================================

* Both supplies up, A at VSS (a0) or at VDD (a1). The driver sets vdd_low,
* vdd_high and vdd_step, and VDD is swept between them by a DC sweep.
Vss   vss  0 0
Vd    d    0 {vdd}
Vh_a0 h_a0 0 {vddh}
Vh_a1 h_a1 0 {vddh}
Xa0   vss x_a0 d h_a0 vss vss avr_lsup_x1
Xa1   d   x_a1 d h_a1 vss vss avr_lsup_x1

.control
* OSDI models
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10

dc Vd $vdd_low $vdd_high $vdd_step

* Current into each cell, positive, and the lowest X of the high state and
* the highest X of the low state over the sweep
let na_a0 = -i(vh_a0) * 1e9
let na_a1 = -i(vh_a1) * 1e9
let max_a0 = vecmax(na_a0)
let max_a1 = vecmax(na_a1)
let x_high = vecmin(v(x_a1))
let x_low  = vecmax(v(x_a0))
echo "point max_a0 = $&max_a0 max_a1 = $&max_a1 x_high = $&x_high x_low = $&x_low"
echo "end of run"
.endc

.end
