..
   ==============================================================================
   lsup.rst  Design and simulation study of avr_lsup_x1
   ==============================================================================

========================
avr_lsup_x1 up-converter
========================

avr_lsup_x1 converts the input A, which swings between VSS and VDD (1.2 V),
into the output X, which swings between VSS and VDDH (3.3 V), with X = A. It
is the power-saving level converter (PSLC) of "A Power-Saving CMOS Level
Converter for Dual Supply Voltages", section 3, with an added clear that pulls
X low when VDD is lost and when VDDH comes up before VDD. The figures of this
document come from ngspice runs of the schematic netlist
(cells/avr_lsup_x1.cdl) with the kit's models. The only exceptions are the
signoff figures in sections 3, 5 and 7, which come from the extracted netlist.
Section 8 lists the runs.

The detector of the VDD-loss clear was mended after the first build, because
it drew up to 114 nA from VDDH at 125 C (section 7). Table 1 gives the mended
detector. The figures of sections 2 to 6 come from runs of the first detector
(MD1 and MD2 1.0/0.45 um, MPD 0.3/0.4 um, no MCR), and section 7 gives the
runs of the mended one where the detector bears on them.


1. Topology
===========

Section 3 of the paper describes the PSLC in its text, and the copy used here
holds no figure. A pair of PMOS devices, MP3 and MP4, forms a cross-latch with
the gate of MP3 at QB and the gate of MP4 at Q. The input reaches the core
through an inverter, so the core sees IN and its complement INb. NMOS MN1
(gate INb) pulls Q down and NMOS MN2 (gate IN) pulls QB down. With IN = 0,
MN1 discharges Q, MP4 turns on and QB charges through MP2 and MP4. MP2 (gate
IN) is therefore in series with MP4 between VDDH and QB, and MP1 (gate INb) is
in series with MP3 between VDDH and Q. An output inverter restores the swing
and drives the load. The text does not say which device of each series pair
sits at VDDH, and section 2 settles this by simulation. In the text's second
case (IN = 1), MP1 and MN2 are named both as turned on and as turned off,
where MP2 and MN1 are the devices that turn off.

avr_lsup_x1 holds this core with IN = A and INb = INB, and its output
inverter drives X = !QB, so X = A. It adds a clear for the loss of VDD.
Table 1 lists the devices of the schematic. Widths and lengths are in um.

.. list-table:: Table 1. Devices of avr_lsup_x1
   :header-rows: 1
   :widths: 10 18 12 12 12 12 12

   * - Device
     - Type
     - W/L (um)
     - Drain
     - Gate
     - Source
     - Bulk
   * - MNI
     - sg13_lv_nmos
     - 0.5/0.13
     - INB
     - A
     - VSS
     - VSS
   * - MPI
     - sg13_lv_pmos
     - 1.0/0.13
     - INB
     - A
     - VDD
     - VDD
   * - MP3
     - sg13_hv_pmos
     - 0.3/1.0
     - N1
     - QB
     - VDDH
     - VDDH
   * - MP1
     - sg13_hv_pmos
     - 0.3/0.4
     - Q
     - INB
     - N1
     - VDDH
   * - MN1
     - sg13_hv_nmos
     - 1.5/0.45
     - Q
     - INB
     - VSS
     - VSS
   * - MP4
     - sg13_hv_pmos
     - 0.3/1.0
     - N2
     - Q
     - VDDH
     - VDDH
   * - MP2
     - sg13_hv_pmos
     - 0.3/0.4
     - QB
     - A
     - N2
     - VDDH
   * - MN2
     - sg13_hv_nmos
     - 1.5/0.45
     - QB
     - A
     - VSS
     - VSS
   * - MD1
     - sg13_hv_nmos
     - 1.5/0.6
     - VDDH
     - VDDH
     - VMID
     - VSS
   * - MD2
     - sg13_hv_nmos
     - 1.5/0.6
     - VMID
     - VMID
     - VLIM
     - VSS
   * - MPD
     - sg13_hv_pmos
     - 0.3/2.0
     - CLR
     - A
     - VLIM
     - VDDH
   * - MND
     - sg13_hv_nmos
     - 0.3/0.45
     - CLR
     - A
     - VSS
     - VSS
   * - MNC
     - sg13_hv_nmos
     - 0.6/0.45
     - Q
     - CLR
     - VSS
     - VSS
   * - MCR
     - sg13_hv_nmos
     - 1.5/2.0
     - VSS
     - VLIM
     - VSS
     - VSS
   * - MPO
     - sg13_hv_pmos
     - 1.0/0.4
     - X
     - QB
     - VDDH
     - VDDH
   * - MNO
     - sg13_hv_nmos
     - 1.5/0.45
     - X
     - QB
     - VSS
     - VSS

The devices form five groups:

* Input inverter (MNI, MPI). It makes INB from A on VDD with 1.2 V devices,
  so the core receives A and its complement.
* Q side (MP3, MP1, MN1). MN1 pulls Q to VSS while A is low, and MP3 in series
  with MP1 pulls Q to VDDH once QB is low.
* QB side (MP4, MP2, MN2). MN2 pulls QB to VSS while A is high, and MP4 in
  series with MP2 pulls QB to VDDH once Q is low.
* VDD-loss clear (MD1, MD2, MPD, MND, MNC, MCR). MD1 and MD2 hold VLIM about
  two NMOS thresholds below VDDH, MPD passes VLIM to CLR while A is low, and
  MNC then pulls Q to VSS, which is the only pull-down of Q when VDD is lost.
  MCR is a capacitor that holds charge on VLIM for CLR (section 7).
* Output inverter (MPO, MNO). It drives X = !QB between VSS and VDDH into the
  load.

While VDD is up and A is low, MNC acts together with MN1, which holds Q low in
that state.


2. Order of the series PMOS devices
===================================

In avr_lsup_x1 the latch PMOS devices (MP3, MP4) sit at VDDH and the input
PMOS devices (MP1, MP2) at Q and QB. The gate of an input PMOS swings only
between VSS and VDD. VDDH − VDD (1.8 V to 2.5 V) is well above the PMOS
threshold, so an input PMOS with its gate at VDD is not off. It conducts less
than with its gate at VSS, and the latch PMOS is the device that cuts off the
pull-up.

At each edge of A, the NMOS that pulls a node down (MN2 for QB when A rises,
MN1 for Q when A falls) must overcome the pull-up of the same side while the
latch PMOS of that side is still on. That pull-up passes its current through
an input PMOS with its gate at VDD. In the chosen order the source of this
input PMOS is the middle node (N1 or N2), which falls below VDDH as the
current flows. Its gate drive drops, and with its bulk at VDDH its threshold
rises. The input PMOS has the smaller gate drive of the pair (VDDH − VDD
against up to VDDH for the latch PMOS), so the same drop removes a larger
share of its current. In the swapped order the input PMOS keeps its full gate
drive at VDDH, the drop falls on the latch PMOS, and the NMOS must overcome a
stronger pull-up.

Table 2 compares the chosen order with the swapped order (MP1 and MP2 at VDDH,
MP3 and MP4 at Q and QB, gates unchanged) at the same sizes, at VDD 1.08 V.
It gives the smallest MN1 = MN2 width that converts (section 3) and the delays
into 0.1 pF with MN1 and MN2 at 1.50 um. tPHL runs from A falling through half
of VDD to X falling through half of VDDH, and tPLH from A rising to X rising.
The table comes from ``.venv/bin/python benches/lsup_study.py`` with the bench
benches/lsup_sizing.sp, run on 2026-12-20.

