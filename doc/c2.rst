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
