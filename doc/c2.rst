..
   ==============================================================================
   c2.rst  Datasheet of the interlocked C-element avr_c2_x1
   ==============================================================================

===================
avr_c2_x1 C-element
===================

avr_c2_x1 is a two-input Muller C-element whose state is held on four
interlocked nodes, in the manner of a DICE cell. Y follows A and B when they
agree and holds its level while they differ. A single disturbed state node is
restored by the other three, and it cannot reach Y because Y is driven through
a guard gate from two nodes that hold the same value. The cell runs from the
1.2 V supply and uses sg13_lv_nmos and sg13_lv_pmos devices only.


1. Function
===========

Y = A.B + Y.(A + B). Table 1 lists the pins.

.. list-table:: Table 1. Pins of avr_c2_x1
   :header-rows: 1
   :widths: 10 14 76

   * - Pin
     - Direction
     - Function
   * - A
     - input
     - data input
   * - B
     - input
     - data input
   * - Y
     - output
     - rises when A and B are both high, falls when both are low, and holds
       otherwise
   * - VDD
     - supply
     - 1.2 V supply and NWell bias
   * - VSS
     - supply
     - ground and substrate bias

Table 2 gives the level of Y after each input state.

.. list-table:: Table 2. Function of avr_c2_x1
   :header-rows: 1

   * - A
     - B
     - Y
   * - 0
     - 0
     - 0
   * - 0
     - 1
     - Y before (held)
   * - 1
     - 0
     - Y before (held)
   * - 1
     - 1
     - 1

The cell has no reset.


2. Topology
===========

2.1 State nodes and keepers
---------------------------

The state is held on four nodes. N1 and N3 hold !Y, and N2 and N4 hold Y.
The nodes form a ring N1, N2, N3, N4. Each node has a PMOS keeper to VDD whose
gate is the node before it in the ring and an NMOS keeper to VSS whose gate is
the node after it. In every hold state each node is therefore held by exactly
one conducting keeper, which is gated from a node of the opposite level.

A cell of two storage nodes that only drive each other's keepers is not
enough. In a hold state, one strike flips one node, which then drives its
partner without opposition, and the pair settles in the wrong state. In the
ring, a node gates only the pull-up of the node after it and the pull-down of
the node before it. When a strike moves one node, one of these two neighbours
loses its conducting keeper and floats at its level. The other neighbour is
driven against its own keeper, which the opposite node of the ring still
holds on, because the strike does not reach that node. The floating neighbour
keeps its level and so holds on the keeper of the struck node, which restores
the struck node once the pulse has passed. The driven neighbour then returns
to its level.

2.2 Writes
----------

The input stacks write N1 and N3 only, each with a series PMOS pair (A at VDD,
B at the node) and a series NMOS pair (A at the node, B at VSS). With A and B
both high, the NMOS stacks pull N1 and N3 low against MK1P and MK3P. As N1 and
N3 fall, they turn on MK2P and MK4P and turn off MK2N and MK4N, so N2 and N4
rise without contention, and MK1P and MK3P then turn off. With A and B both
low, the PMOS stacks raise N1 and N3 against MK1N and MK3N in the same way.
The stacks therefore fight a keeper on N1 and N3 only.

The NMOS keepers are 0.30 um long. With 0.15/0.13 um NMOS keepers, the write
of a PMOS stack would have the smallest switching margin of the cell and the
fall of Y the longest delay. The longer keeper raises that margin and
shortens the fall of Y (section 4.6).

2.3 Guard gate and output keeper
--------------------------------

Y is driven by a guard gate. Its pull-up is the series PMOS pair MGP1 (gate
N1) and MGP3 (gate N3), and its pull-down is the series NMOS pair MGN1
(gate N1) and MGN3 (gate N3). When N1 and N3 agree, the guard gate drives Y to
!N1. When a strike makes them disagree, both series pairs are off and Y is
held by its own keeper, a minimum inverter (MYP, MYN) from Y to YB and a
minimum inverter (MFP, MFN) from YB back to Y. A single disturbed node can
therefore move Y only through coupling and through charge sharing with the
inner nodes of the guard gate (GP, GN), and Y returns to its rail when the
node is restored.


3. Devices
==========