.. list-table:: Table 2. Chosen and swapped order at VDD 1.08 V
   :header-rows: 1
   :widths: 9 9 9 12 12 12 12 12 12

   * - Process
     - VDDH (V)
     - Temp (C)
     - Smallest width, chosen (um)
     - Smallest width, swapped (um)
     - tPHL, chosen (ns)
     - tPHL, swapped (ns)
     - tPLH, chosen (ns)
     - tPLH, swapped (ns)
   * - ss
     - 3.0
     - -40
     - 0.27
     - 0.40
     - 1.34
     - 1.42
     - 1.30
     - 1.39
   * - ss
     - 3.0
     - 125
     - ≤ 0.15
     - ≤ 0.15
     - 2.02
     - 2.13
     - 1.75
     - 1.83
   * - ss
     - 3.6
     - -40
     - 0.42
     - 0.47
     - 1.21
     - 1.32
     - 1.34
     - 1.42
   * - ss
     - 3.6
     - 125
     - 0.29
     - 0.32
     - 1.79
     - 1.92
     - 1.80
     - 1.88
   * - sf
     - 3.0
     - -40
     - 0.28
     - 0.38
     - 1.15
     - 1.19
     - 1.04
     - 1.10
   * - sf
     - 3.0
     - 125
     - ≤ 0.15
     - ≤ 0.15
     - 1.78
     - 1.84
     - 1.43
     - 1.49
   * - sf
     - 3.6
     - -40
     - 0.41
     - 0.45
     - 1.05
     - 1.12
     - 1.08
     - 1.14
   * - sf
     - 3.6
     - 125
     - 0.24
     - 0.27
     - 1.58
     - 1.66
     - 1.48
     - 1.55

The chosen order converts with a narrower NMOS at every point where both
widths were resolved, for example 0.42 um against 0.47 um at ss, 3.6 V and
-40 C, and 0.27 um against 0.40 um at ss, 3.0 V and -40 C. At ss and sf with
3.0 V and 125 C, both orders convert down to 0.15 um, the narrowest width
run. The chosen order is also faster on both edges at every point, by 0.04 ns
to 0.13 ns (3 % to 9 %). Both results agree with the reasoning above.


3. Sizing at the weakest case
=============================

X converts when it lies within 10 % of each rail 20 ns after each edge of A,
with 0.1 pF on X. This is the rule of the specification's converts row for
avr_lsup_x1. The bench drives A from an ideal source with 0.1 ns edges. A
rises at 2 ns, falls at 27 ns and rises again at 52 ns, and X is read 20 ns
after each crossing of half of VDD.

Conversion is hardest at the lowest VDD with the highest VDDH, because MN1
and MN2 are driven from VDD and must overcome a pull-up that grows with VDDH.
The sweep runs at each process's VDD (1.20 V at tt, and the slow corner's
1.08 V at ss, sf, ff and fs) with VDDH at 3.0 V, 3.3 V and 3.6 V, at -40 C and
125 C. At each point MN1 and MN2 are set to one width, from 0.15 um to
1.50 um in steps of 0.05 um, and then in steps of 0.01 um below the narrowest
converting width. The smallest converting width is the narrowest width above
which every width tried converts. Widths below 0.30 um are simulated, although
the row template draws no NMOS that narrow (Avrel row template, section 7).
The margin is the schematic's 1.50 um over the smallest converting width.
Where every width down to 0.15 um converts, the margin is given as at least
10.

Table 3 gives the results of ``.venv/bin/python benches/lsup_study.py`` with
the bench benches/lsup_sizing.sp, run on 2026-12-20. The delays are those of
section 2 at 1.50 um.

.. list-table:: Table 3. Smallest converting MN1 and MN2 width and margin
   :header-rows: 1
   :widths: 10 10 10 10 16 14 14 14

   * - Process
     - VDD (V)
     - VDDH (V)
     - Temp (C)
     - Smallest width (um)
     - Margin
     - tPHL (ns)
     - tPLH (ns)
   * - tt
     - 1.20
     - 3.0
     - -40
     - ≤ 0.15
     - ≥ 10
     - 1.08
     - 0.92
   * - tt
     - 1.20
     - 3.0
     - 125
     - ≤ 0.15
     - ≥ 10
     - 1.70
     - 1.26
   * - tt
     - 1.20
     - 3.3
     - -40
     - ≤ 0.15
     - ≥ 10
     - 1.01
     - 0.89
   * - tt
     - 1.20
     - 3.3
     - 125
     - ≤ 0.15
     - ≥ 10
     - 1.56
     - 1.22
   * - tt
     - 1.20
     - 3.6
     - -40
     - ≤ 0.15
     - ≥ 10
     - 0.95
     - 0.87
   * - tt
     - 1.20
     - 3.6
     - 125
     - ≤ 0.15
     - ≥ 10
     - 1.45
     - 1.19
   * - ss
     - 1.08
     - 3.0
     - -40
     - 0.27
     - 5.56
     - 1.34
     - 1.30
   * - ss
     - 1.08
     - 3.0
     - 125
     - ≤ 0.15
     - ≥ 10
     - 2.02
     - 1.75
   * - ss
     - 1.08
     - 3.3
     - -40
     - 0.36
     - 4.17
     - 1.26
     - 1.31
   * - ss
     - 1.08
     - 3.3
     - 125
     - ≤ 0.15
     - ≥ 10
     - 1.89
     - 1.76
   * - ss
     - 1.08
     - 3.6
     - -40
     - 0.42
     - 3.57
     - 1.21
     - 1.34
   * - ss
     - 1.08
     - 3.6
     - 125
     - 0.29
     - 5.17
     - 1.79
     - 1.80
   * - sf
     - 1.08
     - 3.0
     - -40
     - 0.28
     - 5.36
     - 1.15
     - 1.04
   * - sf
     - 1.08
     - 3.0
     - 125
     - ≤ 0.15
     - ≥ 10
     - 1.78
     - 1.43
   * - sf
     - 1.08
     - 3.3
     - -40
     - 0.35
     - 4.29
     - 1.08
     - 1.04
   * - sf
     - 1.08
     - 3.3
     - 125
     - ≤ 0.15
     - ≥ 10
     - 1.66
     - 1.44
   * - sf
     - 1.08
     - 3.6
     - -40
     - 0.41
     - 3.66
     - 1.05
     - 1.08
   * - sf
     - 1.08
     - 3.6
     - 125
     - 0.24
     - 6.25
     - 1.58
     - 1.48
   * - ff
     - 1.08
     - 3.0
     - -40
     - ≤ 0.15
     - ≥ 10
     - 0.99
     - 0.84
   * - ff
     - 1.08
     - 3.0
     - 125
     - ≤ 0.15
     - ≥ 10
     - 1.57
     - 1.17
   * - ff
     - 1.08
     - 3.3
     - -40
     - ≤ 0.15
     - ≥ 10
     - 0.93
     - 0.82
   * - ff
     - 1.08
     - 3.3
     - 125
     - ≤ 0.15
     - ≥ 10
     - 1.45
     - 1.15
   * - ff
     - 1.08
     - 3.6
     - -40
     - ≤ 0.15
     - ≥ 10
     - 0.88
     - 0.81
   * - ff
     - 1.08
     - 3.6
     - 125
     - ≤ 0.15
     - ≥ 10
     - 1.36
     - 1.14
   * - fs
     - 1.08
     - 3.0
     - -40
     - ≤ 0.15
     - ≥ 10
     - 1.14
     - 1.05
   * - fs
     - 1.08
     - 3.0
     - 125
     - ≤ 0.15
     - ≥ 10
     - 1.77
     - 1.43
   * - fs
     - 1.08
     - 3.3
     - -40
     - ≤ 0.15
     - ≥ 10
     - 1.06
     - 1.02
   * - fs
     - 1.08
     - 3.3
     - 125
     - ≤ 0.15
     - ≥ 10
     - 1.63
     - 1.40
   * - fs
     - 1.08
     - 3.6
     - -40
     - ≤ 0.15
     - ≥ 10
     - 1.01
     - 1.01
   * - fs
     - 1.08
     - 3.6
     - 125
     - ≤ 0.15
     - ≥ 10
     - 1.53
     - 1.39

At ss and sf with 3.6 V and 125 C, X also converted at 0.15 um, below failing
widths from 0.20 um up (to 0.28 um at ss and 0.23 um at sf). Table 3 gives the
width above which every width converts.

Table 4 gives the least margin of each process, taken from Table 3.

