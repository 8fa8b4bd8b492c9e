..
   ==============================================================================
   hardening.rst  Hardening rules of the Avrel library and their check
   ==============================================================================

================
Hardening rules
================

Avrel's storage cells hold their state on interlocked redundant nodes, and
every cell ties its substrate and wells through the guard rings of the row
template. Four layout rules, HR.1 to HR.4, keep both intact. They cannot be
seen in DRC or LVS: a ring with one contact fewer and two state nodes drawn
side by side are both clean there. avrel/qa/hardening.py checks the rules on
the GDS of every cell, and the bench ``hardening`` of signoff/avrel.toml
prints the number of violations for the row ``hardening_rules``, whose limit
is 0. The rules say nothing about charge. Section 7 shows the hardening by
simulation, with the critical charge of every node of the extracted avr_c2_x1
beside the spacing of its state nodes, and the bench ``qcrit`` holds every
single-node strike of avr_c2_x1 to no upset up to 1 pC in the row
``c2_x1_single_upsets``.


1. Rules
========

Table 1 states the rules with their fixed values. Lengths are edge to edge in
the cell's own coordinates.

.. list-table:: Table 1. Hardening rules
   :header-rows: 1
   :widths: 8 46 46

   * - Rule
     - Requirement
     - Reason
   * - HR.1
     - The source and drain diffusions of any two state nodes of one
       interlocked group lie at least 2.00 um apart. Each pair of nodes that
       hold the same value lies at least as far apart as the farthest pair of
       nodes that hold opposite values.
     - One struck node is restored by the other three, so only a strike
       whose charge is collected on two nodes can upset the cell. A hand
       netlist of the four-node C-element upset at 2.9 to 8.2 fC per node
       when two nodes that hold the same value were struck together (Avrel
       architecture, section 5.3), so those pairs are placed farthest apart.
       The value of 2.00 um is the planning value of that section. It is not
       derived from a measurement of charge collection on this process.
       Section 7 gives the two-node charge of the extracted cell beside each
       pair's spacing.
   * - HR.2
     - A ring run under a rail holds one contact on each site centre
       (x = 0.24 + 0.48 k um from the cell's left side). A ring run inside the
       cell holds a contact at every site of its 0.34 um grid, whose first
       site lies 0.22 um from the run's left end and whose last lies at least
       0.22 um from its right end. A site is exempt where that contact's
       Metal1 (0.26 um along the run) would come within M1.b (0.18 um) of a
       Metal1 wire that crosses the run. Side legs carry no contacts and are
       not checked.
     - The rings are the only substrate and well ties of the library, because
       no tap cell is used in a block. A missing contact raises the
       resistance from the run to its rail, and with it the well and
       substrate potential that the current of a strike builds up, which
       widens the region where charge is collected and makes latch-up more
       likely. A single gap limit does not work: one contact removed from the
       0.34 um grid leaves 0.68 um, while a clean cut under crossing pins can
       be 1.31 um wide (Design review of the plan, finding 8). So each site
       either holds a contact or lies under a named crossing.
   * - HR.3
     - In a cell with devices, every ring is one closed Activ shape, every
       NMOS gate lies inside a closed ptap ring and every PMOS gate inside a
       closed ntap ring.
     - The inner runs reach their rails only through the ring's Activ and its
       side legs (Avrel row template, section 3), so a gap lengthens that path
       or cuts it. avr_fill carries the runs without legs and closes the rings
       of its neighbours, so a cell without devices is not checked.
   * - HR.4
     - Every storage cell labels the state nodes of its interlocked group on
       Metal1 with their schematic names and is listed with that group in the
       storage list, or it is listed there as unhardened with a reason.
     - HR.1 measures only the nodes it can find. A storage cell that is
       neither labelled nor listed would pass HR.1 with nothing measured, as
       a mutex with a plain latch did in the Design review of the plan,
       finding 10.

A storage cell, for HR.4, is a cell whose schematic holds a feedback loop.
The check groups the schematic's nets into stages, each a set of nets joined
by transistor channels with VDD, VSS and VDDH left out. A device leads from
the stage of its gate to the stage of its channel, and a stage that leads back
to itself is a loop. A diode, whose gate is one of its own channel terminals,
leads nowhere. The definition is wider than the cells that store a logic
state, so avr_tie and both up-converters count as storage cells and are
listed with their reasons (section 3).


2. Check
========

``python -m avrel.qa.hardening [CELL ...]`` checks the named cells, or every
cell of the library, from build/gds/CELL.gds, cells/CELL.cdl and the storage
list avrel/qa/storage.toml (options --gds, --cdl and --list change them). It
needs the klayout Python module only, so the system's python3 runs it as well
as the venv. The layers are those of the kit's layer map, and the values of
Table 1 come from the kit's rules and the row template (avrel/tech.py and
avrel/template.py).

