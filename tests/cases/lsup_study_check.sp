* avr_lsup_x1 delays at ss, 1.08 V, VDDH 3.0 V, 125 C
* ==========================================================================
* lsup_study_check.sp  Hand-written delay deck of avr_lsup_x1
* ==========================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp 125

* Cell, as the schematic gives it
.subckt lsup a x vdd vddh vss
xmni  inb a    vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xmpi  inb a    vdd  vdd  sg13_lv_pmos w=1.0u l=0.13u
xmp3  n1  qb   vddh vddh sg13_hv_pmos w=0.3u l=1.0u
xmp1  q   inb  n1   vddh sg13_hv_pmos w=0.3u l=0.4u
xmn1  q   inb  vss  vss  sg13_hv_nmos w=1.5u l=0.45u
xmp4  n2  q    vddh vddh sg13_hv_pmos w=0.3u l=1.0u
xmp2  qb  a    n2   vddh sg13_hv_pmos w=0.3u l=0.4u
xmn2  qb  a    vss  vss  sg13_hv_nmos w=1.5u l=0.45u
xmd1  vddh vddh vmid vss sg13_hv_nmos w=1.0u l=0.45u
xmd2  vmid vmid vlim vss sg13_hv_nmos w=1.0u l=0.45u
xmpd  clr a    vlim vddh sg13_hv_pmos w=0.3u l=0.4u
xmnd  clr a    vss  vss  sg13_hv_nmos w=0.3u l=0.45u
xmnc  q   clr  vss  vss  sg13_hv_nmos w=0.6u l=0.45u
xmpo  x   qb   vddh vddh sg13_hv_pmos w=1.0u l=0.4u
xmno  x   qb   vss  vss  sg13_hv_nmos w=1.5u l=0.45u
.ends

* A falls at 10 ns and rises at 40 ns, crossing 0.54 V at 10.05 and 40.05 ns
vdd  vdd  0 1.08
vddh vddh 0 3.0
va   a    0 pwl(0 1.08 10n 1.08 10.1n 0 40n 0 40.1n 1.08)
xdut a x vdd vddh 0 lsup
cx   x 0 0.1p

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
tran 5p 60n 0 5p
meas tran xfall when v(x)=1.5 fall=1
meas tran xrise when v(x)=1.5 rise=1 from=40n
let tphl_ns = (xfall - 10.05n) * 1e9
let tplh_ns = (xrise - 40.05n) * 1e9
echo "tphl_ns = $&tphl_ns"
echo "tplh_ns = $&tplh_ns"
.endc

.end