.. list-table:: Table 4. Least margin of each process
   :header-rows: 1
   :widths: 14 14 20 52

   * - Process
     - VDD (V)
     - Least margin
     - Where
   * - tt
     - 1.20
     - ≥ 10
     - every point
   * - ss
     - 1.08
     - 3.57
     - VDDH 3.6 V, -40 C (0.42 um)
   * - sf
     - 1.08
     - 3.66
     - VDDH 3.6 V, -40 C (0.41 um)
   * - ff
     - 1.08
     - ≥ 10
     - every point
   * - fs
     - 1.08
     - ≥ 10
     - every point

The least margin is 3.57, at ss with VDDH 3.6 V and -40 C. The sf process
(slow NMOS, fast PMOS) leaves 3.66 at the same point, close to ss. Every point
converts at the schematic's 1.50 um, and this includes the points of the
specification's converts row (VDDH 3.0 V and 3.6 V at -40 C and 125 C, at tt
with 1.20 V and ss with 1.08 V). The delays at 1.50 um lie between 0.81 ns
(tPLH at ff, 3.6 V, -40 C) and 2.02 ns (tPHL at ss, 3.0 V, 125 C).

The sf process is kept beside tt and ss in Tables 3 and 4, because its least
margin (3.66) lies close to that of ss. Signoff holds an own row for it,
lsup_x1_converts_sf, with the bench benches/lsup_sf.py. The row requires
conversion by the rule above at sf with VDD 1.08 V, VDDH 3.0 V and 3.6 V, and
-40 C and 125 C, on the extracted netlist. Its run of
``signoff sim signoff/avrel.toml lsup_sf`` on 2026-12-20 converted at all four
points. The rise time (A rising through half of VDD to X within 10 % of VDDH)
was 2.06 ns to 2.86 ns, and the fall time (A falling through half of VDD to X
below 10 % of VDDH) was 1.91 ns to 3.33 ns.


4. Power-up
===========

When VDDH comes up while VDD is at 0, A and INB are both at VSS. MN1 and MN2
are off, and the inputs do not set the latch. A symmetric latch would leave Q
and QB between the rails with both sides conducting. In avr_lsup_x1 the gate
of MPD is at VSS and its source follows VLIM, so CLR rises with VDDH. MNC
pulls Q to VSS, MP4 turns on, and QB charges through MP4 and MP2, whose gate
A is at VSS. The QB side therefore wins and X stays low. No path from VDDH to
VSS remains, because CLR drives only the gate of MNC and MND is off.

The bench ramps VDDH from 0 to its value in 100 us, and for a second copy of
the cell in 100 ns, with VDD at 0, A at VSS and 0.1 pF on X. Values are read
4.8 ms after the slow ramp ends, and the VDDH current is averaged over the
0.9 ms before. Table 5 gives the results at tt, ss, sf, ff and fs with VDDH
3.0 V and 3.6 V at -40 C and 125 C, and at tt with 3.3 V and 25 C. It comes
from ``.venv/bin/python benches/lsup_study.py`` with the bench
benches/powerup_study.sp, run on 2026-12-20.

.. list-table:: Table 5. Power-up with the clear
   :header-rows: 1
   :widths: 10 10 10 14 14 12 10 14

   * - Process
     - VDDH (V)
     - Temp (C)
     - X/VDDH, 100 us ramp
     - X/VDDH, 100 ns ramp
     - QB/VDDH
     - CLR (V)
     - IDDH (nA)
   * - tt
     - 3.0
     - -40
     - 0.000
     - 0.000
     - 1.000
     - 1.86
     - 0.000
   * - tt
     - 3.0
     - 125
     - 0.000
     - 0.000
     - 1.000
     - 2.00
     - 0.143
   * - tt
     - 3.3
     - 25
     - 0.000
     - 0.000
     - 1.000
     - 2.28
     - 0.001
   * - tt
     - 3.6
     - -40
     - 0.000
     - 0.000
     - 1.000
     - 2.34
     - 0.000
   * - tt
     - 3.6
     - 125
     - 0.000
     - 0.000
     - 1.000
     - 2.46
     - 0.172
   * - ss
     - 3.0
     - -40
     - 0.000
     - 0.000
     - 1.000
     - 1.73
     - 0.000
   * - ss
     - 3.0
     - 125
     - 0.000
     - 0.000
     - 1.000
     - 2.03
     - 0.045
   * - ss
     - 3.6
     - -40
     - 0.000
     - 0.000
     - 1.000
     - 2.21
     - 0.000
   * - ss
     - 3.6
     - 125
     - 0.000
     - 0.000
     - 1.000
     - 2.48
     - 0.053
   * - sf
     - 3.0
     - -40
     - 0.000
     - 0.000
     - 1.000
     - 1.80
     - 0.000
   * - sf
     - 3.0
     - 125
     - 0.000
     - 0.000
     - 1.000
     - 2.01
     - 0.164
   * - sf
     - 3.6
     - -40
     - 0.000
     - 0.000
     - 1.000
     - 2.27
     - 0.000
   * - sf
     - 3.6
     - 125
     - 0.000
     - 0.000
     - 1.000
     - 2.46
     - 0.192
   * - ff
     - 3.0
     - -40
     - 0.000
     - 0.000
     - 1.000
     - 1.98
     - 0.001
   * - ff
     - 3.0
     - 125
     - 0.000
     - 0.000
     - 1.000
     - 2.01
     - 0.548
   * - ff
     - 3.6
     - -40
     - 0.000
     - 0.000
     - 1.000
     - 2.47
     - 0.002
   * - ff
     - 3.6
     - 125
     - 0.000
     - 0.000
     - 1.000
     - 2.47
     - 0.667
   * - fs
     - 3.0
     - -40
     - 0.000
     - 0.000
     - 1.000
     - 1.92
     - 0.000
   * - fs
     - 3.0
     - 125
     - 0.000
     - 0.000
     - 1.000
     - 2.01
     - 0.189
   * - fs
     - 3.6
     - -40
     - 0.000
     - 0.000
     - 1.000
     - 2.40
     - 0.000
   * - fs
     - 3.6
     - 125
     - 0.000
     - 0.000
     - 1.000
     - 2.47
     - 0.234

X stays below 0.001 of VDDH at every point after either ramp, QB sits at
VDDH, and the VDDH current is at most 0.67 nA (ff, 3.6 V, 125 C).

The same bench was also run with the gate of MNC tied to VSS, which leaves the
rest of the cell as it is and shows what the clear does. Table 6 gives the
results of the same run.

.. list-table:: Table 6. Power-up with the gate of MNC at VSS
   :header-rows: 1
   :widths: 10 10 10 14 14 12 10 14

   * - Process
     - VDDH (V)
     - Temp (C)
     - X/VDDH, 100 us ramp
     - X/VDDH, 100 ns ramp
     - QB/VDDH
     - CLR (V)
     - IDDH (nA)
   * - tt
     - 3.0
     - -40
     - 0.055
     - 0.000
     - 0.419
     - 1.88
     - 65281
   * - tt
     - 3.0
     - 125
     - 1.000
     - 1.000
     - 0.011
     - 2.00
     - 0.199
   * - tt
     - 3.3
     - 25
     - 0.077
     - 0.079
     - 0.415
     - 2.29
     - 79185
   * - tt
     - 3.6
     - -40
     - 0.057
     - 0.058
     - 0.416
     - 2.36
     - 109486
   * - tt
     - 3.6
     - 125
     - 1.000
     - 1.000
     - 0.011
     - 2.46
     - 0.267
   * - ss
     - 3.0
     - -40
     - 0.053
     - 0.055
     - 0.420
     - 1.76
     - 52911
   * - ss
     - 3.0
     - 125
     - 0.711
     - 0.715
     - 0.381
     - 2.03
     - 46216
   * - ss
     - 3.6
     - -40
     - 0.052
     - 0.052
     - 0.417
     - 2.23
     - 90553
   * - ss
     - 3.6
     - 125
     - 0.417
     - 0.432
     - 0.379
     - 2.48
     - 80034
   * - sf
     - 3.0
     - -40
     - 0.065
     - 0.066
     - 0.427
     - 1.82
     - 69301
   * - sf
     - 3.0
     - 125
     - 0.575
     - 0.589
     - 0.400
     - 2.01
     - 59768
   * - sf
     - 3.6
     - -40
     - 0.066
     - 0.067
     - 0.424
     - 2.30
     - 116101
   * - sf
     - 3.6
     - 125
     - 0.549
     - 0.560
     - 0.386
     - 2.46
     - 97455
   * - ff
     - 3.0
     - -40
     - 0.058
     - 0.059
     - 0.418
     - 2.01
     - 80153
   * - ff
     - 3.0
     - 125
     - 0.000
     - 1.000
     - 1.000
     - 2.01
     - 0.548
   * - ff
     - 3.6
     - -40
     - 0.061
     - 0.062
     - 0.416
     - 2.49
     - 131116
   * - ff
     - 3.6
     - 125
     - 0.000
     - 1.000
     - 1.000
     - 2.47
     - 0.667
   * - fs
     - 3.0
     - -40
     - 0.048
     - 0.049
     - 0.410
     - 1.95
     - 61588
   * - fs
     - 3.0
     - 125
     - 0.000
     - 1.000
     - 1.000
     - 2.01
     - 0.189
   * - fs
     - 3.6
     - -40
     - 0.050
     - 0.050
     - 0.409
     - 2.43
     - 103138
   * - fs
     - 3.6
     - 125
     - 0.000
     - 1.000
     - 1.000
     - 2.47
     - 0.234