The check finds the rings, runs and nodes from the layout itself:

* A ptap is Activ in pSD outside NWell, and an ntap is Activ in NWell outside
  pSD. Each tap shape is one ring, or one run where it is a single 0.30 um
  band. A ring's runs are its lower and upper 0.30 um bands.
* A run lies under a rail where a Metal1 shape labelled VDD or VSS covers it.
* A contact is present at a site where a Cont square of 0.16 um (Cnt.a) is
  centred exactly on the site and the run's centre line.
* A crossing wire is a Metal1 shape that crosses a run's band from below it
  to above it and does not touch a contact on that ring. Metal1 that ends
  inside the band, such as the pad of a contact whose neighbours were left
  out, exempts no site.
* The nodes of HR.1 are traced by avrel/qa/nodes.py from each Metal1 label
  through Metal1, the vias and Metal2 to Metal3, down through Cont to source
  and drain diffusion (Activ outside GatPoly, ring taps left out), as the
  kit's LVS deck derives it. Tracing through all of Activ would join every
  drain to its source and put all four nodes of avr_c2_x1 on one net.

The report gives, for each cell, one line per rule with what was counted or
measured, then one line per violation with its rule, cell, position and
reason. The position is the missing contact, the centre of a ring's gap, the
gate outside its ring, or the middle of the nearest points of two node
diffusions. A violation that concerns the whole cell is marked "cell". The
last line is ``violations = N``, which is the figure that signoff judges. The
command exits with 0 without violations, 1 with violations, and 2 when a
check cannot run. A missing or unreadable GDS, schematic or list, a GDS
without prBoundary or with another top cell, a schematic line that is not a
MOS device, a list entry with an unknown key or both keys, and a node that
cannot be traced are errors. Every line of a schematic must be a subcircuit line, a comment or a MOS
device, in any of its subcircuits.

The bench ``hardening`` (benches/hardening.py) runs the check on every cell of
the library and fails in the same cases. Under signoff it also reads the
extracted netlist of avr_c2_x1 that signoff hands it, and fails unless each
node of the cell's interlocked group is a net on a loop of the extracted
devices, so that the nodes that HR.1 measured belong to the circuit that
signoff names. Its report also goes to hardening.txt in the bench's run
folder.


3. Storage list
===============

avrel/qa/storage.toml lists each storage cell with its interlocked group in
ring order, or as unhardened with a reason. Table 2 gives its entries. Nodes
that lie an even number of places apart in the ring order hold the same value.

.. list-table:: Table 2. Storage list
   :header-rows: 1
   :widths: 20 30 50

   * - Cell
     - Loop nets of the schematic
     - Entry
   * - avr_c2_x1
     - GN, GP, N1 to N4, NS1, NS3, PS1, PS3, Y, YB
     - interlocked group N1, N2, N3, N4 (N1 with N3 and N2 with N4 hold the
       same value)
   * - avr_tie
     - HI, LO
     - unhardened. Its loop has one driven state. MP holds HI at VDD while MN
       holds LO at VSS, and each restores the other after a strike.
   * - avr_lsup_x1
     - N1, N2, Q, QB
     - unhardened. The latch of Q and QB is written by A and its inverse in
       every state while VDD is up, and the VDD-loss detector clears it when
       VDD is lost.
   * - avr_lsup_dcvs_x1
     - Q, QB
     - unhardened, for the same reason as avr_lsup_x1

avr_inv_x1 and avr_fill hold no loop and are not listed.


4. Results
==========

Table 3 gives the report that the bench ``hardening`` printed in the sign-off
stage of ``.ci/run`` on a fresh clone at commit a39d165, on 2026-12-20, for
the GDS that the run's views stage built. Every cell passes every rule, with
0 violations in all, and the extracted avr_c2_x1 holds N1 to N4 on a loop.

