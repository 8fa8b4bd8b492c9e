* Up-converters, static VDDH current when hot
* ==========================================================================
* lsup_hot.sp  Up-converter static VDDH current against VDD
* ==========================================================================

* Both supplies up, A at VSS or at VDD. Each instance draws VDDH through its
* own source, and VDD is swept from vdd_low to vdd_high by a DC sweep that
* the driver sets.
Vdd  vdd  0 {vdd}
Vddh vddh 0 {vddh}

* avr_lsup_x1
Vddh_lsup_x1_a0 lsup_x1_h0 0 {vddh}
Vddh_lsup_x1_a1 lsup_x1_h1 0 {vddh}
Xlsup_x1_a0 0   lsup_x1_x0 vdd lsup_x1_h0 0 avr_lsup_x1
Xlsup_x1_a1 vdd lsup_x1_x1 vdd lsup_x1_h1 0 avr_lsup_x1

* avr_lsup_dcvs_x1
Vddh_lsup_dcvs_x1_a0 lsup_dcvs_x1_h0 0 {vddh}
Vddh_lsup_dcvs_x1_a1 lsup_dcvs_x1_h1 0 {vddh}
Xlsup_dcvs_x1_a0 0   lsup_dcvs_x1_x0 vdd lsup_dcvs_x1_h0 0 avr_lsup_dcvs_x1
Xlsup_dcvs_x1_a1 vdd lsup_dcvs_x1_x1 vdd lsup_dcvs_x1_h1 0 avr_lsup_dcvs_x1

.control
dc Vdd $vdd_low $vdd_high $vdd_step
let vddh_volts = vecmax(v(vddh))
let points     = length(v(vdd))
echo "points = $&points"

* The current into each instance is positive. X is given as a share of
* VDDH: the lowest over the sweep with A high, the highest with A low.

* avr_lsup_x1
let lsup_x1_na_a0 = -i(Vddh_lsup_x1_a0) * 1e9
let lsup_x1_na_a1 = -i(Vddh_lsup_x1_a1) * 1e9
let lsup_x1_iddh_a0_na = vecmax(lsup_x1_na_a0)
let lsup_x1_iddh_a1_na = vecmax(lsup_x1_na_a1)
let lsup_x1_x_high = vecmin(v(lsup_x1_x1)) / vddh_volts
let lsup_x1_x_low  = vecmax(v(lsup_x1_x0)) / vddh_volts
echo "lsup_x1_iddh_a0_na = $&lsup_x1_iddh_a0_na"
echo "lsup_x1_iddh_a1_na = $&lsup_x1_iddh_a1_na"
echo "lsup_x1_x_high = $&lsup_x1_x_high"
echo "lsup_x1_x_low = $&lsup_x1_x_low"

* avr_lsup_dcvs_x1
let lsup_dcvs_x1_na_a0 = -i(Vddh_lsup_dcvs_x1_a0) * 1e9
let lsup_dcvs_x1_na_a1 = -i(Vddh_lsup_dcvs_x1_a1) * 1e9
let lsup_dcvs_x1_iddh_a0_na = vecmax(lsup_dcvs_x1_na_a0)
let lsup_dcvs_x1_iddh_a1_na = vecmax(lsup_dcvs_x1_na_a1)
let lsup_dcvs_x1_x_high = vecmin(v(lsup_dcvs_x1_x1)) / vddh_volts
let lsup_dcvs_x1_x_low  = vecmax(v(lsup_dcvs_x1_x0)) / vddh_volts
echo "lsup_dcvs_x1_iddh_a0_na = $&lsup_dcvs_x1_iddh_a0_na"
echo "lsup_dcvs_x1_iddh_a1_na = $&lsup_dcvs_x1_iddh_a1_na"
echo "lsup_dcvs_x1_x_high = $&lsup_dcvs_x1_x_high"
echo "lsup_dcvs_x1_x_low = $&lsup_dcvs_x1_x_low"
.endc

.end