Table 3 lists every device of the schematic (cells/avr_c2_x1.cdl). Every
device has one finger. Every PMOS has its bulk on VDD and every NMOS on VSS.

.. list-table:: Table 3. Devices of avr_c2_x1
   :header-rows: 1
   :widths: 9 15 11 8 8 8 41

   * - Device
     - Type
     - W/L (um)
     - Drain
     - Gate
     - Source
     - Role
   * - MPA1
     - sg13_lv_pmos
     - 1.0/0.13
     - PS1
     - A
     - VDD
     - PMOS stack on N1, device at VDD
   * - MPB1
     - sg13_lv_pmos
     - 1.0/0.13
     - N1
     - B
     - PS1
     - PMOS stack on N1, device at the node
   * - MNA1
     - sg13_lv_nmos
     - 0.9/0.13
     - N1
     - A
     - NS1
     - NMOS stack on N1, device at the node
   * - MNB1
     - sg13_lv_nmos
     - 0.9/0.13
     - NS1
     - B
     - VSS
     - NMOS stack on N1, device at VSS
   * - MPA3
     - sg13_lv_pmos
     - 1.0/0.13
     - PS3
     - A
     - VDD
     - PMOS stack on N3, device at VDD
   * - MPB3
     - sg13_lv_pmos
     - 1.0/0.13
     - N3
     - B
     - PS3
     - PMOS stack on N3, device at the node
   * - MNA3
     - sg13_lv_nmos
     - 0.9/0.13
     - N3
     - A
     - NS3
     - NMOS stack on N3, device at the node
   * - MNB3
     - sg13_lv_nmos
     - 0.9/0.13
     - NS3
     - B
     - VSS
     - NMOS stack on N3, device at VSS
   * - MK1P
     - sg13_lv_pmos
     - 0.15/0.13
     - N1
     - N4
     - VDD
     - pull-up keeper of N1
   * - MK1N
     - sg13_lv_nmos
     - 0.15/0.30
     - N1
     - N2
     - VSS
     - pull-down keeper of N1
   * - MK2P
     - sg13_lv_pmos
     - 0.15/0.13
     - N2
     - N1
     - VDD
     - pull-up keeper of N2
   * - MK2N
     - sg13_lv_nmos
     - 0.15/0.30
     - N2
     - N3
     - VSS
     - pull-down keeper of N2
   * - MK3P
     - sg13_lv_pmos
     - 0.15/0.13
     - N3
     - N2
     - VDD
     - pull-up keeper of N3
   * - MK3N
     - sg13_lv_nmos
     - 0.15/0.30
     - N3
     - N4
     - VSS
     - pull-down keeper of N3
   * - MK4P
     - sg13_lv_pmos
     - 0.15/0.13
     - N4
     - N3
     - VDD
     - pull-up keeper of N4
   * - MK4N
     - sg13_lv_nmos
     - 0.15/0.30
     - N4
     - N1
     - VSS
     - pull-down keeper of N4
   * - MGP1
     - sg13_lv_pmos
     - 1.5/0.13
     - GP
     - N1
     - VDD
     - guard gate pull-up, device at VDD
   * - MGP3
     - sg13_lv_pmos
     - 1.5/0.13
     - Y
     - N3
     - GP
     - guard gate pull-up, device at Y
   * - MGN1
     - sg13_lv_nmos
     - 1.0/0.13
     - Y
     - N1
     - GN
     - guard gate pull-down, device at Y
   * - MGN3
     - sg13_lv_nmos
     - 1.0/0.13
     - GN
     - N3
     - VSS
     - guard gate pull-down, device at VSS
   * - MYP
     - sg13_lv_pmos
     - 0.15/0.13
     - YB
     - Y
     - VDD
     - output keeper, inverter from Y to YB
   * - MYN
     - sg13_lv_nmos
     - 0.15/0.13
     - YB
     - Y
     - VSS
     - output keeper, inverter from Y to YB
   * - MFP
     - sg13_lv_pmos
     - 0.15/0.13
     - Y
     - YB
     - VDD
     - output keeper, feedback pull-up of Y
   * - MFN
     - sg13_lv_nmos
     - 0.15/0.13
     - Y
     - YB
     - VSS
     - output keeper, feedback pull-down of Y


4. Topology study
=================

4.1 Method
----------

