* avr_lsup_x1 loss of VDD at ss, 1.08 V, VDDH 3.0 V, -40 C
* ==========================================================================
* lsup_study_loss_check.sp  Hand-written loss-of-VDD deck of avr_lsup_x1
* ==========================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp -40

* Cell, as the schematic gives it without the reservoir capacitor MCR
.subckt lsup a x vdd vddh vss
xmni  inb  a    vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xmpi  inb  a    vdd  vdd  sg13_lv_pmos w=1.0u l=0.13u
xmp3  n1   qb   vddh vddh sg13_hv_pmos w=0.3u l=1.0u
xmp1  q    inb  n1   vddh sg13_hv_pmos w=0.3u l=0.4u
xmn1  q    inb  vss  vss  sg13_hv_nmos w=1.5u l=0.45u
xmp4  n2   q    vddh vddh sg13_hv_pmos w=0.3u l=1.0u
xmp2  qb   a    n2   vddh sg13_hv_pmos w=0.3u l=0.4u
xmn2  qb   a    vss  vss  sg13_hv_nmos w=1.5u l=0.45u
xmd1  vddh vddh vmid vss  sg13_hv_nmos w=1.5u l=0.6u
xmd2  vmid vmid vlim vss  sg13_hv_nmos w=1.5u l=0.6u
xmpd  clr  a    vlim vddh sg13_hv_pmos w=0.3u l=2.0u
xmnd  clr  a    vss  vss  sg13_hv_nmos w=0.3u l=0.45u
xmnc  q    clr  vss  vss  sg13_hv_nmos w=0.6u l=0.45u
xmpo  x    qb   vddh vddh sg13_hv_pmos w=1.0u l=0.4u
xmno  x    qb   vss  vss  sg13_hv_nmos w=1.5u l=0.45u
.ends

* VDD and A fall from 1.08 V at 1 us to 0 at 2 us, through 0.3 V at
* 1.7222 us, with VDDH held
vdd  vdd  0 pwl(0 1.08 1u 1.08 2u 0)
vddh vddh 0 3.0
xdut vdd x vdd vddh 0 lsup
cx   x 0 0.1p

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
tran 1n 10u 0 5n
meas tran xlow when v(x)=0.3 fall=1
let clear_ns = (xlow - 1.7222222u) * 1e9
echo "clear_ns = $&clear_ns"
.endc

.end
