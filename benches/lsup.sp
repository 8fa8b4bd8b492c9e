* Up-converters, 1.2 V to 3.3 V
* ==========================================================================
* lsup.sp  Up-converter edges into 0.1 pF
* ==========================================================================

* Supplies
Vdd  vdd  0 {vdd}
Vddh vddh 0 {vddh}

* A at VDD level, 100 ps edges, rising at 10 ns and falling at 50 ns
Va a 0 pulse(0 {vdd} 10n 100p 100p 40n 200n)

* avr_lsup_x1
Xlsup_x1 a lsup_x1_x vdd vddh 0 avr_lsup_x1
Clsup_x1 lsup_x1_x 0 0.1p

* avr_lsup_dcvs_x1
Xlsup_dcvs_x1 a lsup_dcvs_x1_x vdd vddh 0 avr_lsup_dcvs_x1
Clsup_dcvs_x1 lsup_dcvs_x1_x 0 0.1p

.control
tran 10p 90n 0 10p

* Thresholds and the 50 % points of A
let a_half     = 0.5 * v(vdd)[0]
let high       = 0.9 * v(vddh)[0]
let low        = 0.1 * v(vddh)[0]
meas tran a_rise when v(a)=a_half rise=1
meas tran a_fall when v(a)=a_half fall=1
let rise_check = a_rise + 20e-9
let fall_check = a_fall + 20e-9

* First sample in a mask, or n where there is none
let n     = length(time)
let index = vector(n)
define first_index(mask) vecmin(index + n * (1 - mask))

* X is sampled 20 ns after each 50 % point of A, so an output that reaches the
* rail and falls back also fails. The times run to the first sample within
* 10 % of the rail, so they read up to one 10 ps step late, and they are
* printed as failed where X never gets there.

* avr_lsup_x1
meas tran lsup_x1_x_high find v(lsup_x1_x) at=rise_check
meas tran lsup_x1_x_low  find v(lsup_x1_x) at=fall_check
let lsup_x1_converts = (lsup_x1_x_high ge high) * (lsup_x1_x_low le low)
echo "lsup_x1_converts = $&lsup_x1_converts"
let k = first_index((time ge a_rise) * (time lt a_fall) * (v(lsup_x1_x) ge high))
set time_ns = failed
if k lt n
  let t_ns = (time[k] - a_rise) * 1e9
  set time_ns = "$&t_ns"
end
echo "lsup_x1_rise_ns = $time_ns"
let k = first_index((time ge a_fall) * (v(lsup_x1_x) le low))
set time_ns = failed
if k lt n
  let t_ns = (time[k] - a_fall) * 1e9
  set time_ns = "$&t_ns"
end
echo "lsup_x1_fall_ns = $time_ns"

* avr_lsup_dcvs_x1
meas tran lsup_dcvs_x1_x_high find v(lsup_dcvs_x1_x) at=rise_check
meas tran lsup_dcvs_x1_x_low  find v(lsup_dcvs_x1_x) at=fall_check
let lsup_dcvs_x1_converts = (lsup_dcvs_x1_x_high ge high) * (lsup_dcvs_x1_x_low le low)
echo "lsup_dcvs_x1_converts = $&lsup_dcvs_x1_converts"
let k = first_index((time ge a_rise) * (time lt a_fall) * (v(lsup_dcvs_x1_x) ge high))
set time_ns = failed
if k lt n
  let t_ns = (time[k] - a_rise) * 1e9
  set time_ns = "$&t_ns"
end
echo "lsup_dcvs_x1_rise_ns = $time_ns"
let k = first_index((time ge a_fall) * (v(lsup_dcvs_x1_x) le low))
set time_ns = failed
if k lt n
  let t_ns = (time[k] - a_fall) * 1e9
  set time_ns = "$&t_ns"
end
echo "lsup_dcvs_x1_fall_ns = $time_ns"
.endc

.end
