* avr_c2_x1 struck on N1 and N2 holding A = 0, B = 1, Y = 1, tt, 1.2 V, 25 C
* ==========================================================================
* qcrit_pair_check.sp  Second simulation of one C-element critical charge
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

* The cell's netlist, with n1 to n4 added to its ports, and the charges
* qn1 and qn2 of the two strikes are placed next to this deck before the run.
.include avr_c2_x1_nodes.spice
.include charges.spice

Vdd vdd 0 1.2

* A and B start high, which writes Y = 1. A falls at 1 ns in 83 ps, and the
* cell then holds Y = 1 with N1 and N3 low and N2 and N4 high.
Va a 0 pwl(0 1.2 0.9583n 1.2 1.0417n 0)
Vb b 0 1.2

Xdut a b y vdd 0 n1 n2 n3 n4 avr_c2_x1
Cy   y 0 5f

* Each strike is I0 (exp(-t/50 ps) - exp(-t/5 ps)) from 3 ns, whose charge
* is I0 times 45 ps. A positive charge leaves its node to ground and pulls
* the node down, and a negative charge pulls it up.
Is1 n1 0 exp(0 {qn1/45e-12} 3n 5p 3n 50p)
Is2 n2 0 exp(0 {qn2/45e-12} 3n 5p 3n 50p)

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

tran 2p 8.1n 0 5p

* levels before the strike and 5 ns after it
meas tran before_n1 find v(n1) at=2.9n
meas tran before_n2 find v(n2) at=2.9n
meas tran before_n3 find v(n3) at=2.9n
meas tran before_n4 find v(n4) at=2.9n
meas tran before_y  find v(y)  at=2.9n
meas tran after_n1  find v(n1) at=8n
meas tran after_n2  find v(n2) at=8n
meas tran after_n3  find v(n3) at=8n
meas tran after_n4  find v(n4) at=8n
meas tran after_y   find v(y)  at=8n

* glitch of Y
meas tran least_y min v(y) from=3n to=8n
.endc

.end