.. list-table:: Table 3. Hardening report of the library
   :header-rows: 1
   :widths: 18 36 22 24

   * - Cell
     - HR.2 ring contacts
     - HR.3 rings
     - HR.4 and HR.1
   * - avr_inv_x1
     - 2 runs under rails, 2 inside; 18 sites, 10 contacts, 8 sites cut by
       4 crossing wires
     - 2 closed, 2 gates inside
     - no loop
   * - avr_tie
     - 2 under rails, 2 inside; 18 sites, 10 contacts, 8 cut by 4 wires
     - 2 closed, 2 gates inside
     - listed as unhardened
   * - avr_fill
     - 2 under rails, 2 inside; 4 sites, 4 contacts
     - no devices, not checked
     - no loop
   * - avr_lsup_x1
     - 2 under rails, 4 inside; 308 sites, 300 contacts, 8 cut by 4 wires
     - 3 closed (with the VDDH ring of the island), 16 gates inside
     - listed as unhardened
   * - avr_lsup_dcvs_x1
     - 2 under rails, 4 inside; 284 sites, 276 contacts, 8 cut by 4 wires
     - 3 closed, 14 gates inside
     - listed as unhardened
   * - avr_c2_x1
     - 2 under rails, 2 inside; 104 sites, 54 contacts, 50 cut by 34 wires
     - 2 closed, 24 gates inside
     - labels N1 to N4 present; 6 pairs measured (Table 4)

In avr_inv_x1 the grid site at x = 1.58 um of each inner run holds no
contact, because its Metal1 would lie 0.10 um from the Y strip, and the check
counts it as cut. The seventeen lanes and strips that cross each inner run of
avr_c2_x1 leave contacts at five sites of each run (doc/c2.rst, section 5.2).

Table 4 gives the pairs of avr_c2_x1 from the same run.

.. list-table:: Table 4. HR.1 pairs of avr_c2_x1
   :header-rows: 1
   :widths: 25 25 50

   * - Pair
     - Spacing (um)
     - Values
   * - N1, N2
     - 2.000
     - opposite
   * - N2, N3
     - 2.000
     - opposite
   * - N3, N4
     - 2.000
     - opposite
   * - N1, N4
     - 2.630
     - opposite
   * - N1, N3
     - 4.540
     - same
   * - N2, N4
     - 5.210
     - same

Three pairs lie exactly at the limit, because the layout places each node as
near to the last as HR.1 allows. The nearest same-value pair (4.540 um) lies
farther than the farthest opposite pair (2.630 um).


5. Faults and tests
===================

Two faults of signoff/avrel.toml plant a layout bug in a copy of the project,
build the GDS and run the row ``hardening_rules``, which must fail. Table 5
lists them.

.. list-table:: Table 5. Faults of the hardening rules
   :header-rows: 1
   :widths: 18 52 30

   * - Fault
     - Bug
     - Rule that fails
   * - ring_contact
     - The ring generator leaves out the contact on the middle site centre of
       every ring run under a rail. The rings stay closed.
     - HR.2, two contacts in each cell
   * - hr1_spacing
     - MK4P of avr_c2_x1 lies one grid step (5 nm) left of its place. N3 and
       N4 then lie 1.995 um apart in the P row, and N2 and N3 1.995 um in the
       N row. The patched cell passed the kit's DRC deck (main and extra
       rules) with no violation on 2026-12-20.
     - HR.1, two pairs

The faults check of the same sign-off run caught ring_contact with 12
violations (two in each of the six cells) and hr1_spacing with 2, while the
row hardening_rules passed on the unpatched cells.

tests/test_qa_hardening.py holds the unit tests of the check. Table 6 lists
the cases that edit a copy of a built cell, as tests/cases/hardening_cases.toml
describes them. Each must give exactly the violations listed.

.. list-table:: Table 6. Edited copies of the built cells
   :header-rows: 1
   :widths: 24 46 30

   * - Case
     - Edit
     - Violation
   * - fill_rail_contact
     - avr_fill, the ptap run's contact at (0.24, 0) um deleted
     - HR.2 at (0.240, 0.000)
   * - lsup_rail_contact
     - avr_lsup_x1, the ptap ring's contact at (12.72, 0) um deleted
     - HR.2 at (12.720, 0.000)
   * - lsup_inner_contact
     - avr_lsup_x1, the contact at (12.46, 5.79) um of the ptap ring's upper
       run deleted
     - HR.2 at (12.460, 5.790)
   * - c2_vdd_rail_contact
     - avr_c2_x1, the VDD ring's contact at (5.04, 9.24) um deleted
     - HR.2 at (5.040, 9.240)
   * - inv_lone_contact
     - avr_inv_x1, the contact at (0.22, 5.79) um deleted, the only one on
       its Metal1, beside the site cut by the A strip
     - HR.2 at (0.220, 5.790)
   * - c2_lone_contact
     - avr_c2_x1, the contact at (6.00, 5.79) um deleted, the only one on its
       Metal1, between two cuts
     - HR.2 at (6.000, 5.790)
   * - c2_contact_beside_cut
     - avr_c2_x1, the contact at (9.74, 5.79) um deleted, beside the cut
       site at 9.40 um
     - HR.2 at (9.740, 5.790)
   * - inv_open_ring
     - avr_inv_x1, a gap of 0.34 um (one grid step) in the left leg of the
       VSS ring, where no contact lies
     - HR.3 ring open at (0.150, 2.170), and HR.3 for the NMOS gate that the
       open ring leaves outside
   * - c2_unlabelled
     - avr_c2_x1, the labels N1 to N4 removed
     - HR.4, no Metal1 label N1
   * - tie_unlisted
     - avr_tie, checked with a list that leaves it out
     - HR.4, storage cell neither labelled nor listed
   * - inv_clean
     - avr_inv_x1 unchanged
     - none; the sites at 1.58 um of both inner runs hold no contact and
       are counted as cut

