* Hand-written converter check, edges and settled currents
* ==========================================================================
* lsup_compare_check.sp  Second simulation of the converter comparison
* ==========================================================================

* The test puts the kit's models, the temperature and the parameters vdd and
* vddh in front, and the cell with its detector port in cell.spice. Copy e
* toggles every 30 ns for the waveform, and copy s every 2 us for the
* settled currents. Each copy has its own supplies.
.include cell.spice

* copy e: A rises at 5 ns, falls at 35.1 ns and rises at 65 ns
Vde  vde  0 {vdd}
Vhe  vhe  0 {vddh}
Vke  vke  0 {vddh}
Vae  ae   0 pulse(0 {vdd} 5n 0.1n 0.1n 30n 60n)
Xe   ae xe vde vhe 0 vke avr_lsup_x1
Cle  xe   0 100f

* copy s: A high from 5 ns to 2005 ns, then low
Vds  vds  0 {vdd}
Vhs  vhs  0 {vddh}
Vks  vks  0 {vddh}
Vas  as   0 pulse(0 {vdd} 5n 0.1n 0.1n 2000n 4000n)
Xs   as xs vds vhs 0 vks avr_lsup_x1
Cls  xs   0 100f

.control
tran 10p 100n 0 10p
set wr_singlescale
set wr_vecnames
wrdata lsup_compare_check.txt v(ae) v(xe)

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