The topology was studied on the schematic netlist beside a plain
weak-feedback C-element (c2_plain, a netlist in benches/ and no library cell).
The plain cell has the same input stacks on one node Z, an output inverter
from Z to Y with the sizes of avr_inv_x1 (NMOS 0.8 um, PMOS 1.43 um) and a
keeper inverter from Y to Z of 0.15/0.13 um devices. Both cells were simulated
at the two corners of the locked limits (tt, 1.20 V, 25 C and ss, 1.08 V,
125 C) with 5 fF on Y and input edges of 50 ps from 20 % to 80 %. Every figure
of this section comes from one run of ``make c2-study``, which ran
``.venv/bin/python benches/c2_study.py`` at commit 4fde6c7 on 2026-12-20, in
0.8 min with two workers. Its generated report, "avr_c2_x1 topology study on
the hand netlist", gives every table and the method in full, and each
subsection below names the section of that report that it draws on.

Both cells passed the function run at both corners. Y and every state node
lay within 0.5 mV of the level that the C-element's function gives at the end
of each of 17 vectors, which take all twelve transitions of the C-element
(report, section 1).

4.2 Switching margin
--------------------

The switching margin of a write is the current of the conducting stack over
the current of the keeper that opposes it. Both currents are taken from
operating points of the devices alone, with the written node held at VDD/2,
the stack's gates at the level that turns it on and the keeper's gate at the
level that it holds before the write. Table 4 gives the margins of avr_c2_x1
(report, section 2).

.. list-table:: Table 4. Switching margins of avr_c2_x1
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Write
     - Currents at ss (uA)
     - Margin at ss
     - Currents at tt (uA)
     - Margin at tt
   * - NMOS stack on N1 or N3 against MK1P or MK3P
     - 94.6 / 20.4
     - 4.64
     - 173.7 / 40.9
     - 4.25
   * - PMOS stack on N1 or N3 against MK1N or MK3N
     - 49.8 / 22.6
     - 2.20
     - 86.6 / 44.4
     - 1.95
   * - guard PMOS pair on Y against MFN
     - 74.0 / 39.1
     - 1.89
     - 128.6 / 71.9
     - 1.79
   * - guard NMOS pair on Y against MFP
     - 106.6 / 20.4
     - 5.23
     - 195.3 / 40.9
     - 4.78

The least margin at the slow corner is 1.89, that of the guard PMOS pair
against MFN. The plain cell's PMOS stack has a margin of 1.27 against its
0.15/0.13 um NMOS keeper at the same corner.

The least margin was checked by transients of the whole cell, with MFN given a
multiplier and both inputs moved from 0 to 1. At ss the write still succeeded
with MFN widened 2.13 times and failed from 2.19 times, and at tt it succeeded
at 2.01 and failed from 2.07. The transient factor is 1.14 times the margin at
both corners, so the DC margin is slightly conservative.

4.3 Single-node strikes
-----------------------

Each strike is a double-exponential current pulse with a rise time constant of
5 ps and a fall time constant of 50 ps, which pulls a high node down and a low
node up. A cell is restored when every state node and Y lie within 10 % of
VDD of their stored levels 5 ns after the start of the pulse. A pulse of 1 pC
was applied to each of N1 to N4 in each of the four hold states, (A, B) =
(0, 1) and (1, 0) with Y at 0 and at 1, at both corners. All 32 strikes were
restored (report, section 3). Table 5 gives the largest glitch of Y for each
struck node over the four hold states. The glitch is Y's largest distance from
its rail, and the time off is the time for which that distance exceeds 10 % of
VDD.

.. list-table:: Table 5. Glitch of Y for 1 pC on each state node
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Struck node
     - Glitch at ss (mV)
     - Time off at ss (ps)
     - Glitch at tt (mV)
     - Time off at tt (ps)
   * - N1
     - 188.9
     - 62.5
     - 222.8
     - 47.0
   * - N2
     - 47.7
     - 0
     - 47.0
     - 0
   * - N3
     - 206.3
     - 52.5
     - 235.2
     - 34.3
   * - N4
     - 46.6
     - 0
     - 44.9
     - 0

A strike on N1 or N3, which gate the guard gate, moves Y by up to 235 mV for
up to 62.5 ps. A strike on N2 or N4 moves Y by less than 50 mV.

