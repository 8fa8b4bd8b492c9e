..
   ==============================================================================
   block.rst  The routed block avrel_pipe
   ==============================================================================

===================
Block avrel_pipe
===================

avrel_pipe is the block in which the Avrel row cells are placed and routed, so
that signoff can judge them in a real layout. This first version holds the
cells that exist: a 1.2 V request passes two avr_inv_x1 and the buffer
avr_buf_x2 into avr_lsup_x1, whose X leaves the block as a 3.3 V output. The
buffer drives the request's fanout of three. The DCVS up-converter
avr_lsup_dcvs_x1 takes the same buffered request to a second 3.3 V output, the
monitor output of Avrel architecture, section 7. A third inverter returns the
request after the first inverter as a 1.2 V acknowledge. The C-element
avr_c2_x1 joins the buffered request with an acknowledge that returns from outside, so its output done
rises only after both have risen and falls only after both have fallen, as in
one four-phase cycle. avr_tie holds one output high directly and another
through an inverter. avr_fill fills every gap of the rows. The full
request and acknowledge pipeline replaces this netlist once the C-elements, the
mutex and the handshake controller exist.


1. Ports
========

Table 1 lists the ports of block/avrel_pipe.v.

.. table:: Table 1. Ports

   ======= ========= ====== ===============================================
   Port    Direction Supply Function
   ======= ========= ====== ===============================================
   req     input     VDD    request
   ack_in  input     VDD    acknowledge returning from outside
   ack     output    VDD    request after two inverters  
   sw      output    VDDH   request through avr_lsup_x1, the switch drive
   mon     output    VDDH   request through avr_lsup_dcvs_x1, the monitor
   done    output    VDD    C-element of the buffered request and ack_in
   one     output    VDD    HI of avr_tie
   ready   output    VDD    LO of avr_tie through an inverter, high
   VDD     supply           1.2 V, on TopMetal1
   VDDH    supply           3.3 V, on TopMetal1
   VSS     supply           ground, on TopMetal1
   ======= ========= ====== ===============================================

tests/test_block.py runs tests/cases/avrel_pipe_tb.v in Icarus with the cells'
Verilog models through one four-phase cycle of req and ack_in and the start of
the next. It checks that ack, sw and mon follow req, that done follows req and
ack_in when they agree and holds while they differ, and that one and ready stay
high.


2. Flow
=======

`make block` runs block/flow.tcl in OpenROAD and then block/stream.py. The flow
reads the kit's technology LEF, lef/avrel_site.lef, the cell LEFs under
build/lef and the typical Liberty, and links the netlist. Table 2 gives the
floorplan and the steps.

.. table:: Table 2. Floorplan and steps

   ================= ==============================================================
   Item              Setting
   ================= ==============================================================
   Die               48.0 um by 46.2 um
   Core              three rows of 80 sites (38.4 um by 27.72 um), N, FS and N
                     from the bottom, so that neighbouring rows share a rail
   Tracks            Metal1, Metal3 and Metal5 at 0.42 um from 0; Metal2 and
                     Metal4 at 0.48 um from 0.24 um; TopMetal1 at 3.28 um
   Routing layers    Metal1 to Metal4
   Pins              place_pins on Metal2 and Metal3
   Placement         global_placement at a target density of 0.5, then
                     detailed_placement; both are deterministic, and
                     detailed_route runs with seed 1
   Fill              filler_placement with avr_fill
   ================= ==============================================================

Rows start at whole row heights from the die origin, because OpenROAD snaps
the core to them. The Metal2 tracks then lie on the site centres of every
cell, and the Metal1 tracks on the cells' own tracks.

block/pdn.tcl lays the power grid. VDD and VSS follow the rows on Metal1, 0.44
um wide, as the cells' rails are. One VDDH stripe on Metal3, 0.42 um wide, runs
along each row at mid-height, over the VDDH pin of every up-converter in the
row. Vertical TopMetal1 stripes, 1.64 um wide and 1.64 um apart, carry VDD, VSS
and VDDH in turn at a pitch of 19.68 um, and are the block's supply pins.
pdngen joins the Metal1 rails and the Metal3 stripes to them with via stacks.

block/stream.py reads the routed DEF with KLayout over the same LEF files and
the kit's layer map, empties each cell's abstract, and reads the cell's own GDS
into it. It writes build/block/avrel_pipe.gds. A master without GDS, a DEF that
is cut off or places no component, or a missing file stops it.


3. Results
==========

Table 3 gives the figures of the run of `make block` on commit cf64574
(2026-12-20), from build/block/openroad.log and signoff's routed check.

.. table:: Table 3. Block figures

   ============================ =====================================
   Figure                       Value
   ============================ =====================================
   Instances                    9 cells and 90 avr_fill
   Utilisation                  62.5 % of the core (150 of 240 sites)
   Signal wire                  300 um (52 um Metal1, 218 um Metal2,
                                30 um Metal3)
   Signal vias                  44
   Detailed-route violations    0
   signoff routed, DRC          no violation in the kit's KLayout deck
   signoff routed, LVS          70 devices match
   ============================ =====================================

signoff's routed check leaves out the block's timing, antennas and metal
density.


4. Pin access
=============

Every signal pin of a row cell is Metal1 and must give the router at least two
on-grid Metal2 access points. avrel/pinaccess.py counts them from the LEF. A
point lies on a Metal2 track (x = 0.24 um + k 0.48 um in the cell) and a Metal1
track (y = k 0.42 um). It counts where a Via1 fits inside the pin's Metal1 with
V1.c on every side and V1.c1 on two opposite sides, and where the via's Metal2
pad, grown by M2.b, meets no Metal2 of another pin or of an obstruction. The
command bench benches/pinaccess.py prints min_points over the committed LEF
for the row pin_access, and under signoff it also holds the extracted cell's
ports to the LEF's pins.

Table 4 gives the counts of the committed LEF, as tests/test_pinaccess.py
prints them, beside the access points that OpenROAD's detailed router finds for
the same cell alone (block/pinaccess_check.tcl).

.. table:: Table 4. Access points per signal pin

   ================ === ===== ===================== ===============
   Cell             Pin Count OpenROAD, on the grid OpenROAD, all
   ================ === ===== ===================== ===============
   avr_inv_x1       A   4     4                     4
   avr_inv_x1       Y   10    10                    10
   avr_tie          HI  6     6                     6
   avr_tie          LO  5     6                     6
   avr_lsup_x1      A   2     2                     5
   avr_lsup_x1      X   3     3                     3
   avr_lsup_dcvs_x1 A   2     2                     5
   avr_lsup_dcvs_x1 X   3     3                     3
   avr_c2_x1        A   4     4                     4
   avr_c2_x1        B   4     4                     4
   avr_c2_x1        Y   5     5                     5
   avr_buf_x2       A   4     4                     4
   avr_buf_x2       X   10    10                    10
   ================ === ===== ===================== ===============

Every point of the count is one that OpenROAD also finds. OpenROAD takes one
more point on LO of avr_tie at y = 4.62 um, where the pin's Metal1 ends at 4.61
um and the via's Metal1 would reach past it, which the count refuses. Where a
pin has fewer than three points on the grid, OpenROAD adds points between the
tracks, which is why its totals for A of the up-converters are higher. Both
sides agree on which pins have at least two points. The Metal2 rule removes
points of A in both up-converters, where the cell's own Metal2 runs near the
pin.
