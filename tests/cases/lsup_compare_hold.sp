* Hand-written converter check, settled currents
* ==========================================================================
* lsup_compare_hold.sp  Settled states of the converter comparison check
* ==========================================================================

* The test puts the kit's models, the temperature and the parameters vdd and
* vddh in front, and the cell with its detector port in cell.spice. The cell
* toggles every 2 us for the settled currents.
.include cell.spice

* A high from 5 ns to 2005 ns, then low
Vds  vds  0 {vdd}
Vhs  vhs  0 {vddh}
Vks  vks  0 {vddh}
Vas  as   0 pulse(0 {vdd} 5n 0.1n 0.1n 2000n 4000n)
Xs   as xs vds vhs 0 vks avr_lsup_x1
Cls  xs   0 100f

.control
tran 2n 4010n 0 2n
meas tran xs_a1 find v(xs) at=2000n
meas tran xs_a0 find v(xs) at=4000n
meas tran is_a1 avg i(vhs) from=1500n to=2000n
meas tran is_a0 avg i(vhs) from=3500n to=4000n
let hand_na_a1 = -is_a1 * 1e9
let hand_na_a0 = -is_a0 * 1e9
echo "hand_x_a1 = $&xs_a1"
echo "hand_x_a0 = $&xs_a0"
echo "hand_na_a1 = $&hand_na_a1"
echo "hand_na_a0 = $&hand_na_a0"
.endc

.end