These strikes were run on the schematic. The critical charge of every node of
the extracted cell, in every state and at both corners, and the two-node
strikes beside the node spacing are given in the Hardening rules, section 7.

4.4 Plain reference
-------------------

The same 1 pC pulses on Z upset the plain cell in every hold state at both
corners (report, section 4). Its upset charge was searched on Z and on Y in
each hold state. The search simulates 0.1 fC and 1 pC first, then brackets
from the node's capacitance times VDD, and stops when the bracket lies within
5 % of its upper end or after eight runs between the ends. Table 6 gives the
least bracket of each node over the four hold states.

.. list-table:: Table 6. Least upset charge of the plain cell
   :header-rows: 1
   :widths: 20 40 40

   * - Node
     - ss (fC)
     - tt (fC)
   * - Z
     - 5.99 to 6.16, A = 0, B = 1, Y = 0
     - 8.16 to 8.53, A = 0, B = 1, Y = 0
   * - Y
     - 27.0 to 28.0, A = 1, B = 0, Y = 0
     - 37.7 to 39.9, A = 0, B = 1, Y = 0 and A = 1, B = 0, Y = 0

At tt, the searches on Y stopped after eight runs with brackets of 5.3 % to
5.6 % of their upper ends, which the report marks. Their start, the node
capacitance times VDD, lies about four times below the upset charge.

The upset charge on Z was compared with a hand calculation in each hold state
at both corners. The hand figure is the node capacitance times the output
inverter's switching voltage, taken as VDD/2, plus the keeper's current at
VDD/2 times the fall time constant of 50 ps. Both input stacks are off in
every hold state, so the keeper is the only restoring device. In the state
A = 0, B = 1, Y = 0 at ss, Z has 4.93 fF (from an AC run at 1 GHz), so
4.93 fF times 0.54 V gives 2.66 fC. MKP drives 20.4 uA at VDD/2, which gives
1.02 fC over 50 ps. The hand figure of 3.68 fC is 0.61 times the simulated
6.08 fC, the middle of its bracket. Over all eight cases the hand figure lies
between 0.55 and 0.64 times the simulated one, within a factor of 2 in every
case.

4.5 Delays and overhead
-----------------------

Table 7 gives the delays of both cells, from the input at VDD/2 to Y at VDD/2,
for 50 ps input edges and 5 fF on Y (report, section 5).

.. list-table:: Table 7. Delays
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Arc
     - avr_c2_x1 at ss (ps)
     - c2_plain at ss (ps)
     - avr_c2_x1 at tt (ps)
     - c2_plain at tt (ps)
   * - A rise to Y rise
     - 227.9
     - 123.2
     - 151.8
     - 85.3
   * - A fall to Y fall
     - 293.7
     - 335.1
     - 196.1
     - 235.3
   * - B rise to Y rise
     - 244.3
     - 136.1
     - 161.0
     - 92.2
   * - B fall to Y fall
     - 273.4
     - 318.5
     - 184.2
     - 226.3

The overhead is tPLH + tPHL of avr_c2_x1 over that of the plain cell. Over
both inputs it is 1.14 at ss and 1.08 at tt, and for a single input at most
1.14 at ss and 1.09 at tt (input A). The library's goal is at most 1.3.
avr_c2_x1 rises later than the plain cell, because Y moves only after N1 and
N3 have switched, and falls earlier, because its PMOS stacks write against
the long NMOS keepers while the plain cell's stack writes against a
0.15/0.13 um keeper. Every delay was also read back from the run's waveform
with numpy and differs from ngspice's measure by less than 1 fs.

4.6 NMOS keeper length
----------------------

The length of the NMOS keepers was chosen by a sweep in the same run, with
all four NMOS keepers at each length and every other size as drawn. Table 8
gives the overhead over both inputs and the margin of the PMOS stack on N1
against MK1N (report, section 6).

.. list-table:: Table 8. NMOS keeper length
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - L (um)
     - Overhead at ss
     - PMOS write margin at ss
     - Overhead at tt
     - PMOS write margin at tt
   * - 0.13
     - 1.28
     - 1.27
     - 1.20
     - 1.20
   * - 0.20
     - 1.15
     - 1.71
     - 1.10
     - 1.55
   * - 0.30
     - 1.14
     - 2.20
     - 1.08
     - 1.95

