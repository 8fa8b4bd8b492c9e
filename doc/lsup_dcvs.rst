..
   ==============================================================================
   lsup_dcvs.rst  Design of the DCVS up-converter avr_lsup_dcvs_x1
   ==============================================================================

=============================
avr_lsup_dcvs_x1 up-converter
=============================

avr_lsup_dcvs_x1 converts the input A, which swings between VSS and VDD
(1.2 V), into the output X, which swings between VSS and VDDH (3.3 V), with
X = A. It is the differential cascode voltage switch (DCVS) level converter of
"A Power-Saving CMOS Level Converter for Dual Supply Voltages", section 2, and
it is the reference against which the library's PSLC up-converter avr_lsup_x1
is measured (doc/lsup_compare.rst). It carries the same VDD-loss clear as
avr_lsup_x1 and can be used in a design, for example on a monitor output as in
the block avrel_pipe.


1. Topology
===========

A 1.2 V inverter makes INB from A. NMOS MN1 (gate INB) pulls Q down and NMOS
MN2 (gate A) pulls QB down. The cross-coupled PMOS MP1 (gate QB) and MP2 (gate
Q) connect VDDH straight to Q and QB, and the output inverter drives X = !QB.
When A rises, MN2 must pull QB down against MP2, which is fully on until Q has
risen. This contention is what the PSLC removes with its input-driven series
PMOS.

The cell holds the input inverter, the NMOS pair, the VDD-loss clear (MD1, MD2,
MPD, MND, MNC and MCR) and the output inverter of avr_lsup_x1 unchanged. Only
the pull-up network of Q and QB differs. Note that the names MP1 and MP2 follow
Avrel architecture, section 5.2, so they name the cross-coupled PMOS here and
the input-driven PMOS in avr_lsup_x1.

Table 1 lists the devices of cells/avr_lsup_dcvs_x1.cdl. Widths and lengths
are in um.

.. list-table:: Table 1. Devices of avr_lsup_dcvs_x1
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
   * - MP1
     - sg13_hv_pmos
     - 0.3/1.0
     - Q
     - QB
     - VDDH
     - VDDH
   * - MN1
     - sg13_hv_nmos
     - 1.5/0.45
     - Q
     - INB
     - VSS
     - VSS
   * - MP2
     - sg13_hv_pmos
     - 0.3/1.0
     - QB
     - Q
     - VDDH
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


2. Sizes
========

Every device that the two converters share has the size it has in
avr_lsup_x1, and MP1 and MP2 take the size of the PSLC's cross-coupled PMOS
MP3 and MP4 (0.3/1.0 um). The DCVS is therefore the PSLC with its two
input-driven PMOS replaced by wires. Avrel architecture, section 5.2, holds the
NMOS and output sizes equal in the comparison so that only the pull-up network
differs, and with equal cross-coupled PMOS the difference in delay, energy and
lowest converting VDD is the contention that the series PMOS removes, which is
the claim of the paper. Sizing the DCVS on its own would mix a second
difference into the comparison.

The DCVS needs a stronger NMOS than the PSLC to overpower its pull-up, because
its cross-coupled PMOS is not weakened by a series device. At the PSLC's sizes
the NMOS to PMOS ratio is the same, and it still converts at every point of
the locked and own conversion rows (section 4), so no device is widened.


3. Layout
=========

The cell is drawn by avrel/cells/avr_lsup_dcvs_x1.py on the avrel template. It
passes its pull-up network (MP1 and MP2 on one Activ in the 3.3 V island,
sharing VDDH between them) to avrel/draw/converter.py, which draws every other
device, the island, the rings and the Metal2 signal tracks of both converters.
The cell is 49 sites wide (23.52 um by 9.24 um, 217.32 um2), against 52 sites
(24.96 um, 230.63 um2) of avr_lsup_x1. Pins A and X are Metal1 strips on Metal2
tracks with two and three on-grid access points. VDDH is the Metal3 track at
mid-height, as in avr_lsup_x1. doc/template.rst, section 7, gives the rules
that set the converter's geometry.


4. Results
==========

The figures of Table 2 come from the signoff run on commit fdd3d09 (2026-12-20,
``signoff run signoff/avrel.toml``) on the extracted netlist, with VDDH 3.0 V
and 3.6 V at -40 C and 125 C at each corner for the conversion rows. The sf
row comes from ``signoff sim signoff/avrel.toml lsup_sf_dcvs`` on the same
netlist.

.. list-table:: Table 2. Sign-off figures of avr_lsup_dcvs_x1
   :header-rows: 1
   :widths: 40 30 30

   * - Row or check
     - Limit
     - Result
   * - drc, lvs, pex, lef, original, abutment with every cell
     - no violation
     - pass, 14 devices matched, 24.21 fF of wiring
   * - lsup_dcvs_x1_converts (locked), into 0.1 pF
     - 1 at every point
     - 1 at all 8 points
   * - lsup_dcvs_x1_converts_sf, sf, VDD 1.08 V
     - 1 at every point
     - 1 at all 4 points, rise 2.37 ns to 3.40 ns, fall 2.14 ns to 3.22 ns
   * - lsup_dcvs_x1_vdd_loss, clear time on loss of VDD, from rest, VDD
       falling in 1 us
     - at most 10 us
     - at most 0.313 us (slow corner, -40 C)
   * - lsup_dcvs_x1_static_iddh, typical corner, 25 C
     - at most 100 nA
     - 0.0012 nA
   * - lsup_dcvs_x1_static_hot, 125 C, VDDH 3.6 V, VDD 1.08 V to 1.65 V,
       tt, ss, ff, sf and fs, A = 0 and A = 1
     - at most 10 nA
     - 4.45 nA (ff, A = 1)
   * - powerup_x_share and powerup_iddh (locked, with both converters)
     - 0.1 of VDDH, 100 nA
     - 1.1e-10 of VDDH, 0.013 nA at the typical corner

The Liberty figures of both corners are in doc/characterise.rst, Table 3. At
the typical corner and the grid point of the specify blocks, X rises 0.758 ns
and falls 1.381 ns after A, against 0.667 ns and 1.600 ns for avr_lsup_x1.

doc/lsup_compare.rst compares both converters over VDD, VDDH, process and
temperature on their extracted netlists (``make lsup-compare`` at commit
dc94d06, 2026-12-20). At the paper's point (VDD 1.08 V, VDDH 3.6 V) the PSLC
has 0.79 to 0.93 times the delay (tPLH plus tPHL) and 0.87 to 0.95 times the
energy per cycle of the DCVS, and 1.04 to 1.05 times its rise plus fall time.
The DCVS needs a higher VDD to convert: at tt, 25 C and VDDH 3.3 V its lowest
converting VDD is 0.86 V, against 0.80 V for avr_lsup_x1, and over every
condition of the study it lies 0.04 V to 0.08 V above that of the PSLC. Its
pull-down must overpower a PMOS that is fully on, which is the contention that
the PSLC removes. The DCVS falls faster at high VDD (Figure 1 of
doc/lsup_compare.rst), because its QB rises through one PMOS rather than two
in series.
