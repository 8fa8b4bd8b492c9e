* Converter comparison bench that prints a garbled value
* ==========================================================================
* lsup_compare_garbled.sp  Bench whose edge line holds a garbled number
* ==========================================================================

* Runs like benches/lsup_compare.sp, but the edge line of each VDD gives
* x_rise as 3.3.3 and the hold line is left out.
Vdd  vdd   0 {vdd}
Vddh vddh  0 {vddh}
Vdet vddhd 0 {vddh}
Va   a     0 {vdd}

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

foreach v $vdds
  tran 1n 10n
  echo "point vdd = $v x_rise = 3.3.3 x_fall = 0 x_again = 3.3 tphl_ns = 1 tplh_ns = 1 fall_ns = 1 rise_ns = 1 e_fall_h_pj = 0.3 e_fall_d_pj = 0 e_rise_h_pj = 1.3 e_rise_d_pj = 0 edge_points = 10"
  destroy all
end
echo "end of run"
.endc

.end