At 0.30 um the overhead at ss is 0.16 below the goal, and the PMOS write
margin is 2.20. From 0.20 um to 0.30 um the overhead changes little, and the
margin grows by 26 % at tt and 29 % at ss.


5. Layout
=========

avr_c2_x1 is drawn on the Avrel row template in 22 sites. It is 10.56 um wide
and 9.24 um high, 97.57 um2. Every MOS device is one finger of an
ihp-gdsfactory PCell. The keepers, MYP, MYN, MFP and MFN are 0.15 um wide, and
the PCell draws them as dogbones with a 0.30 um contact pad at each end (Avrel
row template, section 7). The layout passed drc, lvs, pex, lef, abutment and
original in the sign-off run of section 7.


5.1 Placement of the nodes
--------------------------

The twelve PMOS form one row in the P band, with their Activ from y = 7.25 um
and their gate contacts between the row and the VDD ring. The twelve NMOS form
one row at the bottom of the N region, with their Activ from y = 0.48 um, where
the pSD of the VSS ring keeps pSD.j from the gates. The rows hold the state
nodes in different orders, so that the two nodes that hold the same value are
never neighbours:

* The P row holds N1, N2, N3 and N4 from left to right.
* The N row holds N4, N1, N2 and N3 from left to right, so that the end pair
  of the P row, N1 and N4, are neighbours there.

In both rows the neighbours are opposite pairs, one gap of at least 2.0 um
apart, and the same-value pairs (N1 with N3, N2 with N4) lie two gaps apart.
The node diffusions of the two rows lie more than 5.8 um apart along y, so no
pair comes closer across the rows than within one. The gaps hold the devices
whose diffusions carry no state node: the input stacks with their inner nodes,
the guard gate and the keeper of Y. A keeper whose drain is a state node holds
that node's diffusion on one pad, and a node with an input stack shares that
diffusion with the stack's drain.

Table 9 lists the devices of each row from left to right, with the net of each
diffusion. A bar stands for a gate, and a net between two bars is a diffusion
that the two devices share.

.. list-table:: Table 9. Device order in the rows
   :header-rows: 1
   :widths: 12 88

   * - Row
     - Devices and diffusions from left to right
   * - P row
     - VDD | MK1P | **N1** | MPB1 | PS1 | MPA1 | VDD | MYP | YB, then
       **N2** | MK2P | VDD | MGP1 | GP | MGP3 | Y | MFP | VDD, then VDD |
       MK3P | **N3** | MPB3 | PS3 | MPA3 | VDD, then VDD | MK4P | **N4**
   * - N row
     - **N4** | MK4N | VSS | MGN3 | GN | MGN1 | Y | MFN | VSS | MK1N | **N1** |
       MNA1 | NS1 | MNB1 | VSS | MYN | YB, then **N2** | MK2N | VSS, then
       VSS | MNB3 | NS3 | MNA3 | **N3** | MK3N | VSS

The P row sets the cell's left part. The pins B, A and Y lie on the Metal2
tracks at x = 1.68, 2.16 and 2.64 um, over the gates of MPB1, MPA1 and MYP,
and B takes the first track that leaves room for MK1P and the N1 lane beside
the ring leg. The N row's first chain, from MK4N to MYN, shares one contact
column between each pair of neighbours. Its N4 pad lies under MK1P's gate
lane, and this fixes where N1 lies in the N row. MK2P's gate lane lies on that
N1 column, which leaves exactly 2.0 um between N1 and N2 in the P row. MK4P
lies as near to N3 as HR.1 allows in the P row, and the N3 column, under
MK4P's gate lane, as near to N2 as it allows in the N row. The N row's end at
MK3N sets the width.


5.2 Wiring
----------

Every connection between the rows runs on a straight Metal1 lane of one
contact width along y. A lane carries a Via1 where it meets its net's Metal2
track, and the lanes lie at least 0.365 um apart, so that a Via1 landing keeps
M1.b to the next lane. The Metal2 tracks lie one pitch (0.41 um) apart up to
y = 5.315 um, the highest one M1.b below the VSS ring. Each net has one track,
N1 and N3 share one, and YB has two. Neighbouring tracks hold nets that move
in the same direction while A switches (Y, N2, N4 and A on one side, N1, N3
and YB on the other), and B lies between the two groups. Table 10 gives the
track of each net.

