* avr_c2_x1 edges from A at tt, 1.2 V, 25 C, slew 18.6 ps, load 1 fF
* ==========================================================================
* char_c2_check.sp  Second simulation of one C-element table entry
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
.include avr_c2_x1.spice

Vdd vdd 0 1.2

* A and B start low, which sets Y = 0. B rises at 0.5 ns and A at 2.5 ns,
* so Y rises when B. B falls at 4.5 ns while Y holds, and A falls at 6.5 ns,
* so Y falls when !B. Every edge lasts 31 ps, 18.6 ps from 20 % to 80 %.
Va a 0 pwl(0 0 2.4845n 0 2.5155n 1.2 6.4845n 1.2 6.5155n 0)
Vb b 0 pwl(0 0 0.4845n 0 0.5155n 1.2 4.4845n 1.2 4.5155n 0)

Xdut a b y vdd 0 avr_c2_x1
Cy y 0 1f

* At the default reltol the run of the extracted cell stops at the fall of
* A with a time step too small, so the tolerance is tightened.
.option reltol=1e-4

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

tran 1p 8.5n 0 2p

meas tran cell_rise trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1
meas tran rise_transition trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
meas tran cell_fall trig v(a) val=0.6 fall=1 targ v(y) val=0.6 fall=1
meas tran fall_transition trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
meas tran y_before_rise find v(y) at=2.4n
meas tran y_before_fall find v(y) at=6.4n
.endc

.end