The drawn cases hold each rule just past its limit. Two node diffusions of a
latch at 1.995 um fail HR.1 and at 2.000 um pass. A same-value pair 5 nm
nearer than the farthest opposite pair fails, and one exactly as far passes,
with the pairs in both orders. A contact whose Metal1 would lie exactly
0.18 um from a crossing wire must be present, while at 0.175 um its site is
cut, and a cut one grid step wider than the wire needs fails at that site. A
contact 5 nm off its site centre or 0.15 um wide fails under a rail. Gaps of
5 nm and 0.34 um open both kinds of ring. Missing and garbled GDS files,
schematics, lists and extracted netlists fail, and so do list entries with an
unknown key, both keys or fewer than two different nodes.

Two tests set the report against a second count. The HR.2 counts of avr_fill,
avr_inv_x1 and avr_c2_x1 equal a count by hand from the cell widths (sites per
rail run equal to the sites of the cell, inner sites from 0.22 um on the
0.34 um grid, and the contacts of section 5.2 of the avr_c2_x1 datasheet).
The six spacings of avr_c2_x1 in Table 4 equal the least distance that
KLayout's own DRC engine (Region.separation_check with Euclidian metrics)
finds between the same diffusions.

tests/test_qcrit.py holds the unit tests of the critical-charge searches of
section 7 (avrel/qcrit.py and the bench ``qcrit``). They run the search just
inside and just past its 5 % stop and up to its eighth step, both end cases,
a node that does not exist, and missing, cut and garbled ngspice logs, which
must fail. An ngspice stand-in whose node upsets at a known charge checks the
search and the 10 % level just inside and just past it, and a pulse into
1 pF checks its charge and sense. The hand calculation of section 7.5 runs
at one point, on Z of the plain cell in the state A = 0, B = 1, Y = 0 at tt,
and must lie within a factor of 1.4 of the search's figure.

A second simulation checks the figures of the extracted avr_c2_x1 in every
test run. The hand-written deck tests/cases/qcrit_pair_check.sp holds the
cell in the state A = 0, B = 1, Y = 1 at tt and strikes N1 and N2 together.
At 0.9 times the lower end of the bracket of Table 10 the cell is restored,
and at 1.1 times its upper end it is upset. The same charge with each node
struck toward its own level is restored, so a swapped sense fails, and 1 pC
on N1 pulled up is restored, as Table 7 gives. The deck runs on
build/extracted/avr_c2_x1.spice, and a missing netlist fails the tests.


6. Limits of the check
======================

The check reads each cell alone. Rings that close only with their neighbours,
as those of avr_fill do, and contacts shared with the mirrored row are judged
by signoff's abutment check, not here. Any Metal1 shape that crosses a run
exempts the sites beside it, whether or not it is wired to a device. Sites
that are cut for a crossing are therefore counted and reported for each cell,
so that a cut without a wire's need shows as a change in that count. The loop
search reads MOS devices only, and a schematic with a subcircuit instance or
another device fails to be read. HR.1 gives the spacing of the diffusions and
nothing about charge. Section 7 gives the critical charge of each node beside
these spacings.


.. Section 7 is generated by benches/hardening_study.py; edit the generator, not the section.


7. Critical charge
==================

