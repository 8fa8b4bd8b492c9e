* Up-converters at power-up, VDD at 0
* ==========================================================================
* powerup.sp  Up-converter output and VDDH current at power-up
* ==========================================================================

* VDD and A held at 0, VDDH ramped from 0 in 10 us and settled for 90 us
Vdd  vdd  0 0
Va   a    0 0
Vddh vddh 0 pwl(0 0 10u {vddh})

* Each converter draws VDDH through its own ammeter, whose current is positive
* into the cell.

* avr_lsup_x1
Vddh_lsup_x1 vddh lsup_x1_vddh 0
Xlsup_x1 a lsup_x1_x vdd lsup_x1_vddh 0 avr_lsup_x1

* avr_lsup_dcvs_x1
Vddh_lsup_dcvs_x1 vddh lsup_dcvs_x1_vddh 0
Xlsup_dcvs_x1 a lsup_dcvs_x1_x vdd lsup_dcvs_x1_vddh 0 avr_lsup_dcvs_x1

.control
tran 10n 100u

* Worst over the converters, from a start below any figure
let none    = -1e30
let x_share = none
let iddh_na = none

* Settled figures, averaged over the last 10 us
meas tran vddh_settled avg v(vddh) from=90u to=100u

* avr_lsup_x1
meas tran lsup_x1_x_settled avg v(lsup_x1_x)    from=90u to=100u
meas tran lsup_x1_i_settled avg i(Vddh_lsup_x1) from=90u to=100u
let share      = lsup_x1_x_settled / vddh_settled
let current_na = lsup_x1_i_settled * 1e9
if share gt x_share
  let x_share = share
end
if current_na gt iddh_na
  let iddh_na = current_na
end

* avr_lsup_dcvs_x1
meas tran lsup_dcvs_x1_x_settled avg v(lsup_dcvs_x1_x)    from=90u to=100u
meas tran lsup_dcvs_x1_i_settled avg i(Vddh_lsup_dcvs_x1) from=90u to=100u
let share      = lsup_dcvs_x1_x_settled / vddh_settled
let current_na = lsup_dcvs_x1_i_settled * 1e9
if share gt x_share
  let x_share = share
end
if current_na gt iddh_na
  let iddh_na = current_na
end

echo "x_share = $&x_share"
echo "iddh_na = $&iddh_na"
.endc

.end
