* avr_c2_x1 leakage with A = 0, B = 1 and Y = 1 held, tt, 1.2 V, 25 C
* ==========================================================================
* char_c2_leakage_check.sp  Second simulation of one C-element hold state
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
Va  a   0 0
Vb  b   0 1.2

Xdut a b y vdd 0 avr_c2_x1

* The state nodes of the cell are set to the hold state of Y = 1
* (N1 and N3 low, N2 and N4 high), from which the operating point starts.
.nodeset v(xdut.n1)=0 v(xdut.n2)=1.2 v(xdut.n3)=0 v(xdut.n4)=1.2 v(y)=1.2 v(xdut.yb)=0
.option gmin=1e-15 abstol=1e-15

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

op
let leakage = -1.2 * i(vdd)
let y = v(y)
print leakage y
.endc

.end
