* Hand-written converter check, edges
* ==========================================================================
* lsup_compare_check.sp  Second simulation of the converter comparison
* ==========================================================================

* The test puts the kit's models, the temperature and the parameters vdd and
* vddh in front, and the cell with its detector port in cell.spice. The cell
* toggles every 30 ns for the waveform. lsup_compare_hold.sp holds it for the
* settled currents in a run of its own, so that neither run carries a copy
* that only the other reads.
.include cell.spice

* A rises at 5 ns, falls at 35.1 ns and rises at 65 ns
Vde  vde  0 {vdd}
Vhe  vhe  0 {vddh}
Vke  vke  0 {vddh}
Vae  ae   0 pulse(0 {vdd} 5n 0.1n 0.1n 30n 60n)
Xe   ae xe vde vhe 0 vke avr_lsup_x1
Cle  xe   0 100f

.control
tran 10p 100n 0 10p
set wr_singlescale
set wr_vecnames
wrdata lsup_compare_check.txt v(ae) v(xe)
.endc

.end
