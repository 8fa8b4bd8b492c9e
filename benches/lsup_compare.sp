* Up-converter comparison, one VDD sweep
* ==========================================================================
* lsup_compare.sp  Edges, energy and settled currents against VDD
* ==========================================================================

* The driver places the cell as Xdut with 0.1 pF on x and sets vdds, the VDD
* values of the sweep. The detector's top diode is fed from vddhd.
Vdd  vdd   0 {vdd}
Vddh vddh  0 {vddh}
Vdet vddhd 0 {vddh}
Vss  vss   0 0

* A in straight ramps of 100 ps from VSS. The edge run takes the first
* pattern (rise at 10 ns, fall at 50 ns, rise at 90 ns), and the hold run,
* with hold at 960 ns, the second (rise at 10 ns, fall at 1010 ns, rise at
* 2010 ns).
.param hold = 0
Va a 0 pwl(0 0 10n 0 10.1n {vdd} {50n + hold} {vdd} {50.1n + hold} 0
+          {90n + 2 * hold} 0 {90.1n + 2 * hold} {vdd})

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

foreach v $vdds

  * ----------------------------------------------------------------------
  * Edge run, steps of at most 10 ps
  * ----------------------------------------------------------------------
  alterparam vdd = $v
  alterparam hold = 0
  reset
  tran 10p 130n 0 10p

  * thresholds and the 50 % points of A
  let vh     = v(vddh)[0]
  let half_a = 0.5 * v(vdd)[0]
  let half_x = 0.5 * vh
  let low_x  = 0.1 * vh
  let high_x = 0.9 * vh
  meas tran a_rise  when v(a)=half_a rise=1
  meas tran a_fall  when v(a)=half_a fall=1
  meas tran a_again when v(a)=half_a rise=2

  * X 20 ns after each 50 % point of A
  let rise_check  = a_rise + 20e-9
  let fall_check  = a_fall + 20e-9
  let again_check = a_again + 20e-9
  meas tran x_rise  find v(x) at=rise_check
  meas tran x_fall  find v(x) at=fall_check
  meas tran x_again find v(x) at=again_check

  * Delays to half of VDDH, and 10-90 % times of X, on the fall and on the
  * second rise. Each is printed as -1 ns where X does not cross.
  let tphl   = -1e-9
  let tplh   = -1e-9
  let t_fall = -1e-9
  let t_rise = -1e-9
  meas tran tphl   trig v(a) val=$&half_a fall=1 targ v(x) val=$&half_x fall=1 td=50n
  meas tran tplh   trig v(a) val=$&half_a rise=2 targ v(x) val=$&half_x rise=1 td=90n
  meas tran t_fall trig v(x) val=$&high_x fall=1 td=50n targ v(x) val=$&low_x  fall=1 td=50n
  meas tran t_rise trig v(x) val=$&low_x  rise=1 td=90n targ v(x) val=$&high_x rise=1 td=90n

  * charge from each supply over the 40 ns from the start of each edge
  meas tran q_fall_h integ i(vddh) from=50n to=90n
  meas tran q_fall_d integ i(vdd)  from=50n to=90n
  meas tran q_rise_h integ i(vddh) from=90n to=130n
  meas tran q_rise_d integ i(vdd)  from=90n to=130n

  let tphl_ns  = tphl * 1e9
  let tplh_ns  = tplh * 1e9
  let fall_ns  = t_fall * 1e9
  let rise_ns  = t_rise * 1e9
  let e_fall_h = -q_fall_h * vh * 1e12
  let e_fall_d = -q_fall_d * v(vdd)[0] * 1e12
  let e_rise_h = -q_rise_h * vh * 1e12
  let e_rise_d = -q_rise_d * v(vdd)[0] * 1e12
  let steps    = length(time)
  echo "point vdd = $v x_rise = $&x_rise x_fall = $&x_fall x_again = $&x_again tphl_ns = $&tphl_ns tplh_ns = $&tplh_ns fall_ns = $&fall_ns rise_ns = $&rise_ns e_fall_h_pj = $&e_fall_h e_fall_d_pj = $&e_fall_d e_rise_h_pj = $&e_rise_h e_rise_d_pj = $&e_rise_d edge_points = $&steps"
  destroy all

  * ----------------------------------------------------------------------
  * Hold run, each state held for 1 us, steps of at most 1 ns
  * ----------------------------------------------------------------------
  alterparam vdd = $v
  alterparam hold = 960n
  reset
  tran 1n 2050n 0 1n

  * X and the settled currents over the last 200 ns of each hold
  meas tran x_a1 find v(x) at=1010n
  meas tran x_a0 find v(x) at=2010n
  meas tran i_a1 avg i(vddh) from=810n  to=1010n
  meas tran i_a0 avg i(vddh) from=1810n to=2010n
  meas tran d_a1 avg i(vdet) from=810n  to=1010n
  meas tran d_a0 avg i(vdet) from=1810n to=2010n
  let na_a0     = -i_a0 * 1e9
  let na_a1     = -i_a1 * 1e9
  let det_na_a0 = -d_a0 * 1e9
  let det_na_a1 = -d_a1 * 1e9
  let steps     = length(time)
  echo "point vdd = $v x_a0 = $&x_a0 x_a1 = $&x_a1 na_a0 = $&na_a0 na_a1 = $&na_a1 det_na_a0 = $&det_na_a0 det_na_a1 = $&det_na_a1 hold_points = $&steps"
  destroy all
end
echo "end of run"
.endc

.end
