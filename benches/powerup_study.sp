* avr_lsup_x1 power-up, supply order and loss of VDD
* ==========================================================================
* powerup_study.sp  Power-up, supply order and loss of VDD
* ==========================================================================

* Each case has its own cell and VDDH source, so one transient of 10 ms runs
* every case. Steps are kept to 1 us and the slow ramps take 100 us, because
* 20 us steps, and 10 us ramps of VDD, stopped some runs on a timestep too
* small. Currents are averaged over 0.9 ms, because one point of a 20 us step
* read 22 nA where the average read 2.8 nA. The loss of VDD is timed in a
* second transient with 5 ns steps, because 1 us steps moved it by 40 ns.
Vss vss 0 0

* VDDH first: a 100 us ramp from 1 us with VDD at 0, then VDD from 5 ms.
* A stays at VSS in up0 and follows VDD in up1.
Vd_up  d_up  0 pwl(0 0 5m 0 5.1m {vdd})
Vh_up0 h_up0 0 pwl(0 0 1u 0 101u {vddh})
Vh_up1 h_up1 0 pwl(0 0 1u 0 101u {vddh})
Ea_up1 a_up1 0 d_up 0 1
Xup0   vss   x_up0 d_up h_up0 vss avr_lsup_x1
Xup1   a_up1 x_up1 d_up h_up1 vss avr_lsup_x1
Cup0   x_up0 0 0.1p
Cup1   x_up1 0 0.1p

* VDDH first with a 100 ns ramp, VDD held at 0
Vh_fast h_fast 0 pwl(0 0 1u 0 1.1u {vddh})
Xfast   vss x_fast vss h_fast vss avr_lsup_x1
Cfast   x_fast 0 0.1p

* VDD first: 100 us ramps, VDD from 1 us and VDDH from 1 ms, A at VSS
* (first0) or at VDD (first1)
Vd_first  d_first  0 pwl(0 0 1u 0 101u {vdd})
Vh_first0 h_first0 0 pwl(0 0 1m 0 1.1m {vddh})
Vh_first1 h_first1 0 pwl(0 0 1m 0 1.1m {vddh})
Ea_first1 a_first1 0 d_first 0 1
Xfirst0   vss      x_first0 d_first h_first0 vss avr_lsup_x1
Xfirst1   a_first1 x_first1 d_first h_first1 vss avr_lsup_x1
Cfirst0   x_first0 0 0.1p
Cfirst1   x_first1 0 0.1p

* Loss of VDD: both supplies up from the start, A at VDD, VDD falls to 0 in
* 1 us from 2 us with VDDH held
Vd_loss d_loss 0 pwl(0 {vdd} 2u {vdd} 3u 0)
Vh_loss h_loss 0 {vddh}
Ea_loss a_loss 0 d_loss 0 1
Xloss   a_loss x_loss d_loss h_loss vss avr_lsup_x1
Closs   x_loss 0 0.1p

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

tran 10n 10m 0 1u

* VDDH up, VDD at 0
meas tran up_x     find v(x_up0)     at=4.9m
meas tran up_q     find v(xup0.q)    at=4.9m
meas tran up_qb    find v(xup0.qb)   at=4.9m
meas tran up_clr   find v(xup0.clr)  at=4.9m
meas tran up_i     avg  i(vh_up0)    from=4m to=4.9m
meas tran fast_x   find v(x_fast)    at=4.9m
meas tran fast_qb  find v(xfast.qb)  at=4.9m
meas tran fast_i   avg  i(vh_fast)   from=4m to=4.9m

* Both supplies up, in either order
meas tran up0_x    find v(x_up0)     at=9.9m
meas tran up0_i    avg  i(vh_up0)    from=9m to=9.9m
meas tran up1_x    find v(x_up1)     at=9.9m
meas tran up1_i    avg  i(vh_up1)    from=9m to=9.9m
meas tran up1_vlim find v(xup1.vlim) at=9.9m
meas tran first0_x find v(x_first0)  at=9.9m
meas tran first1_x find v(x_first1)  at=9.9m

* Loss of VDD, settled
meas tran loss_x0  find v(x_loss)    at=1.9u
meas tran loss_x   find v(x_loss)    at=9.9m
meas tran loss_i   avg  i(vh_loss)   from=9m to=9.9m

* Currents in nA, drawn from VDDH
let up_na    = -up_i * 1e9
let fast_na  = -fast_i * 1e9
let up0_na   = -up0_i * 1e9
let up1_na   = -up1_i * 1e9
let loss_na  = -loss_i * 1e9
echo "point up_x = $&up_x up_q = $&up_q up_qb = $&up_qb up_clr = $&up_clr up_na = $&up_na fast_x = $&fast_x fast_qb = $&fast_qb fast_na = $&fast_na"
echo "point up0_x = $&up0_x up0_na = $&up0_na up1_x = $&up1_x up1_na = $&up1_na up1_vlim = $&up1_vlim first0_x = $&first0_x first1_x = $&first1_x"
echo "point loss_x0 = $&loss_x0 loss_x = $&loss_x loss_na = $&loss_na"

* Loss of VDD, timed
tran 1n 6u 0 5n
let x_tenth = v(h_loss)[0] * 0.1
meas tran t_vdd    when v(d_loss)=0.3 fall=1
let t_x = -1
let vdd_x = -1
meas tran t_x      when v(x_loss)=$&x_tenth fall=1 from=1.9u
meas tran vdd_x    find v(d_loss) when v(x_loss)=$&x_tenth fall=1 from=1.9u

* The clear time is negative where X falls before VDD reaches 0.3 V, and it
* and vdd_x are void where cleared is 0.
let cleared = 0
let clear_ns = 0
if t_x > 0
  let cleared = 1
  let clear_ns = (t_x - t_vdd) * 1e9
end
echo "point cleared = $&cleared clear_ns = $&clear_ns vdd_x = $&vdd_x"
echo "end of run"
.endc

.end