Without the clear, QB stays at 0.41 to 0.43 of VDDH after the 100 us ramp at
-40 C and 25 C, and the cell draws 53 uA to 131 uA from VDDH. The 100 ns ramp
gives the same, except at tt with 3.0 V and -40 C, where the QB side won. At
125 C the outcome depends on the process and the ramp. At tt the Q side won
with both ramps, so X went to VDDH. At ff and fs the QB side won after the
100 us ramp and the Q side after the 100 ns ramp. At ss and sf, QB stayed at
0.38 to 0.40 of VDDH and the cell drew 46 uA to 97 uA.


5. Supply order and loss of VDD
===============================

The cell needs no order of its supplies. With VDDH first, X stays low
(section 4) until VDD comes up, and then follows A. With VDD first, the input
inverter drives INB, so MN1 (A low) or MN2 (A high) is on while VDDH rises
and X follows A. When VDD is lost while VDDH is held, A and INB fall to VSS.
MPD turns on as A falls, CLR rises and MNC pulls Q to VSS, so QB rises and X
falls. The cell then draws only leakage from VDDH.

The bench runs both orders with 100 us ramps, with A held at VSS or following
VDD, and 0.1 pF on X. The first supply ramps from 1 us and the second from
1 ms (VDD first) or 5 ms (VDDH first), and X is read at 9.9 ms, at least
4.8 ms after both supplies are up. The VDDH current with both supplies up is
averaged over 9.0 ms to 9.9 ms in the VDDH-first copies. Table 7 gives X as a
share of VDDH, the VDDH current and VLIM with A high, from
``.venv/bin/python benches/lsup_study.py`` with the bench
benches/powerup_study.sp, run on 2026-12-20.

.. list-table:: Table 7. Supply order
   :header-rows: 1
   :widths: 9 9 9 10 10 10 10 11 11 11

   * - Process
     - VDDH (V)
     - Temp (C)
     - VDDH first, A = 0
     - VDDH first, A = 1
     - VDD first, A = 0
     - VDD first, A = 1
     - IDDH, A = 0 (nA)
     - IDDH, A = 1 (nA)
     - VLIM, A = 1 (V)
   * - tt
     - 3.0
     - -40
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.00
     - 0.00
     - 1.83
   * - tt
     - 3.0
     - 125
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.14
     - 0.44
     - 1.80
   * - tt
     - 3.3
     - 25
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.00
     - 0.04
     - 1.94
   * - tt
     - 3.6
     - -40
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.00
     - 0.02
     - 2.08
   * - tt
     - 3.6
     - 125
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.17
     - 8.30
     - 2.05
   * - ss
     - 3.0
     - -40
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.00
     - 0.00
     - 1.77
   * - ss
     - 3.0
     - 125
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.04
     - 0.14
     - 1.75
   * - ss
     - 3.6
     - -40
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.00
     - 0.00
     - 2.03
   * - ss
     - 3.6
     - 125
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.05
     - 2.75
     - 2.00
   * - sf
     - 3.0
     - -40
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.00
     - 0.00
     - 1.73
   * - sf
     - 3.0
     - 125
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.16
     - 0.63
     - 1.70
   * - sf
     - 3.6
     - -40
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.00
     - 0.05
     - 1.97
   * - sf
     - 3.6
     - 125
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.19
     - 15.45
     - 1.95
   * - ff
     - 3.0
     - -40
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.00
     - 0.01
     - 1.76
   * - ff
     - 3.0
     - 125
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.55
     - 5.63
     - 1.74
   * - ff
     - 3.6
     - -40
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.00
     - 2.69
     - 2.01
   * - ff
     - 3.6
     - 125
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.66
     - 114.34
     - 2.00
   * - fs
     - 3.0
     - -40
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.00
     - 0.00
     - 1.82
   * - fs
     - 3.0
     - 125
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.19
     - 1.20
     - 1.79
   * - fs
     - 3.6
     - -40
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.00
     - 0.13
     - 2.06
   * - fs
     - 3.6
     - 125
     - 0.000
     - 1.000
     - 0.000
     - 1.000
     - 0.23
     - 24.72
     - 2.04

X follows A at every point for either order. The runs with the gate of MNC
tied to VSS gave the same X, the same currents to within 0.01 nA and the same
VLIM, so the clear plays no part once both supplies are up.

Note that MPD does not turn fully off while A is at VDD. With no current,
MD1 and MD2 hold VLIM at 1.73 V to 2.48 V (CLR in Table 5). With A at VDD,
MPD conducts in weak inversion and VLIM settles at 1.70 V to 2.08 V, where
the current of MD1 and MD2 equals that of MPD, and this current flows on
through MND to VSS. At 125 C and 3.6 V, VLIM lies 0.41 V to 0.51 V lower with
A high than with A low. The VDDH current with A high is 0.04 nA at tt, 3.3 V
and 25 C, but at 125 C and 3.6 V it reaches 8.3 nA at tt, 15 nA at sf, 25 nA
at fs and 114 nA at ff, against at most 0.66 nA with A low. The comparison
study of the Avrel architecture, section 9, accepts a converter only with no
static current above 10 nA after settling, and the sf, ff and fs points at
125 C and 3.6 V exceed it.

The loss bench starts with both supplies up and A at VDD, holds VDDH, and lets
VDD fall from its value to 0 in 1 us, with A following VDD. The clear time
runs from VDD falling through 0.3 V to X falling through 10 % of VDDH, and it
is negative where X falls before VDD reaches 0.3 V. The loss is timed in a
transient with steps of at most 5 ns. X and the VDDH current after the loss
are read about 9.9 ms after VDD reaches 0, the current averaged over the
0.9 ms before. Table 8 gives the results with the clear and with the gate of
MNC tied to VSS, from ``.venv/bin/python benches/lsup_study.py`` with the
bench benches/powerup_study.sp, run on 2026-12-20.

