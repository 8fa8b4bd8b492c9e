* avr_lsup_x1 settled VDDH current at ff, 125 C, VDD 1.08 V, A high
* ==========================================================================
* lsup_hot_check.sp  Settled VDDH current of a converter by transient
* ==========================================================================

* A second simulation of one point of lsup_hot.sp: a transient from the
* operating point with A following VDD, and the VDDH current averaged over
* the last 10 us of 50 us.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.temp 125
* The cell's netlist is placed next to this deck before the run.
.include avr_lsup_x1.spice

Vdd  vdd  0 1.08
Vddh vddh 0 3.6
Xdut vdd x vdd vddh 0 avr_lsup_x1
Cx   x 0 0.1p

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

tran 100n 50u
meas tran iddh avg i(Vddh) from=40u to=50u
let iddh_na = -iddh * 1e9
echo "check_iddh_na = $&iddh_na"
.endc

.end
