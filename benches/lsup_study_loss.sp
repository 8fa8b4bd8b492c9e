* avr_lsup_x1 ways to a safe state on loss of VDD
* ==========================================================================
* lsup_study_loss.sp  Ways to a safe state on loss of VDD
* ==========================================================================

* The cell carries a sixth port CLRH, which only the clear-input way wires to
* the gate of MNC. The driver sets vth and td for every way.
Vss vss 0 0

* Loss of VDD: both supplies up from the start, A at VDD, VDD falls to 0 in
* 1 us from 2 us with VDDH held. CLRH rises to VDDH in 10 ns once VDD has
* fallen below vth, after a further td.
.param t_clrh = {2u + (1 - vth / vdd) * 1u + td}
Vd_loss d_loss 0 pwl(0 {vdd} 2u {vdd} 3u 0)
Vh_loss h_loss 0 {vddh}
Vc_loss c_loss 0 pwl(0 0 {t_clrh} 0 {t_clrh + 10n} {vddh})
Ea_loss a_loss 0 d_loss 0 1
Xloss   a_loss x_loss d_loss h_loss vss c_loss avr_lsup_x1
Closs   x_loss 0 0.1p

* Both supplies up, A at VSS (a0) or at VDD (a1), CLRH at VSS
Vd_up d_up 0 {vdd}
Vh_a0 h_a0 0 {vddh}
Vh_a1 h_a1 0 {vddh}
Xa0   vss  x_a0 d_up h_a0 vss vss avr_lsup_x1
Xa1   d_up x_a1 d_up h_a1 vss vss avr_lsup_x1
Ca0   x_a0 0 0.1p
Ca1   x_a1 0 0.1p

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

* Loss timed with 5 ns steps, static currents from the same run
tran 1n 20u 0 5n
let x_tenth = v(h_loss)[0] * 0.1
meas tran t_vdd    when v(d_loss)=0.3 fall=1
meas tran x_before find v(x_loss) at=1.9u
let t_x = -1
meas tran t_x      when v(x_loss)=$&x_tenth fall=1 from=1.9u
meas tran x_a0     find v(x_a0) at=20u
meas tran x_a1     find v(x_a1) at=20u
meas tran i_a0     avg  i(vh_a0) from=15u to=20u
meas tran i_a1     avg  i(vh_a1) from=15u to=20u
meas tran x_end    find v(x_loss) at=20u
let na_a0 = -i_a0 * 1e9
let na_a1 = -i_a1 * 1e9
echo "point x_before = $&x_before x_a0 = $&x_a0 x_a1 = $&x_a1 na_a0 = $&na_a0 na_a1 = $&na_a1"

* Where X has not fallen within 20 us, a second run of 1000 s with steps of
* up to 10 s times the leakage alone. Its own VDD crossing is coarse, so the
* crossing of the first run is kept. Vectors belong to the run that made
* them, so the figures carried over are kept as strings.
set t_cross = "$&t_vdd"
set tenth   = "$&x_tenth"
set slow    = 0
if t_x < 0
  set slow = 1
  tran 1 1000 0 10
  let t_x = -1
  meas tran t_x   when v(x_loss)=$tenth fall=1 from=1.9u
  meas tran x_end find v(x_loss) at=1000
end

* The clear time is negative where X falls before VDD reaches 0.3 V, and void
* where cleared is 0.
let cleared  = 0
let clear_ns = 0
if t_x > 0
  let cleared  = 1
  let clear_ns = (t_x - $t_cross) * 1e9
end
echo "point cleared = $&cleared clear_ns = $&clear_ns slow = $slow x_end = $&x_end"
echo "end of run"
.endc

.end