.. list-table:: Table 8. Loss of VDD
   :header-rows: 1
   :widths: 9 9 9 11 11 11 11 14 14

   * - Process
     - VDDH (V)
     - Temp (C)
     - Clear time (ns)
     - VDD at X = 10 % (V)
     - X/VDDH after
     - IDDH after (nA)
     - X/VDDH after, MNC gate at VSS
     - IDDH after, MNC gate at VSS (nA)
   * - tt
     - 3.0
     - -40
     - 122.2
     - 0.15
     - 0.000
     - 0.000
     - 1.000
     - 0.000
   * - tt
     - 3.0
     - 125
     - -97.6
     - 0.42
     - 0.000
     - 0.143
     - 1.000
     - 0.199
   * - tt
     - 3.3
     - 25
     - -137.8
     - 0.47
     - 0.000
     - 0.000
     - 1.000
     - 0.001
   * - tt
     - 3.6
     - -40
     - -202.9
     - 0.54
     - 0.000
     - 0.000
     - 1.000
     - 0.000
   * - tt
     - 3.6
     - 125
     - -211.7
     - 0.55
     - 0.000
     - 0.172
     - 1.000
     - 0.267
   * - ss
     - 3.0
     - -40
     - 455.0
     - 0.00
     - 0.000
     - 0.000
     - 1.000
     - 0.000
   * - ss
     - 3.0
     - 125
     - -24.8
     - 0.33
     - 0.000
     - 0.045
     - 0.878
     - 31476
   * - ss
     - 3.6
     - -40
     - -30.4
     - 0.33
     - 0.000
     - 0.000
     - 1.000
     - 0.000
   * - ss
     - 3.6
     - 125
     - -214.9
     - 0.53
     - 0.000
     - 0.053
     - 0.766
     - 67098
   * - sf
     - 3.0
     - -40
     - 159.9
     - 0.13
     - 0.000
     - 0.000
     - 1.000
     - 0.000
   * - sf
     - 3.0
     - 125
     - -119.9
     - 0.43
     - 0.000
     - 0.164
     - 0.729
     - 55719
   * - sf
     - 3.6
     - -40
     - -225.1
     - 0.54
     - 0.000
     - 0.000
     - 1.000
     - 0.000
   * - sf
     - 3.6
     - 125
     - -259.9
     - 0.58
     - 0.000
     - 0.192
     - 0.679
     - 92379
   * - ff
     - 3.0
     - -40
     - -95.1
     - 0.40
     - 0.000
     - 0.001
     - 1.000
     - 0.000
   * - ff
     - 3.0
     - 125
     - -139.9
     - 0.45
     - 0.000
     - 0.548
     - 1.000
     - 0.724
   * - ff
     - 3.6
     - -40
     - -275.1
     - 0.60
     - 0.000
     - 0.002
     - 1.000
     - 0.000
   * - ff
     - 3.6
     - 125
     - -248.0
     - 0.57
     - 0.000
     - 0.667
     - 1.000
     - 0.934
   * - fs
     - 3.0
     - -40
     - 99.9
     - 0.19
     - 0.000
     - 0.000
     - 1.000
     - 0.000
   * - fs
     - 3.0
     - 125
     - -94.9
     - 0.40
     - 0.000
     - 0.189
     - 1.000
     - 0.337
   * - fs
     - 3.6
     - -40
     - -230.1
     - 0.55
     - 0.000
     - 0.000
     - 1.000
     - 0.000
   * - fs
     - 3.6
     - 125
     - -219.9
     - 0.54
     - 0.000
     - 0.234
     - 1.000
     - 0.434

With the clear, X falls below 10 % of VDDH at every point, at most 455 ns
after VDD crosses 0.3 V (ss, 3.0 V, -40 C, where X falls 177 ns after VDD
reaches 0). At most points X falls while VDD is still between 0.33 V and
0.60 V. After the loss, X is below 0.001 of VDDH and the VDDH current is at
most 0.67 nA. Without the clear, X stays at VDDH after the loss, and at ss and
sf at 125 C it sits at 0.68 to 0.88 of VDDH while the cell draws 31 uA to
92 uA.

On loss of VDD with VDDH held, X therefore falls to VSS and stays there while
VDDH is held, and the cell then draws only leakage from VDDH. Signoff checks
this on the extracted netlist with the bench benches/vdd_loss.sp, in which A
is tied to VDD and held high from the operating point, and VDD falls from the
corner's VDD to 0 in 1 us from 5 us while VDDH is held. The row
lsup_x1_vdd_loss allows at most 10 us from VDD falling through 0.3 V to X
below 10 % of VDDH, at the typical and slow corners at -40 C, 25 C and 125 C,
and holds for this fall from rest only (section 7). The row
lsup_x1_static_iddh allows at most 100 nA of VDDH current with both supplies
up, the higher of A = 0 and A = 1, at the typical corner and 25 C. Section 7.3
gives the figures of both rows from the current sign-off run.

The signoff bench counts from the crossing of VDD. It takes the first time
point at or after the crossing at which X lies below 10 % of VDDH, and its
steps are at most 10 ns long. Where X is already below the limit when VDD
crosses 0.3 V, the time is therefore 0 or less than one step. Table 8 and
Table 9 (section 6) instead interpolate the crossing of X, which can come
before that of VDD, and give a negative time there.


6. Loss of VDD: ways to a safe state
====================================

Three ways can bring X to VSS when VDD is lost with A high while VDDH is held.
The first (a) is the detector in the VDDH domain that the cell holds (MD1, MD2,
MPD, MND and MNC, section 1). The second (b) drops the detector and adds a
PMOS from VDDH to QB that pulls QB up against the leakage of the core once MN2
is off. The third (c) drops MD1, MD2, MPD and MND, and drives the gate of MNC
from a new input CLRH at VDDH level, which a block outside the cell raises
when VDD falls. Ways b and c were simulated as edits of the schematic netlist,
made by the driver at run time.

Two bias PMOS devices were run for way b. The first (10/0.4, gate at VDDH) is
off and passes leakage alone. The second (0.15/200, gate at VSS) is on, and
its length sets its current near 100 nA at tt and 25 C. For way c, an ideal
source raises CLRH from VSS to VDDH in 10 ns from the moment VDD falls through
0.3 V, so the time is the cell's own response to CLRH.

The bench (benches/lsup_study_loss.sp) holds the loss case of Table 8. Both
supplies are up from the start, A follows VDD, and VDD falls from its value to
0 in 1 us from 2 us while VDDH is held. The clear time runs from VDD falling
through 0.3 V to X falling through 10 % of VDDH. It is timed in a transient of
20 us with steps of at most 5 ns, and where X has not fallen by then, in a
second transient of 1000 s. Two more copies of the cell hold A at VSS and at
VDD with both supplies up, and their VDDH current is averaged over 15 us to
20 us of the first transient, which starts from the operating point. Every
way was run at every process with VDDH 3.0 V and 3.6 V at -40 C and 125 C,
and at tt with 3.3 V and 25 C. For way b, conversion at 1.50 um (section 3)
was also run at every point with the bias PMOS in place.

A way meets the gates when X falls below 10 % of VDDH within 10 us of VDD
crossing 0.3 V at every point run, and when the static VDDH current (the
higher of A = 0 and A = 1) is at most 100 nA at tt and 25 C. Table 9 gives,
for each way, the point at tt with 3.3 V and 25 C, and for each process the
point with the longest clear time and the point with the greatest static
current. A negative clear time means that X fell before VDD reached 0.3 V.

