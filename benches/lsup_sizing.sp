* avr_lsup_x1 conversion against the MN1 and MN2 width
* ==========================================================================
* lsup_sizing.sp  Conversion and delay against the NMOS width
* ==========================================================================

* A rises at 2 ns, falls at 27 ns and rises again at 52 ns with 0.1 ns edges,
* so it crosses half of VDD at 2.05, 27.05 and 52.05 ns. X is read 20 ns after
* each crossing.
Vdd  vdd  0 {vdd}
Vddh vddh 0 {vddh}
Vss  vss  0 0
Va   a    0 pwl(0 0 2n 0 2.1n {vdd} 27n {vdd} 27.1n 0 52n 0 52.1n {vdd})

* Cell under test into 0.1 pF
Xdut  a x vdd vddh vss avr_lsup_x1
Cload x 0 0.1p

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

* The driver sets widths, the MN1 and MN2 widths in um.
foreach w $widths
  alterparam wn = $w
  reset
  tran 20p 77n

  * Thresholds
  let half_a = v(vdd)[0] * 0.5
  let half_x = v(vddh)[0] * 0.5

  * X 20 ns after each edge of A
  meas tran x_rise  find v(x) at=22.05n
  meas tran x_fall  find v(x) at=47.05n
  meas tran x_again find v(x) at=72.05n

  * A delay of -1 ns is printed where X does not cross half of VDDH.
  let tphl = -1e-9
  let tplh = -1e-9
  meas tran tphl trig v(a) val=$&half_a fall=1 targ v(x) val=$&half_x fall=1 td=27n
  meas tran tplh trig v(a) val=$&half_a rise=2 targ v(x) val=$&half_x rise=1 td=52n

  let tphl_ns = tphl * 1e9
  let tplh_ns = tplh * 1e9
  echo "point w_um = $w x_rise = $&x_rise x_fall = $&x_fall x_again = $&x_again tphl_ns = $&tphl_ns tplh_ns = $&tplh_ns"
end
echo "end of run"
.endc

.end