The critical charge of every node of avr_c2_x1 is searched on the netlist of
``make extract`` (build/extracted/avr_c2_x1.spice), at the corners
typ_1p2V_3p3V_25C (tt, 1.20 V, 25 C) and slow_1p08V_3p0V_125C (ss, 1.08 V,
125 C). Every figure of this section comes from the run of Table 15 at commit
7ee739a on 2026-12-20. The bench ``qcrit`` of signoff/avrel.toml runs the same
searches on avr_c2_x1 at both corners in every sign-off run and gives the row
``c2_x1_single_upsets``.

7.1 Method
----------

Each strike is a double-exponential current pulse, I0 (exp(-t/50 ps) -
exp(-t/5 ps)), whose charge is I0 times 45 ps. A charge collected on an NMOS
drain pulls its node down and one collected on a PMOS drain pulls it up, so
every node is struck down where it holds an NMOS drain or source and up where
it holds a PMOS drain or source, and both are run where it holds both. Every
net of the cell with a drain or source is struck except VDD and VSS, which
includes the output Y. The cell is written by the inputs (Y, Y) and moved to
its state at 1 ns, and the pulse starts at 3 ns. The states are the four hold
states and the two driven states (A = B). The cell is upset when a state node
(N1, N2, N3, N4) or Y lies more than 10 % of VDD from its level 5 ns after the
pulse starts. A glitch of Y is its largest distance from its rail, and its
width is the time for which that distance exceeds 10 % of VDD.

The search runs both ends first, Qmin = 0.1 fC and Qmax = 1 pC, and reports no
upset up to Qmax or an upset at Qmin where an end decides. Otherwise it starts
from the node's capacitance times VDD, halves the charge while every run
upsets and doubles it while none does, and then bisects. It stops when the
bracket lies within 5 % of its upper end or after 8 runs between the ends.
Each entry of the tables below is that bracket in fC, between the largest
charge that was restored and the smallest that upset the cell. An entry "no
upset" means no upset up to Qmax. The node's capacitance comes from an AC run
at 1 GHz with the cell held in the state. All searches on one node, or on one
pair, run in one ngspice process.

7.2 Single-node strikes
-----------------------

Tables 7 and 8 give the critical charge of each node in each state. At
typ_1p2V_3p3V_25C, 0 of the 108 searches upset the cell at or below 1 pC. At
slow_1p08V_3p0V_125C, 0 of the 108 searches upset the cell at or below 1 pC.

.. list-table:: Table 7. Single-node strikes on avr_c2_x1 at typ_1p2V_3p3V_25C
   :header-rows: 1
   :widths: 8 8 12 12 12 12 12 12 12

   * - Node
     - Sense
     - C (fF)
     - A = 0, B = 1, Y = 0
     - A = 0, B = 1, Y = 1
     - A = 1, B = 0, Y = 0
     - A = 1, B = 0, Y = 1
     - A = 0, B = 0, Y = 0
     - A = 1, B = 1, Y = 1
   * - GN
     - down
     - 1.68 to 10.24
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - GP
     - up
     - 2.01 to 11.50
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - N1
     - up
     - 10.09 to 12.00
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - N1
     - down
     - 10.09 to 12.00
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - N2
     - up
     - 6.00 to 6.26
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - N2
     - down
     - 6.00 to 6.26
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - N3
     - up
     - 12.04 to 13.93
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - N3
     - down
     - 12.04 to 13.93
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - N4
     - up
     - 5.75 to 6.01
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - N4
     - down
     - 5.75 to 6.01
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - NS1
     - down
     - 1.37 to 9.97
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - NS3
     - down
     - 1.37 to 11.50
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - PS1
     - up
     - 1.23 to 8.12
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - PS3
     - up
     - 1.20 to 9.18
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - Y
     - up
     - 13.13 to 13.38
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - Y
     - down
     - 13.13 to 13.38
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - YB
     - up
     - 4.75 to 4.77
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - YB
     - down
     - 4.75 to 4.77
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset

.. list-table:: Table 8. Single-node strikes on avr_c2_x1 at slow_1p08V_3p0V_125C
   :header-rows: 1
   :widths: 8 8 12 12 12 12 12 12 12

   * - Node
     - Sense
     - C (fF)
     - A = 0, B = 1, Y = 0
     - A = 0, B = 1, Y = 1
     - A = 1, B = 0, Y = 0
     - A = 1, B = 0, Y = 1
     - A = 0, B = 0, Y = 0
     - A = 1, B = 1, Y = 1
   * - GN
     - down
     - 1.72 to 10.37
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - GP
     - up
     - 2.07 to 11.89
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - N1
     - up
     - 10.04 to 11.93
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - N1
     - down
     - 10.04 to 11.93
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - N2
     - up
     - 5.95 to 6.24
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - N2
     - down
     - 5.95 to 6.24
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - N3
     - up
     - 11.97 to 13.85
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - N3
     - down
     - 11.97 to 13.85
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - N4
     - up
     - 5.70 to 5.99
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - N4
     - down
     - 5.70 to 5.99
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - NS1
     - down
     - 1.40 to 10.11
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - NS3
     - down
     - 1.40 to 11.65
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - PS1
     - up
     - 1.26 to 8.36
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - PS3
     - up
     - 1.24 to 9.44
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - Y
     - up
     - 13.12 to 13.47
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - Y
     - down
     - 13.12 to 13.47
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - YB
     - up
     - 4.76 to 4.78
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
   * - YB
     - down
     - 4.76 to 4.78
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset
     - no upset

Table 9 gives, for each struck node, the largest glitch of Y over the six
states and the longest width, at the greatest charge that was restored (1 pC
wherever no upset was found).

.. list-table:: Table 9. Largest glitch of Y after 1 pC on each node
   :header-rows: 1

   * - Node
     - Sense
     - Y peak at tt (mV)
     - Y width at tt (ps)
     - Y peak at ss (mV)
     - Y width at ss (ps)
   * - GN
     - down
     - 1735
     - 568.8
     - 1215
     - 661.7
   * - GP
     - up
     - 906
     - 309.5
     - 780
     - 320.7
   * - N1
     - up
     - 242
     - 35.3
     - 218
     - 51.3
   * - N1
     - down
     - 205
     - 11.9
     - 192
     - 19.3
   * - N2
     - up
     - 137
     - 1.6
     - 151
     - 5.5
   * - N2
     - down
     - 163
     - 4.9
     - 168
     - 9.8
   * - N3
     - up
     - 311
     - 41.5
     - 286
     - 65.0
   * - N3
     - down
     - 329
     - 32.6
     - 295
     - 47.8
   * - N4
     - up
     - 84
     - 0.0
     - 91
     - 0.0
   * - N4
     - down
     - 98
     - 0.0
     - 99
     - 0.0
   * - NS1
     - down
     - 118
     - 0.0
     - 114
     - 13.6
   * - NS3
     - down
     - 202
     - 33.0
     - 185
     - 45.8
   * - PS1
     - up
     - 134
     - 22.0
     - 130
     - 36.7
   * - PS3
     - up
     - 162
     - 46.2
     - 156
     - 71.0
   * - Y
     - up
     - 2286
     - 453.8
     - 2102
     - 591.3
   * - Y
     - down
     - 2280
     - 614.9
     - 2047
     - 844.5
   * - YB
     - up
     - 843
     - 604.4
     - 808
     - 832.2
   * - YB
     - down
     - 265
     - 395.7
     - 259
     - 483.9

At typ_1p2V_3p3V_25C the widest glitch of Y follows a strike down on Y in the
state A = 0, B = 1, Y = 1. A second run of that strike alone, with the width
read by ngspice's measure between the crossings of the 10 % line, gives
618.2 ps against 614.9 ps from the search's waves (within 5 %).
At slow_1p08V_3p0V_125C the widest glitch of Y follows a strike down on Y in
the state A = 0, B = 1, Y = 1. A second run of that strike alone, with the
width read by ngspice's measure between the crossings of the 10 % line, gives
847.9 ps against 844.5 ps from the search's waves (within 5 %).

7.3 Two-node strikes
--------------------

Both nodes of each pair of state nodes are struck at once with equal pulses,
each away from its level, in each hold state. Each entry is the charge per
node. The spacing is that of the node diffusions as the hardening check
measures it (section 4, Table 4), from the GDS that the run's extraction read.
Figure 1 plots the middle of each bracket against the spacing.

.. list-table:: Table 10. Two-node strikes on avr_c2_x1 at typ_1p2V_3p3V_25C, charge per node (fC)
   :header-rows: 1
   :widths: 12 10 10 17 17 17 17

   * - Pair
     - Spacing (um)
     - Values
     - A = 0, B = 1, Y = 0
     - A = 0, B = 1, Y = 1
     - A = 1, B = 0, Y = 0
     - A = 1, B = 0, Y = 1
   * - N1 and N2
     - 2.000
     - opposite
     - no upset
     - 8.86 to 9.09
     - no upset
     - 9.78 to 10.2
   * - N2 and N3
     - 2.000
     - opposite
     - 9.92 to 10.4
     - no upset
     - 11.3 to 11.7
     - no upset
   * - N3 and N4
     - 2.000
     - opposite
     - no upset
     - 9.39 to 9.84
     - no upset
     - 10.3 to 10.7
   * - N1 and N4
     - 2.630
     - opposite
     - 9.5 to 9.93
     - no upset
     - 10.4 to 10.8
     - no upset
   * - N1 and N3
     - 4.540
     - same
     - 18 to 18.7
     - 17.4 to 18.2
     - 19.8 to 20.7
     - 18.9 to 19.8
   * - N2 and N4
     - 5.210
     - same
     - 13.4 to 13.8
     - 13.4 to 13.9
     - 13.8 to 14.2
     - 13.8 to 14.3