.. list-table:: Table 9. Ways to a safe state on loss of VDD
   :header-rows: 1
   :widths: 18 8 8 8 14 11 11 22

   * - Way
     - Process
     - VDDH (V)
     - Temp (C)
     - Clear time (us)
     - IDDH, A = 0 (nA)
     - IDDH, A = 1 (nA)
     - Notes
   * - a
     - tt
     - 3.3
     - 25
     - -0.138
     - < 0.001
     - 0.0382
     - -
   * - a
     - tt
     - 3.0
     - -40
     - 0.122
     - < 0.001
     - < 0.001
     - -
   * - a
     - tt
     - 3.6
     - 125
     - -0.212
     - 0.171
     - 8.30
     - -
   * - a
     - ss
     - 3.0
     - -40
     - 0.455
     - < 0.001
     - < 0.001
     - -
   * - a
     - ss
     - 3.6
     - 125
     - -0.215
     - 0.0518
     - 2.75
     - -
   * - a
     - sf
     - 3.0
     - -40
     - 0.157
     - < 0.001
     - < 0.001
     - -
   * - a
     - sf
     - 3.6
     - 125
     - -0.257
     - 0.190
     - 15.4
     - -
   * - a
     - ff
     - 3.0
     - -40
     - -0.0951
     - < 0.001
     - 0.00737
     - -
   * - a
     - ff
     - 3.6
     - 125
     - -0.248
     - 0.664
     - 114
     - -
   * - a
     - fs
     - 3.0
     - -40
     - 0.0972
     - < 0.001
     - < 0.001
     - -
   * - a
     - fs
     - 3.6
     - 125
     - -0.220
     - 0.233
     - 24.7
     - -
   * - b, 10/0.4, gate at VDDH
     - tt
     - 3.3
     - 25
     - 3.53 × 10⁴
     - < 0.001
     - 0.00268
     - Converts, timed in the 1000 s run
   * - b, 10/0.4, gate at VDDH
     - tt
     - 3.0
     - -40
     - 2.66 × 10⁶
     - < 0.001
     - < 0.001
     - Converts, timed in the 1000 s run
   * - b, 10/0.4, gate at VDDH
     - tt
     - 3.6
     - 125
     - 55.4
     - 0.152
     - 0.663
     - Converts, timed in the 1000 s run
   * - b, 10/0.4, gate at VDDH
     - ss
     - 3.0
     - -40
     - 5.19 × 10⁶
     - < 0.001
     - < 0.001
     - Converts, timed in the 1000 s run
   * - b, 10/0.4, gate at VDDH
     - ss
     - 3.6
     - 125
     - 131
     - 0.0478
     - 0.239
     - Converts, timed in the 1000 s run
   * - b, 10/0.4, gate at VDDH
     - sf
     - 3.0
     - -40
     - 1.11 × 10⁶
     - < 0.001
     - < 0.001
     - Converts, timed in the 1000 s run
   * - b, 10/0.4, gate at VDDH
     - sf
     - 3.6
     - 125
     - 33.2
     - 0.182
     - 0.964
     - Converts, timed in the 1000 s run
   * - b, 10/0.4, gate at VDDH
     - ff
     - 3.0
     - -40
     - 7.74 × 10⁴
     - < 0.001
     - 0.00475
     - Converts, timed in the 1000 s run
   * - b, 10/0.4, gate at VDDH
     - ff
     - 3.6
     - 125
     - 20.5
     - 0.563
     - 2.15
     - Converts, timed in the 1000 s run
   * - b, 10/0.4, gate at VDDH
     - fs
     - 3.0
     - -40
     - 5.55 × 10⁶
     - < 0.001
     - < 0.001
     - Converts, timed in the 1000 s run
   * - b, 10/0.4, gate at VDDH
     - fs
     - 3.6
     - 125
     - 93.3
     - 0.190
     - 0.599
     - Converts, timed in the 1000 s run
   * - b, 0.15/200, gate at VSS
     - tt
     - 3.3
     - 25
     - -0.0401
     - < 0.001
     - 90.8
     - Converts
   * - b, 0.15/200, gate at VSS
     - tt
     - 3.0
     - 125
     - 0.181
     - 0.126
     - 50.3
     - Converts
   * - b, 0.15/200, gate at VSS
     - tt
     - 3.6
     - -40
     - -0.146
     - < 0.001
     - 148
     - Converts
   * - b, 0.15/200, gate at VSS
     - ss
     - 3.0
     - 125
     - 0.117
     - 0.0406
     - 46.3
     - Converts
   * - b, 0.15/200, gate at VSS
     - ss
     - 3.6
     - -40
     - -0.232
     - < 0.001
     - 138
     - Converts
   * - b, 0.15/200, gate at VSS
     - sf
     - 3.0
     - 125
     - 0.143
     - 0.156
     - 52.1
     - Converts
   * - b, 0.15/200, gate at VSS
     - sf
     - 3.6
     - -40
     - -0.204
     - < 0.001
     - 153
     - Converts
   * - b, 0.15/200, gate at VSS
     - ff
     - 3.0
     - 125
     - 0.236
     - 0.464
     - 54.5
     - Converts
   * - b, 0.15/200, gate at VSS
     - ff
     - 3.6
     - -40
     - -0.109
     - 0.00178
     - 158
     - Converts
   * - b, 0.15/200, gate at VSS
     - fs
     - 3.0
     - 125
     - 0.208
     - 0.153
     - 48.4
     - Converts
   * - b, 0.15/200, gate at VSS
     - fs
     - 3.6
     - -40
     - -0.139
     - < 0.001
     - 143
     - Converts
   * - c
     - tt
     - 3.3
     - 25
     - 0.00552
     - < 0.001
     - < 0.001
     - -
   * - c
     - tt
     - 3.0
     - 125
     - 0.00659
     - 0.126
     - 0.141
     - -
   * - c
     - tt
     - 3.6
     - 125
     - 0.00580
     - 0.152
     - 0.180
     - -
   * - c
     - ss
     - 3.0
     - 125
     - 0.00766
     - 0.0406
     - 0.0373
     - -
   * - c
     - ss
     - 3.6
     - 125
     - 0.00608
     - 0.0478
     - 0.0469
     - -
   * - c
     - sf
     - 3.0
     - 125
     - 0.00725
     - 0.156
     - 0.0772
     - -
   * - c
     - sf
     - 3.6
     - 125
     - 0.00583
     - 0.182
     - 0.0963
     - -
   * - c
     - ff
     - 3.0
     - 125
     - 0.00633
     - 0.464
     - 0.591
     - -
   * - c
     - ff
     - 3.6
     - 125
     - 0.00554
     - 0.563
     - 0.757
     - -
   * - c
     - fs
     - 3.0
     - 125
     - 0.00689
     - 0.153
     - 0.282
     - -
   * - c
     - fs
     - 3.6
     - 125
     - 0.00574
     - 0.190
     - 0.361
     - -

The detector (a) clears within 0.455 us at every point (ss, 3.0 V, -40 C). It
draws 0.038 nA at tt and 25 C, and up to 114 nA at ff with 3.6 V and 125 C,
where MPD conducts in weak inversion (section 5). Its figures agree with
Tables 7 and 8 within 1 % and 3.2 ns.

The off bias PMOS (b, gate at VDDH) draws no more than leakage, but QB rises
only as fast as that leakage charges it. X falls 35 ms after the crossing at
tt and 25 C, 0.077 s to 5.6 s after it at -40 C and 3.0 V, and 20.5 us to
131 us after it even at 125 C and 3.6 V. At ss and -40 C the time would have
to fall by a factor of about 5 × 10⁵ to meet 10 us. The leakage of an off
PMOS grows about in proportion to its width, so no width that fits the cell
meets the clear time. The on bias PMOS (b, gate at VSS) clears within
0.236 us at every point and draws 90.8 nA at tt and 25 C, so this size meets
both gates. Its current flows through MN2 whenever A is high, and it rises to
158 nA at ff with 3.6 V and -40 C. Its gate is 200 um long, against a cell
width of 20.16 um. Both bias devices leave conversion at 1.50 um intact at
every point, and the cell holds its state with either.

The clear input (c) clears within 7.7 ns of VDD crossing 0.3 V, when CLRH
starts to rise. The cell then draws at most 0.76 nA (ff, 3.6 V, 125 C), and
less than 0.001 nA at tt and 25 C. The block must then provide the following:

* A supervisor of VDD in the VDDH domain, which drives CLRH to VDDH while VDD
  is below its threshold and to VSS otherwise. The threshold must lie between
  0.3 V and the lowest VDD in operation (1.08 V), with the supervisor's
  tolerance and hysteresis inside that range. With a threshold below 0.3 V, a
  VDD that stops falling between the threshold and 0.3 V would leave X high.
* A response of CLRH within 10 us of VDD falling through 0.3 V, less the
  7.7 ns that the cell takes. A higher threshold gains the time that VDD takes
  to fall from it to 0.3 V, which depends on how fast VDD falls, so the delay
  is best counted from the threshold.
* A supervisor current that, shared among the converters it serves, stays
  below 0.037 nA for each converter at tt and 25 C, if the way is to draw less
  than the detector.
* One more 3.3 V net, routed to a sixth pin of every converter. One net per
  VDD domain suffices, because every converter of the domain loses the same
  VDD, and a net for each converter adds routing but no function.
* CLRH at VDDH from the first rise of VDDH until VDD is valid. With CLRH at
  VSS while VDDH comes up and VDD is at 0, the core is that of Table 6, which
  was run with the gate of MNC at VSS and the rest of the detector driving
  only that gate. QB then stays at 0.41 to 0.43 of VDDH with 53 uA to 131 uA
  from VDDH at -40 C and 25 C, and at tt and 125 C X rises to VDDH. The
  supervisor must therefore assert CLRH over the whole ramp of VDDH, which
  the detector does by itself (section 4).