.. list-table:: Table 10. Metal2 tracks
   :header-rows: 1
   :widths: 30 70

   * - Track y (um)
     - Net
   * - 2.000
     - YB, N row terminals (YB_N)
   * - 2.445
     - none
   * - 2.855
     - N4
   * - 3.265
     - N2
   * - 3.675
     - Y
   * - 4.085
     - A
   * - 4.495
     - B
   * - 4.905
     - N1 and N3
   * - 5.315
     - YB, P row terminals (YB_P)

Each lane joins terminals of one net at one x. The drain of a state node in
one row and a gate of the same node in the other row lie on one lane where the
placement allows. N1's diffusion in the P row and MK4N's gate, for example,
share the lane at x = 1.245 um. A gate contact in the P row lies 0.365 um
from the drain lane beside it, and the poly pad of a shifted contact still
keeps Gat.b from the next gate. In the N region, a gate that lies under a lane
of its own net is contacted there at the first level over the row. The other
gates reach their lanes on poly bars at four more levels, one per net, 0.48 um
apart, so that each bar passes over the gates whose bars lie below it. B and A
join the gates of both input stacks on one bar each and take their own lanes
beside MNA3.

The keeper of Y forms two columns, MYP over MFN and MFP over MYN, and in each
column a Y lane runs beside a YB lane. Only Y crosses the channel in both
columns. The YB terminals of the P row (MYP's drain and MFP's gate) join on
the highest track, and those of the N row (MFN's gate and MYN's drain) on the
lowest, so the YB lanes of the columns are stubs of 0.3 um to 2.2 um. One
YB lane at x = 5.950 um joins the two tracks, 0.41 um right of MFP's gate
lane, so that its vias keep V1.b from those of the gate lane, and no Y lane
runs beside it. The track between YB_N and N4 stays empty, which keeps YB_N
two pitches from N4. YB_N lies 35 nm under the pitch, at y = 2.000 um,
because there the Via1 pad of the Y pin's access point at y = 1.68 um comes
within M2.b of the track's end across the corner as well, so that the
detailed router and ``avrel.pinaccess`` both count that point as blocked.

The pins A, B and Y are Metal1 strips 0.30 um wide on their tracks, from the
P row's gate contacts down to their Metal2 tracks. The strip of Y goes on to
the drains of MGN1 and MFN. ``avrel.pinaccess`` counted 4 on-grid Metal2
access points on A, 4 on B and 5 on Y in lef/avr_c2_x1.lef on 2026-12-20, and
the detailed router of OpenROAD found the same points
(tests/test_pinaccess.py, passed on 2026-12-20).

Seventeen lanes and strips cross the inner runs of both rings. The rings are
those of the template, closed in Activ, and each crossing removes the inner
runs' contacts only where their Metal1 would come within M1.b of the crossing
wire. Each inner run keeps contacts at the grid sites x = 0.22, 6.00, 8.38,
9.74 and 10.08 um, and the runs under the rails keep one on every site centre.

The state nodes carry their names on Metal1 labels (Metal1.text, 8/25)
without pin shapes: N1 on the lane at x = 1.245 um, N2 at x = 3.585 um, N3 at
x = 6.825 um and N4 at x = 0.880 um, each at y = 6.18 um. The extraction of
``make extract`` names these nets after the schematic, and lvs matched the
cell with the labels in place.


5.3 Node spacing
----------------

avrel/qa/nodes.py finds the source and drain diffusion of each labelled node
as the kit's LVS derives it. It takes Activ outside GatPoly and leaves out the
ring taps, joins the diffusion through Cont to Metal1 and on through the vias
and metals as LVS does, and measures the smallest edge-to-edge distance
between the diffusions of every pair of nodes. Table 11 gives the six pairs as
``python -m avrel.qa.nodes build/gds/avr_c2_x1.gds --nodes N1 N2 N3 N4``
printed them on 2026-12-20, on the GDS that ``make gds`` wrote at commit
09446c5.

.. list-table:: Table 11. Spacing of the node diffusions
   :header-rows: 1
   :widths: 30 30 40

   * - Pair
     - Value
     - Spacing (um)
   * - N1, N2
     - opposite
     - 2.000
   * - N1, N3
     - same
     - 4.540
   * - N1, N4
     - opposite
     - 2.630
   * - N2, N3
     - opposite
     - 2.000
   * - N2, N4
     - same
     - 5.210
   * - N3, N4
     - opposite
     - 2.000