.. list-table:: Table 11. Two-node strikes on avr_c2_x1 at slow_1p08V_3p0V_125C, charge per node (fC)
   :header-rows: 1
   :widths: 12 10 10 17 17 17 17

   * - Pair
     - Spacing (um)
     - Values
     - A = 0, B = 1, Y = 0
     - A = 0, B = 1, Y = 1
     - A = 1, B = 0, Y = 0
     - A = 1, B = 0, Y = 1
   * - N1 and N2
     - 2.000
     - opposite
     - no upset
     - 7.05 to 7.26
     - no upset
     - 7.87 to 8.29
   * - N2 and N3
     - 2.000
     - opposite
     - 8.43 to 8.84
     - no upset
     - 9.63 to 10
     - no upset
   * - N3 and N4
     - 2.000
     - opposite
     - no upset
     - 7.95 to 8.35
     - no upset
     - 8.34 to 8.73
   * - N1 and N4
     - 2.630
     - opposite
     - 7.7 to 8.09
     - no upset
     - 8.85 to 9.24
     - no upset
   * - N1 and N3
     - 4.540
     - same
     - 15.3 to 16
     - 14.2 to 14.9
     - 16.9 to 17.7
     - 16.1 to 16.9
   * - N2 and N4
     - 5.210
     - same
     - 11.2 to 11.6
     - 10.7 to 11.1
     - 11.2 to 11.5
     - 10.7 to 11.1

At typ_1p2V_3p3V_25C the least two-node charge is 8.86 to 9.09 fC per node, on
N1 and N2 (2.000 um apart, opposite values) in the state A = 0, B = 1, Y = 1.
At slow_1p08V_3p0V_125C the least two-node charge is 7.05 to 7.26 fC per node,
on N1 and N2 (2.000 um apart, opposite values) in the state A = 0, B = 1, Y =
1.

.. figure:: hardening_pairs.png

   Figure 1. Two-node upset charge per node against the spacing of the pair; the points of the two corners are drawn 0.02 um either side of the spacing

7.4 Plain reference and overhead
--------------------------------

The plain weak-feedback C-element (benches/c2_plain.sp, two input stacks on Z,
an output inverter and a minimum keeper inverter, the input devices of
avr_c2_x1) runs through the same searches on its schematic, since it has no
layout. Table 12 gives the overhead figures of both cells from the same run:
the delay sum tPLH + tPHL over both inputs, the energy per transition of Y and
the smallest critical charge of a single node. avr_c2_x1 is given both
extracted and as its schematic, so that the overhead of the topology can be
told from that of the wiring.

.. list-table:: Table 12. Overhead against the plain C-element
   :header-rows: 1
   :widths: 7 18 12 9 12 9 33

   * - Corner
     - Cell
     - tPLH + tPHL, A and B (ps)
     - Over c2_plain
     - Energy per transition (fJ)
     - Over c2_plain
     - Smallest single-node critical charge (fC)
   * - tt
     - avr_c2_x1, extracted
     - 1291.6
     - 2.02
     - 89.1
     - 4.59
     - no upset up to 1 pC
   * - tt
     - avr_c2_x1, schematic
     - 693.8
     - 1.09
     - 33.3
     - 1.71
     - -
   * - tt
     - c2_plain, schematic
     - 639.3
     - 1.00
     - 19.4
     - 1.00
     - 8.16 to 8.53 (Z down, A = 0, B = 1, Y = 0)
   * - ss
     - avr_c2_x1, extracted
     - 2011.8
     - 2.20
     - 74.7
     - 5.11
     - no upset up to 1 pC
   * - ss
     - avr_c2_x1, schematic
     - 1040.6
     - 1.14
     - 26.3
     - 1.80
     - -
   * - ss
     - c2_plain, schematic
     - 913.5
     - 1.00
     - 14.6
     - 1.00
     - 5.99 to 6.16 (Z down, A = 0, B = 1, Y = 0)