The detector is kept. The detector, the on bias PMOS and, as far as the cell
goes, the clear input all meet both gates. The detector draws 0.038 nA at tt
and 25 C, about 2400 times less than the on bias PMOS (90.8 nA, 91 % of the
limit), and it also clears the latch at power-up. The on bias PMOS clears
faster (at most 0.236 us against 0.455 us), but it draws more at its worst
point (158 nA against 114 nA) and needs a gate ten times the width of the
cell. The clear input is the fastest and draws the least in the cell, but it
needs a supervisor, a routed net and a pin outside the cell, and it loses the
power-up clear unless CLRH is valid from the first rise of VDDH.

The figures of Table 9 come from ``.venv/bin/python benches/lsup_study.py
loss`` with the benches benches/lsup_study_loss.sp and benches/lsup_sizing.sp,
run on 2026-12-20.


7. Static current when hot
==========================

With A high and both supplies up, MPD is held off only by the difference
between VLIM and VDD. The first detector (MD1 and MD2 1.0/0.45 um, MPD
0.3/0.4 um) let MPD conduct in weak inversion at 125 C and VDDH 3.6 V, and the
current flowed on through MND to VSS. At VDD 1.08 V the schematic drew
19.4 nA at tt, 2.75 nA at ss, 15.5 nA at sf, 114 nA at ff and 24.7 nA at fs
from VDDH. The detector must draw at most 10 nA at every process at 125 C and
VDDH 3.6 V, with A low and with A high, for every VDD from 1.08 V up to the
1.2 V devices' rated 1.65 V (the kit's SG13G2 Process Specification, sections
2.1 and 2.2). It must also still clear X within 10 us of VDD falling through
0.3 V at every process, at -40 C, 25 C and 125 C, with VDDH 3.0 V and 3.6 V,
for VDD falling to 0 in 1 us with A held high since power-up. After A has
toggled, or when VDD falls more slowly, the clear at -40 C takes longer than
10 us (seen at ss and tt, VDDH 3.0 V): activity of A drains VLIM, and the
diodes refill it slowly when cold.

7.1 Detector variants on the schematic
--------------------------------------

The two gates pull the detector in opposite directions. VLIM lies about two
NMOS thresholds below VDDH, so it rises at 125 C, where MPD leaks, and falls at
-40 C, where the clear needs it. A weaker chain or a weaker MPD cuts the hot
current and slows the clear at ss, -40 C and VDDH 3.0 V, the point with the
lowest VLIM. Table 10 gives the variants that were run on the schematic: the
greatest static current over the five processes and the VDD sweep, the current
with A high at each process (the greatest over the sweep, which lies at
1.08 V), and the longest clear time over the 30 loss points. The table comes
from ``.venv/bin/python benches/lsup_detector.py`` with the benches
benches/lsup_detector_static.sp and benches/lsup_study_loss.sp, run on
2026-12-20 at commit fdd3d09 (12 min 28 s with two workers).

.. list-table:: Table 10. Detector variants on the schematic (nA, us)
   :header-rows: 1
   :widths: 30 8 8 8 8 8 9 9 12

   * - Variant
     - tt
     - ss
     - sf
     - ff
     - fs
     - Greatest
     - Clear
     - Gates met
   * - first detector
     - 19.40
     - 2.75
     - 15.45
     - 114.34
     - 24.72
     - 114.34
     - 0.455
     - no
   * - diodes 0.3/2.0
     - 1.30
     - 0.25
     - 1.15
     - 6.98
     - 1.58
     - 6.98
     - 12.5
     - no
   * - diodes 0.3/2.0, MPD 0.3/2.0
     - 0.32
     - 0.08
     - 0.21
     - 1.36
     - 0.53
     - 1.36
     - 122
     - no
   * - diodes 0.3/2.0, MNC 1.5
     - 1.33
     - 0.26
     - 1.17
     - 7.12
     - 1.65
     - 7.12
     - 20.4
     - no
   * - diodes 0.3/2.0, MPD 1.0/0.4
     - 1.30
     - 0.28
     - 1.10
     - 6.38
     - 1.66
     - 6.38
     - 10.4
     - no
   * - three diodes 1.0/0.45
     - 0.29
     - 0.07
     - 0.18
     - 1.59
     - 0.53
     - 1.59
     - 2230
     - no
   * - two MPD 0.3/0.4 in series
     - 10.92
     - 1.54
     - 8.66
     - 66.36
     - 14.01
     - 66.36
     - 0.545
     - no
   * - diodes 0.3/5.0, NWell of MPD at its source
     - 51.81
     - 19.91
     - 51.68
     - 113.17
     - 52.85
     - 113.17
     - 0.139
     - no
   * - MPD 0.3/2.0
     - 2.70
     - 0.49
     - 1.86
     - 13.69
     - 3.98
     - 13.69
     - 1.75
     - no
   * - diodes 1.5/0.55, MPD 0.3/2.0
     - 1.21
     - 0.26
     - 0.88
     - 5.74
     - 1.74
     - 5.74
     - 3.74
     - yes
   * - diodes 1.5/0.6, MPD 0.3/2.0
     - 0.96
     - 0.21
     - 0.70
     - 4.45
     - 1.39
     - 4.45
     - 5.06
     - yes
   * - diodes 1.5/0.6, MPD 0.3/2.0, MCR 1.5/2.0 (built)
     - 0.96
     - 0.21
     - 0.70
     - 4.45
     - 1.39
     - 4.45
     - 0.037
     - yes

Every longest clear time of Table 10 lies at ss, -40 C and VDDH 3.0 V, except
for the built detector, whose longest lies at fs, 125 C and 3.0 V. A third
diode cuts the current most but leaves VLIM too low to clear at -40 C. A second
MPD in series, or MPD in an NWell of its own at its source, keeps the current
far above the limit. The minimum-length diodes leak most at 125 C, and a
length of 0.55 um or 0.6 um with an MPD 2 um long meets both gates. Of these,
the 0.6 um diodes keep the larger margin on the current (4.45 nA at ff).

7.2 Extracted layout and the reservoir capacitor
------------------------------------------------

The schematic carries no junction or wiring capacitance, and the extracted
cell cleared far more slowly than Table 10 gives. At -40 C the diodes carry
almost no current, so CLR can rise only by the charge held on VLIM, which the
capacitance of CLR shares. In the first layout of the mended detector, the CLR
track also ran beside the A track, and A pulled CLR below VSS as it fell with
VDD. Two changes followed: the CLR track lies beside QB, which rises during the
clear, and MCR, an NMOS capacitor of 1.5/2.0 um from VLIM to VSS, holds charge
on VLIM. MCR draws no static current and lies outside the signal path.

Table 11 gives the longest clear time of the extracted avr_lsup_x1 over the same
30 loss points, for the layout before the change (commit c7a3002, tracks Q, QB,
CLR, A, INB from the bottom, no MCR) and the built layout (commit fdd3d09,
tracks CLR, QB, Q, A, INB, with MCR), each as extracted and with one edit of
the extracted netlist. The static currents of every row equal those of the
built detector in Table 10 within 0.01 nA. The table comes from
``.venv/bin/python benches/lsup_detector.py --extracted
build/extracted/avr_lsup_x1.spice`` on each commit's own extraction, run on
2026-12-20.

.. list-table:: Table 11. Clear time of the extracted avr_lsup_x1
   :header-rows: 1
   :widths: 30 40 15 15

   * - Layout
     - Netlist
     - Longest clear (us)
     - Where
   * - c7a3002
     - as extracted
     - 30.2
     - ss, -40 C, 3.0 V
   * - c7a3002
     - without the wiring capacitance from A to CLR
     - 16.9
     - ss, -40 C, 3.0 V
   * - fdd3d09 (built)
     - as extracted
     - 0.314
     - ss, -40 C, 3.0 V
   * - fdd3d09 (built)
     - without MCR
     - 15.2
     - ss, -40 C, 3.0 V
   * - fdd3d09 (built)
     - without the wiring capacitance from A to CLR
     - 0.295
     - ss, -40 C, 3.0 V

7.3 The built detector
----------------------

