* avr_inv_x1 sizing
* ==========================================================================
* inv_sizing.sp  Equal rise and fall delay of avr_inv_x1
* ==========================================================================

* Corner: tt 1.20 V 25 C (slow: mos_ss, vdd=1.08, .temp 125)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.20
.temp 25

* Sizes
.param wn=0.80u wp=1.43u

* Inverter
.subckt inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends

* Stimulus
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 100p 20p 20p 1n 2n)

* Driver, cell under test, fanout of four
Xdrv in a vdd 0 inv
Xdut a y vdd 0 inv
Xl1 y z1 vdd 0 inv
Xl2 y z2 vdd 0 inv
Xl3 y z3 vdd 0 inv
Xl4 y z4 vdd 0 inv

.option reltol=1e-4

.control
* OSDI models
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1

tran 0.5p 2.2n 0 0.5p

* Thresholds
let v50 = v(vdd)[0] * 0.5
let v20 = v(vdd)[0] * 0.2
let v80 = v(vdd)[0] * 0.8

* Delays, 50 % to 50 %
meas tran tplh trig v(a) val=v50 fall=1 targ v(y) val=v50 rise=1
meas tran tphl trig v(a) val=v50 rise=1 targ v(y) val=v50 fall=1

* Output slopes, 20 % to 80 %
meas tran trise trig v(y) val=v20 rise=1 targ v(y) val=v80 rise=1
meas tran tfall trig v(y) val=v80 fall=1 targ v(y) val=v20 fall=1

let tplh_ps = tplh * 1e12
let tphl_ps = tphl * 1e12
let trise_ps = trise * 1e12
let tfall_ps = tfall * 1e12
echo "tplh_ps = $&tplh_ps"
echo "tphl_ps = $&tphl_ps"
echo "trise_ps = $&trise_ps"
echo "tfall_ps = $&tfall_ps"
.endc

.end
