* avr_buf_x2 sizing
* ==========================================================================
* buf_sizing.sp  Equal rise and fall delay of avr_buf_x2
* ==========================================================================

* Corner: tt 1.20 V 25 C (slow: mos_ss, vdd=1.08, .temp 125)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.20
.temp 25

* Sizes: input stage, and each of the two output fingers
.param wn1=0.80u wp1=1.50u wn2=0.80u wp2=1.43u

* Buffer
.subckt buf A X VDD VSS
XMN1 n1 A VSS VSS sg13_lv_nmos w={wn1} l=0.13u ng=1 m=1
XMP1 n1 A VDD VDD sg13_lv_pmos w={wp1} l=0.13u ng=1 m=1
XMN2A X n1 VSS VSS sg13_lv_nmos w={wn2} l=0.13u ng=1 m=1
XMN2B X n1 VSS VSS sg13_lv_nmos w={wn2} l=0.13u ng=1 m=1
XMP2A X n1 VDD VDD sg13_lv_pmos w={wp2} l=0.13u ng=1 m=1
XMP2B X n1 VDD VDD sg13_lv_pmos w={wp2} l=0.13u ng=1 m=1
.ends

* Stimulus
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 100p 20p 20p 1n 2n)

* Two drivers shape the input edge, then the cell under test and a fanout
* of four of its own input
Xd1 in d vdd 0 buf
Xdrv d a vdd 0 buf
Xdut a x vdd 0 buf
Xl1 x z1 vdd 0 buf
Xl2 x z2 vdd 0 buf
Xl3 x z3 vdd 0 buf
Xl4 x z4 vdd 0 buf

.option reltol=1e-4

.control
* OSDI models
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1

tran 0.5p 2.4n 0 0.5p

* Thresholds
let v50 = v(vdd)[0] * 0.5
let v20 = v(vdd)[0] * 0.2
let v80 = v(vdd)[0] * 0.8

* Delays, 50 % to 50 %
meas tran tplh trig v(a) val=v50 rise=1 targ v(x) val=v50 rise=1
meas tran tphl trig v(a) val=v50 fall=1 targ v(x) val=v50 fall=1

* Output slopes, 20 % to 80 %
meas tran trise trig v(x) val=v20 rise=1 targ v(x) val=v80 rise=1
meas tran tfall trig v(x) val=v80 fall=1 targ v(x) val=v20 fall=1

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
