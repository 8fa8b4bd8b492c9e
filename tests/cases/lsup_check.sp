* avr_lsup_x1 edges at tt, 1.2 V, 3.3 V, 25 C
* ==========================================================================
* lsup_check.sp  Second simulation of avr_lsup_x1 edges
* ==========================================================================

* Kit models at tt, loaded as signoff loads them
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1
.temp 25

* The cell's netlist is placed next to this deck before the run.
.include avr_lsup_x1.spice

* Supplies
Vdd  vdd  0 1.2
Vddh vddh 0 3.3

* A at 1.2 V, 100 ps edges, rising at 4 ns and falling at 34 ns
Va a 0 pwl(0 0 4n 0 4.1n 1.2 34n 1.2 34.1n 0)

* Cell under test, 0.1 pF on X
Xdut a x vdd vddh 0 avr_lsup_x1
Cx x 0 0.1p

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

tran 5p 60n 0 5p

set wr_singlescale
set wr_vecnames
wrdata lsup_check.txt v(a) v(x)
.endc

.end
