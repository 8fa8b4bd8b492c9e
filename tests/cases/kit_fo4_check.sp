* sg13g2_inv_1 at FO4 at tt, 1.2 V, 25 C
* ==========================================================================
* kit_fo4_check.sp  Second simulation of the FO4 delay of sg13g2_inv_1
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

* The extracted netlist is placed next to this deck. The test sets in front
* of it ramp_rise and ramp_fall, the rail-to-rail times of the rising and
* falling input edge (slew / 0.6), and load, four times the input capacitance.
.include sg13g2_inv_1.spice

Vdd vdd 0 1.2

* A rises with its midpoint at 2 ns and falls with its midpoint at 6 ns
Va a 0 pwl(0 0 {2e-9 - ramp_rise / 2} 0 {2e-9 + ramp_rise / 2} 1.2 {6e-9 - ramp_fall / 2} 1.2 {6e-9 + ramp_fall / 2} 0)

* one copy drives a capacitor of four input capacitances
Xcap yc a vdd 0 sg13g2_inv_1
Cload yc 0 {load}

* another drives four copies of itself, each with 1 fF on its own output as
* in the characteriser's measure of pin capacitance
Xdut y a vdd 0 sg13g2_inv_1
Xload1 z1 y vdd 0 sg13g2_inv_1
Xload2 z2 y vdd 0 sg13g2_inv_1
Xload3 z3 y vdd 0 sg13g2_inv_1
Xload4 z4 y vdd 0 sg13g2_inv_1
Cz1 z1 0 1f
Cz2 z2 0 1f
Cz3 z3 0 1f
Cz4 z4 0 1f

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

tran 0.5p 9n 0 1p

meas tran capacitor_fall trig v(a) val=0.6 rise=1 targ v(yc) val=0.6 fall=1
meas tran capacitor_rise trig v(a) val=0.6 fall=1 targ v(yc) val=0.6 rise=1
meas tran copies_fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran copies_rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.endc

.end