The delays and energies come from one ngspice run a corner of the three cells
side by side on the same inputs, with 50 ps edges from 20 % to 80 % and 5 fF
on each Y. Each delay runs from the input at VDD/2 to Y at VDD/2, over the
four arcs that move Y (A and B, rising and falling). The energy of a
transition is what VDD delivers from the input edge to the next one, less the
current at the window's end times the window, and the table gives the mean of
the four Y edges. The overhead of avr_c2_x1 is that of its wiring as much as
of its topology: its schematic gives 1.09 at tt and 1.14 at ss, the extracted
cell 2.02 at tt and 2.20 at ss (``case:c2_extracted_delay`` in
signoff/pending).

The extracted cell's figures were set against the committed Liberty
(lib/avrel_typ_1p2V_3p3V_25C.lib), which the characteriser wrote from the same
netlist, interpolated to the same slew and load. Table 13 gives them; each
must lie within a factor of 1.2 either way.

.. list-table:: Table 13. avr_c2_x1 extracted against its Liberty at typ_1p2V_3p3V_25C
   :header-rows: 1

   * - Figure
     - Study (ps or fJ)
     - Liberty (ps or fJ)
     - Study over Liberty
     - Within 1.2
   * - Arise delay
     - 271.7
     - 269.5
     - 1.008
     - yes
   * - Arise energy
     - 86.0
     - 85.5
     - 1.005
     - yes
   * - Afall energy
     - 93.4
     - 93.4
     - 1.000
     - yes

7.5 Hand calculation
--------------------

The upset charge on Z of the plain cell is compared with a hand calculation in
each hold state. The charge must move Z by the output inverter's switching
swing, taken as VDD/2, and must outrun the keeper that restores Z. The pulse
current exceeds the keeper's current I until t_m = tau_f ln(I0 / I), and about
I tau_f of the pulse's charge arrives after t_m, so the hand figure is Q = C
VDD/2 + I (t_m + tau_f), solved by repeated substitution because I0 is Q /
(tau_f - tau_r). C is Z's capacitance from the AC run, and I is the keeper's
current with Z at VDD/2 and its gate at its level, from an operating point of
the keeper alone. Both input stacks are off in every hold state, so the keeper
is the only restoring device. The simulated figure is the middle of the
search's bracket. Table 14 gives the comparison; it must lie within a factor
of 1.4 either way, so that a factor of 2 fails.

.. list-table:: Table 14. Upset charge on Z of the plain cell by hand
   :header-rows: 1

   * - Corner
     - State
     - C (fF)
     - Keeper (uA)
     - Hand (fC)
     - Simulated (fC)
     - Hand over simulated
   * - tt
     - A = 0, B = 1, Y = 0
     - 4.94
     - 40.9
     - 8.02
     - 8.34
     - 0.96
   * - tt
     - A = 0, B = 1, Y = 1
     - 5.25
     - 71.9
     - 11.22
     - 12.01
     - 0.93
   * - tt
     - A = 1, B = 0, Y = 0
     - 7.50
     - 40.9
     - 10.00
     - 10.27
     - 0.97
   * - tt
     - A = 1, B = 0, Y = 1
     - 7.96
     - 71.9
     - 13.51
     - 14.62
     - 0.92
   * - ss
     - A = 0, B = 1, Y = 0
     - 4.93
     - 20.4
     - 5.51
     - 6.08
     - 0.91
   * - ss
     - A = 0, B = 1, Y = 1
     - 5.23
     - 39.1
     - 7.65
     - 8.65
     - 0.88
   * - ss
     - A = 1, B = 0, Y = 0
     - 7.53
     - 20.4
     - 7.18
     - 8.00
     - 0.90
   * - ss
     - A = 1, B = 0, Y = 1
     - 7.95
     - 39.1
     - 9.56
     - 11.00
     - 0.87

All 8 hand figures lie within a factor of 1.4 of the simulated ones.

7.6 Run
-------

Table 15 names the run behind every figure of this section. Each ngspice
process ran with one thread.

.. list-table:: Table 15. Run
   :header-rows: 1
   :widths: 40 14 12 34

   * - Command, from the repository root
     - Commit
     - Date
     - Runs
   * - ``.venv/bin/python benches/hardening_study.py``
     - 7ee739a
     - 2026-12-20
     - 52 ngspice processes (1042 strike transients) with 8 workers, 1.2 min in all

.. End of the section generated by benches/hardening_study.py.
