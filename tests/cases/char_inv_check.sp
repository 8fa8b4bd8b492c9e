* avr_inv_x1 edges at tt, 1.2 V, 25 C, slew 2.5074 ns, load 1 fF
* ==========================================================================
* char_inv_check.sp  Second simulation of one inverter table entry
* ==========================================================================

* Kit models at tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.temp 25

* The cell's netlist is placed next to this deck before the run.
.include avr_inv_x1.spice

Vdd vdd 0 1.2

* A swings over 4.179 ns, 2.5074 ns from 20 % to 80 %, falling with its
* midpoint at 5 ns and rising with its midpoint at 15 ns
Va a 0 pwl(0 1.2 2.9105n 1.2 7.0895n 0 12.9105n 0 17.0895n 1.2)

Xdut a y vdd 0 avr_inv_x1
Cy y 0 1f

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

tran 1p 22n 0 5p

meas tran cell_rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran rise_transition trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
meas tran cell_fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran fall_transition trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
.endc

.end