The mended detector was run again through the power-up, supply-order and
loss benches of sections 4 to 6 on the schematic, with
``.venv/bin/python benches/lsup_study.py power loss`` on 2026-12-20 at commit
fdd3d09 (11 min 18 s with two workers). At every point of Table 5, X stays
below 0.001 of VDDH after both ramps, QB sits at VDDH, and the VDDH current is
at most 0.66 nA (ff, 3.6 V, 125 C). X follows A at every point of Table 7 for
either supply order. On loss of VDD from rest, VDD falling in 1 us, X falls
below 10 % of VDDH within 0.040 us of VDD crossing 0.3 V at every point (fs,
3.0 V, 125 C), and the detector remains the way that section 6 keeps.

Two own rows of signoff/avrel.toml hold the detector of both converters on
their extracted netlists in every sign-off run. lsup_x1_static_hot and
lsup_dcvs_x1_static_hot run benches/lsup_hot.py, which loads each of the
kit's tt, ss, ff, sf and fs sections at 125 C and VDDH 3.6 V, sweeps VDD from
1.08 V to 1.65 V in 10 mV steps with A low and with A high, and prints the
greatest VDDH current. The bench fails where X leaves its rail by more than
10 % of VDDH over the sweep. The rows lsup_x1_vdd_loss and
lsup_dcvs_x1_vdd_loss hold the clear time at both corners at -40 C, 25 C and
125 C, for VDD falling in 1 us with A held high since power-up (section 5).
No row holds the clear after A has toggled or with a slower fall of VDD
(section 7; the row case:lsup_vdd_loss_after_activity of signoff/pending).
In the spec group of the sign-off run on commit 9be95dc (2026-12-21),
avr_lsup_x1 drew at most 4.45 nA (ff, A high, VDD 1.08 V), cleared within
0.313 us (slow corner, -40 C) and drew 0.0012 nA at the typical corner and
25 C (lsup_x1_static_iddh), and avr_lsup_dcvs_x1 gave the same figures within
0.001 nA.
tests/test_lsup_hot.py compares the swept current at ff, 1.08 V and A high
with a transient of 50 us that averages the settled current (tests/cases/
lsup_hot_check.sp), within 5 %.


8. Runs
=======

Table 12 lists the runs behind the figures of this document.

.. list-table:: Table 12. Runs
   :header-rows: 1
   :widths: 34 30 12 24

   * - Command, from the repository root
     - Decks
     - Date
     - Figures
   * - ``.venv/bin/python benches/lsup_study.py`` (order, sizing and power
       studies, 7 min 49 s with six workers)
     - benches/lsup_sizing.sp, benches/powerup_study.sp
     - 2026-12-20
     - Tables 2 to 8
   * - ``.venv/bin/python benches/lsup_study.py loss`` (ways to a safe
       state, 1 min 15 s with six workers)
     - benches/lsup_study_loss.sp, benches/lsup_sizing.sp
     - 2026-12-20
     - Table 9
   * - ``signoff sim signoff/avrel.toml lsup_sf`` (extracted netlist)
     - benches/lsup.sp through benches/lsup_sf.py
     - 2026-12-20
     - sf conversion in section 3
   * - ``signoff run signoff/avrel.toml --only spec -v`` at 9be95dc
       (extracted netlists, 2 min 17 s on eight cores)
     - benches/vdd_loss.sp, benches/lsup_hot.sp through benches/lsup_hot.py
     - 2026-12-21
     - section 7.3
   * - ``.venv/bin/python -m pytest -q tests/test_lsup_study.py`` (72
       tests passed)
     - benches/lsup_sizing.sp, benches/lsup_study_loss.sp,
       tests/cases/lsup_study_standin.sp, tests/cases/lsup_study_check.sp,
       tests/cases/lsup_study_loss_check.sp
     - 2026-12-20
     - the delay and clear time checks below
   * - ``.venv/bin/python benches/lsup_detector.py`` at fdd3d09 (12 min
       28 s with two workers)
     - benches/lsup_detector_static.sp, benches/lsup_study_loss.sp
     - 2026-12-20
     - Table 10
   * - ``.venv/bin/python benches/lsup_detector.py --extracted
       build/extracted/avr_lsup_x1.spice`` at c7a3002 (the edits as_drawn
       and uncoupled) and at fdd3d09 (all three edits)
     - benches/lsup_detector_static.sp, benches/lsup_study_loss.sp
     - 2026-12-20
     - Table 11
   * - ``.venv/bin/python benches/lsup_study.py power loss`` at fdd3d09
       (11 min 18 s with two workers)
     - benches/powerup_study.sp, benches/lsup_study_loss.sp,
       benches/lsup_sizing.sp
     - 2026-12-20
     - section 7.3

benches/lsup_study.py reads the schematic netlist and writes its MOS devices
as subcircuit calls of the kit's models, with MN1 and MN2 at the swept width.
For the swapped order it exchanges the drain and source nets of MP3 with those
of MP1 and those of MP4 with those of MP2. For Tables 6 and 8 it ties the gate
of MNC to VSS. For Table 9 it gives the cell the port CLRH, which only way c
wires to the gate of MNC. Way b drops MD1, MD2, MPD, MND and MNC and adds the
bias PMOS (XMPB), and way c drops MD1, MD2, MPD and MND. Since the mended
detector, both ways also drop MCR. The schematic file
itself is not changed. The driver writes one
deck per process, temperature, VDDH and variant under build/lsup_study. Each
deck loads the kit's models in the same way as the decks that
``signoff sim signoff/avrel.toml lsup --schematic`` left under build/signoff.
It loads the MOS, resistor, capacitor, HBT and diode corner libraries at the
process's section (the typical diode section at tt, sf and fs), the bond pad
models, seed 1 and the kit's four OSDI files. The driver
runs ngspice on the decks in a pool of six workers with one thread each, and
the sizing bench runs every width of a point in one ngspice process. A run
fails on an ngspice error, a missing or garbled value, or a log that does not
reach its end. It also fails, with its name, when one of its analyses reaches
1 000 000 time points, a limit that the driver sets before every analysis. A
failed measure is accepted only for a delay or the loss time, for which the
bench prints a marked value. A point of Table 9 where the cell
does not hold X within 10 % of VDDH before the loss and with A high, and below
10 % of VDDH with A low, is marked in its notes, and its way then fails the
gates. No point was so marked.

The tests check the log parser on missing and garbled output, the choice of
the smallest width and of the least margin with their inputs in either order,
and the conversion limits on an ideal stand-in whose X reaches 0.89 or 0.91 of
VDDH, falls to 0.09 or 0.11 of VDDH, or arrives 19.9 ns or 20.1 ns after the
edge. A hand-written deck gives tPHL 2.03 ns and tPLH 1.75 ns at ss, 1.08 V,
VDDH 3.0 V and 125 C, against 2.02 ns and 1.75 ns in Table 3, and the test
holds the two within 10 %.

For the ways of section 6 the tests check the parser on missing, garbled and
out-of-range output, the limits of 10 us and 100 nA just inside and just
outside, the state limits at 0.1 and 0.9 of VDDH, the choice of the longest
clear time, the greatest current and the way to keep with their inputs in
either order, and the netlist edits of each way. A hand-written deck gives a
clear time of 454.96 ns at ss, 1.08 V, VDDH 3.0 V and -40 C, against
454.96 ns from the driver and 0.455 us in Table 9, and the test holds the two
within 10 %. This was run with the first detector. With the mended detector
the schematic clears before VDD reaches 0.3 V, so the test now runs the mended
detector without MCR, where the hand-written deck gives 5060.34 ns and the
driver 5059.94 ns (5.06 us in Table 10).

tests/test_lsup_detector.py checks the netlist edits of every variant of
Table 10 and of the extracted edits of Table 11, the choice of the greatest
current with its inputs in either order, and the two gates at 9.9 nA and
10.1 nA, 9.9 us and 10.1 us, and with X off its rail. The detector study reuses
the loss deck, runner and parser of benches/lsup_study.py, which are tested
as described above.

The study's own runs use no mismatch samples and no extracted netlist, and
they do not cover the loss of VDDH while VDD is held.
