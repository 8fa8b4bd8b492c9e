* avr_lsup_x1 on loss of VDD at ss, 1.08 V, 3.0 V, -40 C
* ==========================================================================
* vdd_loss_check.sp  Second simulation of avr_lsup_x1 on loss of VDD
* ==========================================================================

* Kit models at ss, loaded as signoff loads them
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1
.temp -40

* The cell's netlist is placed next to this deck before the run.
.include avr_lsup_x1.spice

* Supplies, VDD lost from 2 us to 3 us with VDDH held
Vddh vddh 0 3.0
Vdd  vdd  0 pwl(0 1.08 2u 1.08 3u 0)

* A at VDD level, falling with it
Va a 0 pwl(0 1.08 2u 1.08 3u 0)

* Cell under test, X unloaded
Xdut a x vdd vddh 0 avr_lsup_x1

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

tran 2n 12u 0 2n

set wr_singlescale
set wr_vecnames
wrdata vdd_loss_check.txt v(vdd) v(x)
.endc

.end