The command printed these lines:

.. code-block:: text

   pair     spacing (um)
   N1 N2       2.000
   N1 N3       4.540  same value
   N1 N4       2.630
   N2 N3       2.000
   N2 N4       5.210  same value
   N3 N4       2.000
   closest: N1 N2 2.000 um
   nearest same-value pair: N1 N3 4.540 um; farthest other pair: N1 N4 2.630 um

Every pair keeps 2.0 um (HR.1). The pairs N1, N2 and N3, N4 come closest in
the P row, and N2, N3 and N1, N4 in the N row. The nearer same-value pair, N1
and N3 at 4.540 um, lies 1.910 um farther apart than the farthest opposite
pair, N1 and N4 at 2.630 um. The hardening check of the library measures the
same pairs and holds them to HR.1 in every sign-off run (Avrel hardening
rules, section 4).


5.4 Drawing outside the PCells
------------------------------

Beyond the PCells, the cell is drawn with klayout.db on the project's layer
map in the places that Table 12 lists, each for the rule that forces it.

.. list-table:: Table 12. Drawing with klayout.db
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Rule that forces it
   * - Gate contacts and their poly bars
     - M1.b: the via_stack of ihp-gdsfactory draws a square Metal1 pad that
       would not keep M1.b to the PCell's source and drain Metal1 under the
       P row (Avrel row template, section 7)
   * - Via1 on the lanes and the Metal2 tracks
     - V1.a: via_stack draws 0.26 um vias, where V1.a allows 0.19 um only
   * - pSD box over the P row
     - pSD.b: the PCells' pSD regions end 0.09 um and 0.16 um apart across
       two breaks of the row, under pSD.b (0.31 um)
   * - Rings and taps
     - The template's rings (Avrel row template, section 3)
   * - Lanes, tracks, pins and rails
     - Plain rectangles of the cell

5.5 Wiring capacitance
----------------------

signoff's pex item gives 29.49 fF of wiring for the cell at commit 09446c5.
Table 13 gives the wiring of the signal nets, each the sum of its capacitors
in the netlist of ``make extract`` at that commit. The routing before it, at
commit 7164722, gave 30.59 fF, with 2.65 fF between Y and YB, where YB ran as
two full-height lanes beside Y. YB now joins its terminals of each row on a
track of its own, which left 1.16 fF.

.. list-table:: Table 13. Wiring capacitance of the signal nets
   :header-rows: 1
   :widths: 40 60

   * - Net or pair
     - Capacitance (fF)
   * - N1, N2, N3, N4
     - 5.76, 5.23, 7.65, 4.98
   * - Y, YB
     - 5.37, 4.09
   * - A, B
     - 6.74, 6.99
   * - Y to YB
     - 1.16
   * - N1 to N2, N2 to N3, N3 to N4, N1 to N4 (opposite values)
     - 1.10, 1.09, 1.11, 1.10
   * - N1 to N3, N2 to N4 (same values)
     - 0.46, 0.75

The couplings between opposite state nodes come from the keepers. Each
keeper's drain lane lies 0.365 um from the gate lane of the keeper next to it,
and both lanes cross the channel: N4 and N1 at x = 0.880 um and 1.245 um, N2
and N1 at 3.585 um and 3.950 um, N2 and N3 at 6.460 um and 6.825 um, N3 and
N4 at 8.870 um and 9.235 um. Splitting these lanes as the YB lanes are split
needs a second track for each node, and the channel holds no more than nine
tracks above the gate contacts of the N row.


6. Characterisation
===================

The Liberty files hold the cell as a statetable with the internal node IQ, and
Y takes state_function IQ (doc/characterise.rst, section 7). Each delay arc
holds one output edge, and its when condition names the side input: A to Y
rises when B is high and falls when B is low, and B to Y the same with A.
Leakage is given for each of the six stable states. The Verilog model
verilog/avr_c2_x1.v holds the state in a sequential UDP, and its specify block
is written from the typical Liberty.

