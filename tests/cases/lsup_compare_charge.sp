* Hand-written node capacitance matrix of avr_lsup_x1
* ==========================================================================
* lsup_compare_charge.sp  Capacitance matrix of the PSLC in both states
* ==========================================================================

* The test puts the kit's models, the temperature, the parameters vdd and
* vddh and a control variable supply (VDD in volts) in front, and in
* open.spice the cell with its detector port and its inner nodes as ports,
* in the order below. Copy f finds the node voltages of each state at its
* operating point. Copy p has every node held by a source at those voltages,
* so that an AC volt on one node gives a column of the capacitance matrix as
* the imaginary parts of the sources' currents.
.include open.spice

* copy f
Vfd  fvdd   0 {vdd}
Vfh  fvddh  0 {vddh}
Vfk  fvddhd 0 {vddh}
Vfa  fa     0 0
Xf   fa fx fvdd fvddh 0 fvddhd fq fqb fn1 fn2 finb fvmid fvlim fclr avr_lsup_x1
Cfx  fx     0 100f

* copy p
Vpa     pa     0 0
Vpx     px     0 0
Vpvdd   pvdd   0 0
Vpvddh  pvddh  0 0
Vpvss   pvss   0 0
Vpvddhd pvddhd 0 0
Vpq     pq     0 0
Vpqb    pqb    0 0
Vpn1    pn1    0 0
Vpn2    pn2    0 0
Vpinb   pinb   0 0
Vpvmid  pvmid  0 0
Vpvlim  pvlim  0 0
Vpclr   pclr   0 0
Xp pa px pvdd pvddh pvss pvddhd pq pqb pn1 pn2 pinb pvmid pvlim pclr avr_lsup_x1

.control
let w = 2 * pi * 1e6
foreach state 0 1

  * state of copy f, A at VSS or at VDD
  let a_volts = $state * $supply
  alter vfa dc = $&a_volts
  op
  let u_a = v(fa)
  let u_x = v(fx)
  let u_vdd = v(fvdd)
  let u_vddh = v(fvddh)
  let u_vss = 0
  let u_vddhd = v(fvddhd)
  let u_q = v(fq)
  let u_qb = v(fqb)
  let u_n1 = v(fn1)
  let u_n2 = v(fn2)
  let u_inb = v(finb)
  let u_vmid = v(fvmid)
  let u_vlim = v(fvlim)
  let u_clr = v(fclr)
  echo "volts state = $state a = $&u_a x = $&u_x vdd = $&u_vdd vddh = $&u_vddh vss = $&u_vss vddhd = $&u_vddhd q = $&u_q qb = $&u_qb n1 = $&u_n1 n2 = $&u_n2 inb = $&u_inb vmid = $&u_vmid vlim = $&u_vlim clr = $&u_clr"

  * copy p held at these voltages
  foreach node a x vdd vddh vss vddhd q qb n1 n2 inb vmid vlim clr
    let held = u_$node
    alter vp$node dc = $&held
    alter vp$node acmag = 0
  end

  * one AC volt on each node in turn; the charge into node n per volt on
  * node m is minus the imaginary part of the current of vpn over w
  foreach drive a x vdd vddh vss vddhd q qb n1 n2 inb vmid vlim clr
    alter vp$drive acmag = 1
    ac lin 1 1e6 1e6
    let k_a = -imag(i(vpa)) / w
    let k_x = -imag(i(vpx)) / w
    let k_vdd = -imag(i(vpvdd)) / w
    let k_vddh = -imag(i(vpvddh)) / w
    let k_vss = -imag(i(vpvss)) / w
    let k_vddhd = -imag(i(vpvddhd)) / w
    let k_q = -imag(i(vpq)) / w
    let k_qb = -imag(i(vpqb)) / w
    let k_n1 = -imag(i(vpn1)) / w
    let k_n2 = -imag(i(vpn2)) / w
    let k_inb = -imag(i(vpinb)) / w
    let k_vmid = -imag(i(vpvmid)) / w
    let k_vlim = -imag(i(vpvlim)) / w
    let k_clr = -imag(i(vpclr)) / w
    echo "column state = $state drive = $drive a = $&k_a x = $&k_x vdd = $&k_vdd vddh = $&k_vddh vss = $&k_vss vddhd = $&k_vddhd q = $&k_q qb = $&k_qb n1 = $&k_n1 n2 = $&k_n2 inb = $&k_inb vmid = $&k_vmid vlim = $&k_vlim clr = $&k_clr"
    alter vp$drive acmag = 0
  end
end
echo "end of run"
.endc

.end
