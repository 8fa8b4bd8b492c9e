* Up-converters on loss of VDD
* ==========================================================================
* vdd_loss.sp  Up-converter output on loss of VDD, static VDDH current
* ==========================================================================

* VDD and A fall together from the corner's VDD to 0 in 1 us, starting at
* 5 us, while VDDH is held. The static currents come from two more
* instances that hold A at 0 and at VDD with both supplies up.
Vddh     vddh     0 {vddh}
Vdd_up   vdd_up   0 {vdd}
Vdd_loss vdd_loss 0 pwl(0 {vdd} 5u {vdd} 6u 0)

* avr_lsup_x1, VDD lost with A = 1
Xlsup_x1_loss vdd_loss lsup_x1_x vdd_loss vddh 0 avr_lsup_x1

* avr_lsup_dcvs_x1, VDD lost with A = 1
Xlsup_dcvs_x1_loss vdd_loss lsup_dcvs_x1_x vdd_loss vddh 0 avr_lsup_dcvs_x1

* avr_lsup_x1, A = 0 and A = 1 with both supplies up
Vddh_lsup_x1_a0 vddh lsup_x1_vddh_a0 0
Vddh_lsup_x1_a1 vddh lsup_x1_vddh_a1 0
Xlsup_x1_a0 0      lsup_x1_x_a0 vdd_up lsup_x1_vddh_a0 0 avr_lsup_x1
Xlsup_x1_a1 vdd_up lsup_x1_x_a1 vdd_up lsup_x1_vddh_a1 0 avr_lsup_x1

* avr_lsup_dcvs_x1, A = 0 and A = 1 with both supplies up
Vddh_lsup_dcvs_x1_a0 vddh lsup_dcvs_x1_vddh_a0 0
Vddh_lsup_dcvs_x1_a1 vddh lsup_dcvs_x1_vddh_a1 0
Xlsup_dcvs_x1_a0 0      lsup_dcvs_x1_x_a0 vdd_up lsup_dcvs_x1_vddh_a0 0 avr_lsup_dcvs_x1
Xlsup_dcvs_x1_a1 vdd_up lsup_dcvs_x1_x_a1 vdd_up lsup_dcvs_x1_vddh_a1 0 avr_lsup_dcvs_x1

.control
tran 10n 30u 0 10n

* VDD's crossing of 0.3 V and the limit on X
meas tran vdd_gone when v(vdd_loss)=0.3 fall=1
let low = 0.1 * v(vddh)[0]

* avr_lsup_x1: time from VDD's crossing to X below the limit, 0 where X is
* below it already
meas tran lsup_x1_x_at_gone find v(lsup_x1_x) at=vdd_gone
let n     = length(time)
let index = vector(n)
let k = vecmin(index + n * (1 - (time ge vdd_gone) * (v(lsup_x1_x) le low)))
set clear_us = failed
if k lt n
  let t_us = (time[k] - vdd_gone) * 1e6
  set clear_us = "$&t_us"
end
echo "lsup_x1_clear_us = $clear_us"
meas tran lsup_x1_i_a0 avg i(Vddh_lsup_x1_a0) from=28u to=30u
meas tran lsup_x1_i_a1 avg i(Vddh_lsup_x1_a1) from=28u to=30u
let iddh_a0_na = lsup_x1_i_a0 * 1e9
let iddh_a1_na = lsup_x1_i_a1 * 1e9
let iddh_na    = max(iddh_a0_na, iddh_a1_na)
echo "lsup_x1_iddh_a0_na = $&iddh_a0_na"
echo "lsup_x1_iddh_a1_na = $&iddh_a1_na"
echo "lsup_x1_iddh_na = $&iddh_na"

* avr_lsup_dcvs_x1
meas tran lsup_dcvs_x1_x_at_gone find v(lsup_dcvs_x1_x) at=vdd_gone
let n     = length(time)
let index = vector(n)
let k = vecmin(index + n * (1 - (time ge vdd_gone) * (v(lsup_dcvs_x1_x) le low)))
set clear_us = failed
if k lt n
  let t_us = (time[k] - vdd_gone) * 1e6
  set clear_us = "$&t_us"
end
echo "lsup_dcvs_x1_clear_us = $clear_us"
meas tran lsup_dcvs_x1_i_a0 avg i(Vddh_lsup_dcvs_x1_a0) from=28u to=30u
meas tran lsup_dcvs_x1_i_a1 avg i(Vddh_lsup_dcvs_x1_a1) from=28u to=30u
let iddh_a0_na = lsup_dcvs_x1_i_a0 * 1e9
let iddh_a1_na = lsup_dcvs_x1_i_a1 * 1e9
let iddh_na    = max(iddh_a0_na, iddh_a1_na)
echo "lsup_dcvs_x1_iddh_a0_na = $&iddh_a0_na"
echo "lsup_dcvs_x1_iddh_a1_na = $&iddh_a1_na"
echo "lsup_dcvs_x1_iddh_na = $&iddh_na"
.endc

.end