Table 14 gives the figures of the committed Liberty at the specify point
(input slew 96.6 ps, load 23.4 fF) beside those of the same characteriser run
on the schematic. The Liberty comes from ``make views`` at commit 09446c5 on
2026-12-20, which characterised build/extracted/avr_c2_x1.spice from
``signoff extract``. The schematic figures come from
``python -m avrel.characterise --cells avr_c2_x1 --extracted build/c2_schematic
--out build/c2_schematic/lib`` on the same commit and date, with
build/c2_schematic/avr_c2_x1.spice made from cells/avr_c2_x1.cdl by
``sed -E 's/^M/XM/'``.

.. list-table:: Table 14. Delays and slews at the specify point
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Arc
     - Extracted, tt (ps)
     - Schematic, tt (ps)
     - Extracted, ss (ps)
     - Schematic, ss (ps)
   * - A to Y rise, when B
     - 434.1
     - 307.0
     - 682.7
     - 455.5
   * - A to Y fall, when !B
     - 467.5
     - 282.6
     - 723.9
     - 424.6
   * - B to Y rise, when A
     - 443.8
     - 311.7
     - 704.4
     - 468.0
   * - B to Y fall, when !A
     - 470.4
     - 274.6
     - 724.4
     - 405.3
   * - Y rise slew, from A
     - 388.1
     - 231.5
     - 654.2
     - 370.1
   * - Y fall slew, from A
     - 206.8
     - 127.1
     - 345.8
     - 209.6

The extracted cell is 1.41 to 1.79 times as slow as its schematic at this
point, because of the wiring of section 5.5 (5.0 fF to 7.7 fF on each state
node), which the schematic leaves out. The overhead of section 4.5 was
taken on the schematics of both cells, and no layout of the plain cell exists
to compare the extracted cell with. The extracted delays therefore stand in
signoff/pending as ``case:c2_extracted_delay``.

Table 15 gives the pin capacitance and the leakage of the committed Liberty.

.. list-table:: Table 15. Capacitance and leakage
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt, 1.20 V, 25 C
     - ss, 1.08 V, 125 C
   * - Capacitance of A, B (fF)
     - 10.76, 14.52
     - 10.52, 14.28
   * - Leakage, !A&!B&!Y (pW)
     - 283.2
     - 890.6
   * - Leakage, !A&B&!Y (pW)
     - 289.0
     - 1131.1
   * - Leakage, !A&B&Y (pW)
     - 307.5
     - 1370.8
   * - Leakage, A&!B&!Y (pW)
     - 283.3
     - 1098.0
   * - Leakage, A&!B&Y (pW)
     - 259.3
     - 1631.1
   * - Leakage, A&B&Y (pW)
     - 202.1
     - 949.3
   * - cell_leakage_power, the mean (pW)
     - 270.7
     - 1178.5

The leakage of each state is the power drawn from VDD. signoff's arcs check
prints the power of all sources beside it, which adds the gate current that
the input drivers supply: 324.9 pW against 202.1 pW in the state A&B&Y at tt.
The check passed, and the difference stands in signoff/pending as
``case:c2_leakage_input_current``.


7. Sign-off
===========

``signoff run signoff/avrel.toml -v`` at commit 09446c5 on 2026-12-20 ended
SIGNOFF OPEN, with the two open spec rows of other parts. Table 16 gives what
it printed for avr_c2_x1.

.. list-table:: Table 16. Sign-off of avr_c2_x1
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Result
   * - drc
     - no violation
   * - lvs
     - 24 devices and 5 ports match, port order as the LEF's pins
   * - pex
     - 29.49 fF and no resistors of wiring
   * - lef
     - 5 pins, 10.56 by 9.24 um, no metal outside a PIN or OBS
   * - original
     - it differs from all 168 kit cells
   * - abutment
     - no violation on 78 side-by-side junctions in 13 rows, every cell in
       every pair and flip
   * - logic
     - 19 steps agree with the Liberty and with the Verilog model at both
       corners
   * - liberty
     - pins, area (97.574 um2), senses and arcs agree at both corners, and
       every specify delay comes from Liberty
   * - arcs
     - every delay and slew table, capacitance, leakage state and energy
       that the check simulated agrees with ngspice at both corners
   * - routed
     - avrel_pipe uses the cell as now drawn, and the routed block passes DRC
       and LVS (64 devices match)
