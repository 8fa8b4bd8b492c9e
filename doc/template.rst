..
   ==============================================================================
   template.rst  Avrel row template for IHP SG13G2
   ==============================================================================

==================
Avrel row template
==================

Every Avrel cell is drawn on one row template for IHP SG13G2. A VSS ring
encloses the NMOS devices, a VDD ring encloses the PMOS devices, and level
up-converters hold a 3.3 V NWell island beside their NMOS. The row is taller
than the kit's own 3.78 um row, so Avrel cells do not abut the kit's
sg13g2_stdcell cells. Every number of the template is derived from the kit's
design rules in the Python package (avrel/template.py) and is listed with the
rules that set it in section 6. Rule names are those of the SG13G2 layout
rules.


1. The row
==========

The site is avrel_site, of class CORE with SYMMETRY X, and is defined in
lef/avrel_site.lef. It is 0.48 um wide, which is one Metal2 pitch, and every
cell is a whole number of sites wide. Rows alternate in orientation, so two
neighbouring rows share either the VSS rail or the VDD rail together with the
ring run under it.

The row is 22 Metal1 tracks of 0.42 um high (9.24 um). This is the smallest
even number of tracks that holds the N region minimum and the P band minimum
of section 2 together. The two minimums add up to 8.67 um, or 20.6 tracks. An
even number of tracks places the middle of the row on a track, and the VDDH
Metal3 track of section 5 runs there.


2. Vertical budget
==================

The 1.2 V NWell edge divides the row into the N region below it and the P band
above it. The N region holds every NMOS, both 1.2 V and 3.3 V, inside the VSS
ring, and in up-converters the 3.3 V NWell island. The P band holds only 1.2 V
PMOS devices inside the VDD ring.

The P band minimum holds a 1.12 um sg13_lv_pmos in one finger. From the NWell
edge up to the centre of the VDD rail it contains:

* the NWell enclosure of the VDD ring's ntap Activ (NW.e),
* the lower run of the VDD ring,
* the PMOS gate contact, which keeps Cnt.e to the ring Activ, and whose Metal1
  keeps M1.b to the source and drain Metal1 of the PMOS (Cnt.e + Cnt.a +
  M1.c1 + M1.b). The PCell draws that Metal1 over the full height of the
  Activ (section 7),
* the PMOS Activ,
* the pSD enclosure of the gate (pSD.i) and the pSD space to the N+ ring Activ
  (pSD.d1),
* the lower half of the VDD ring's upper run, which is centred on the rail.

The N region minimum is set by the island of an up-converter. The island's
lower edge lies NW.b1 / 2 above the VSS edge, so an island in the mirrored row
below is a full NW.b1 away. The island holds a 1.00 um sg13_hv_pmos in one
finger with the VDDH ring around it. Below and above the PMOS it needs NW.e,
the ring run, TGO.b from the ring Activ to the ThickGateOx edge and TGO.c from
that edge to the end of the PMOS gate over Activ. The island's upper edge keeps
NW.b1 to the 1.2 V NWell, which belongs to another net. Cells without an island
use the same N region for their NMOS.

The row leaves 0.57 um above the sum of the two minimums. The slack is given to
the P band first so that a wider PMOS fits in one finger. The NWell edge is
placed at y = 6.18 um, so the P band holds a 1.51 um sg13_lv_pmos in one finger
and the N region keeps 0.18 um above its minimum.


3. Rails and rings
==================

The VSS and VDD rails are Metal1 over the full cell width, centred on y = 0 and
on the row height. They are as wide as the rails of the kit's sg13g2_stdcell
cells. Both are pins with SHAPE ABUTMENT in the LEF abstracts.

Each ring is 0.30 um of Activ, which is one contact with Cnt.c on either side,
and is closed in Activ. The VSS ring is a ptap ring around the N region. Its
lower run is centred on the VSS rail, and its upper run ends NW.f below the
NWell edge. pSD encloses its Activ by pSD.c1. The VDD ring is an ntap ring
around the P band. Its lower run starts NW.e above the NWell edge, and its
upper run is centred on the VDD rail. It carries no nSD, because the kit's LVS
does not take an nSD-covered tap as an ntap1. The side legs of both rings lie
on the cell sides and merge with those of the neighbouring cell. They carry no
contacts, because a contact in each of two abutted legs would lie 0.14 um
apart, under Cnt.b (0.18 um), and the legs reach the rails through the ring
Activ. A cell without devices (avr_fill) carries the runs without side legs.

The P-band NWell reaches from its edge up to NW.e beyond the VDD ring's upper
run, which is past the VDD rail, and NW.e past both cell sides, so it encloses
every ntap Activ of the ring. The NWell of the mirrored row above overlaps it
on the same net.

A run that lies inside the cell has its contacts on a 0.34 um grid (Cnt.a +
Cnt.b). The first contact centre is 0.22 um from the cell's left side, so the
run's Metal1 stays M1.b / 2 inside the cell (M1.b / 2 + M1.c1 + Cnt.a / 2). A
Metal1 wire that crosses a run removes contacts only where the wire and its
Metal1 spacing need room.

The runs under the rails have one contact on each site centre (x = 0.24 +
0.48 k). These runs are shared with the mirrored row, whose cells lie at other
offsets, and contacts on site centres coincide from both rows. A 0.34 um grid
on these runs placed overlapping contacts of the two rows, which the abutment
check (signoff run --only abutment) reported as ContBar shapes under the rules
CntB.a1, CntB.b and CntB.b2 on avr_inv_x1, avr_tie and avr_fill.


4. Pin tracks
=============

Metal2 tracks run vertically on the site centres (x = 0.24 + 0.48 k). Metal1
tracks run horizontally at y = 0.42 k between the rails. A signal pin is a
vertical Metal1 strip 0.30 um wide, centred on a Metal2 track, and Metal2
reaches it through Via1 wherever it crosses a Metal1 track. The strip width is
the site width less M1.b, so strips on neighbouring tracks keep their Metal1
space, and it holds a Via1 with V1.c1 on both sides. Gates pass from the N
region to the P band in Metal1 between poly contacts, because poly may not
cross the ring Activ.

A gate contact lies in the gap between its device and the ring run, where its
Metal1 comes within M1.b of the run's Metal1. Every gate contact of a 1.2 V
cell therefore lies under a wire that crosses the ring, whose cut of the run's
Metal1 and contacts makes room for it. In avr_buf_x2 the net N1 joins the
drains of the input stage to the gates of the output stage, whose contacts lie
over the output stage's left source column, 0.51 um right of the drains. N1
crosses the rings on two wires, one on the drains and one on the gate
contacts. Their cuts of the ring runs meet, so a link between the two rings
joins the wires without coming near a run's Metal1.


5. Island clearances and the VDDH track
=======================================

Only up-converters contain a 3.3 V NWell island, which is tied to VDDH through
its own ntap ring. The abutment check joins no VDDH across rows, so an island
in the mirrored row below belongs to another net. The island's lower edge is
therefore at least NW.b1 / 2 above the VSS edge, and its upper edge at least
NW.b1 below the 1.2 V NWell edge. The island sides keep NW.f from any P+ tap
Activ, which includes the VSS ring legs of the cell and of its neighbour, and
NW.f1 where that tap Activ lies in ThickGateOx.

VDDH never uses the VDD or VSS rails. It runs on a Metal3 track one track wide,
centred on half the row height, over the full cell width. A flipped row leaves
the middle of the row in place, so the block can lay one Metal3 VDDH stripe
along every row. Cells without VDDH contain no Metal3, which leaves the track
free. Inside an up-converter, VDDH reaches the island through Via2, Metal2 and
Via1.


6. Template numbers
===================

Table 1 gives every number of the template and the rules that set it. Items
marked "(layout)" are not stored in the template. They follow from it or from
the named rule in the cell generators.

.. list-table:: Table 1. Template numbers
   :header-rows: 1
   :widths: 30 14 56

   * - Item
     - Value (um)
     - Set by
   * - Track pitch
     - 0.42
     - Metal1 and Metal3 pitch of the kit's technology LEF
   * - Site width
     - 0.48
     - Metal2 pitch of the kit's technology LEF
   * - Metal2 track offset
     - 0.24
     - Site width / 2, so Metal2 tracks lie on site centres (x = 0.24 + 0.48 k)
   * - Row height
     - 9.24 (22 tracks)
     - Smallest even number of tracks not below N region minimum + P band
       minimum = 8.67 um
   * - P band minimum
     - 2.67
     - NW.e + ring + Cnt.e + Cnt.a + M1.c1 + M1.b + 1.12 um PMOS + pSD.i +
       pSD.d1 + half ring = 0.24 + 0.30 + 0.53 + 1.12 + 0.48
   * - P band ring enclosure
     - 0.24
     - NW.e
   * - P band gate contact gap
     - 0.53
     - Cnt.e + Cnt.a + M1.c1 + M1.b, the gate contact's Metal1 clear of the
       PCell's source and drain Metal1
   * - PMOS width in the P band minimum
     - 1.12
     - One finger of sg13_lv_pmos, the PMOS width of the kit's sg13g2_inv_1
   * - P band top gap
     - 0.48
     - pSD.i + pSD.d1 + half ring
   * - N region minimum
     - 6.00
     - Island bottom + island minimum + NW.b1 = 0.90 + 3.30 + 1.80
   * - 1.2 V NWell edge
     - 6.18
     - N region minimum + 0.18 um, P band minimum + 0.39 um of slack
   * - Widest PMOS in one finger (layout)
     - 1.51
     - Row height − NWell edge − (P band minimum − 1.12 um)
   * - NWell top
     - 9.63
     - VDD ring top + NW.e
   * - NWell past each cell side (layout)
     - 0.24
     - NW.e
   * - VSS and VDD rail width
     - 0.44
     - Rail width of the kit's sg13g2_stdcell cells, centred on y = 0 (VSS)
       and on the row height (VDD)
   * - Ring Activ width
     - 0.30
     - Cnt.a + 2 Cnt.c
   * - Ring contact pitch
     - 0.34
     - Cnt.a + Cnt.b
   * - First ring contact from the left cell side
     - 0.22
     - M1.b / 2 + M1.c1 + Cnt.a / 2
   * - VSS ring bottom
     - -0.15
     - Half ring below the VSS rail centre
   * - VSS ring top
     - 5.94
     - NWell edge − NW.f
   * - VDD ring bottom
     - 6.42
     - NWell edge + NW.e
   * - VDD ring top
     - 9.39
     - Row height + half ring
   * - pSD past the VSS ring Activ (layout)
     - 0.03
     - pSD.c1
   * - pSD past the PMOS Activ at its sides (layout)
     - 0.18
     - pSD.c
   * - pSD past the PMOS Activ at the gate ends (layout)
     - 0.30
     - pSD.i
   * - Signal pin strip width (layout)
     - 0.30
     - Site width − M1.b, holds V1.a + 2 V1.c1 = 0.29
   * - Island bottom
     - 0.90
     - NW.b1 / 2 above the VSS edge
   * - Island ring and oxide gap
     - 0.61
     - TGO.b + TGO.c
   * - 3.3 V PMOS width in the island
     - 1.00
     - One finger of sg13_hv_pmos
   * - 3.3 V NMOS width in the N region
     - 1.50
     - One finger of sg13_hv_nmos in ThickGateOx, beside the island
   * - Island minimum height
     - 3.30
     - 2 × (NW.e + ring + TGO.b + TGO.c) + 1.00 um PMOS
   * - Island top to 1.2 V NWell
     - 1.80
     - NW.b1
   * - Island top maximum
     - 4.38
     - NWell edge − NW.b1
   * - Island side to P+ tap Activ
     - 0.24
     - NW.f
   * - Island side to P+ tap Activ in ThickGateOx
     - 0.62
     - NW.f1
   * - VDDH Metal3 width
     - 0.42
     - One track
   * - VDDH Metal3 centre
     - 4.62
     - Row height / 2, on track 11


7. Devices
==========

Each MOS device is one finger of an ihp-gdsfactory PCell (ihp.cells.nmos,
pmos and nmos_hv), placed at its Activ corner and flattened into the cell. The
PCell brings the device's Activ, GatPoly, Cont, source and drain Metal1, pSD,
NWell and ThickGateOx, and its HeatTrans and Substrate markers. Its
pin-purpose shapes on Metal1 and GatPoly are not copied, because they are
gdsfactory port markers without labels, and the cell's pins are drawn by the
cell generator. The generators add the gate contact and every wire.

The PCell draws the source and drain Metal1 over the full height of the
Activ. The gate contact therefore sits M1.b + M1.c1 + Cnt.a / 2 from the
device Activ, so that its Metal1 keeps M1.b to that Metal1, and Cnt.e from the
ring Activ on its other side. This sets the gate contact gap of section 2 in
both bands.

A device narrower than one contact's Activ (Cnt.a + 2 Cnt.c = 0.30 um) is
drawn by the PCell as a dogbone. A square pad of that size at each end holds
one contact, a channel W wide joins the pads on their centre line, and the
gate lies Gat.d from each pad. avrel/draw/devices.py places this geometry and
refuses a PCell that differs from it, such as the PCell's drawing of a width
that leaves an odd margin in the pad (0.295 um or 0.155 um), which has no
contacts. A dogbone placed on the bottom edge of a wider device can share a
contact column with it, because its contact lies where the wider device's
lowest contact does.

The sg13_hv_pmos in the 3.3 V island is drawn with klayout.db in place of the
PCell. The PCell's ThickGateOx reaches 0.62 um (NW.c1) past its Activ on
every side, while the island's VDDH ring lies 0.54 um from the Activ at its
sides and 0.61 um (TGO.b + TGO.c) at the gate ends. The ring's tap then lies
in thick oxide and needs NW.e1 (0.62 um) of NWell, where the island gives
NW.e (0.24 um). ``make test`` draws the island with the PCell and shows the
kit's DRC reporting NW.e1. An island grown to keep the ring TGO.b outside the
PCell's ThickGateOx would raise the N region minimum to 6.56 um and leave
room in the P band for a 1.13 um PMOS at most, below the inverter's
1.43 um. The own drawing
carries ThickGateOx TGO.a past the Activ at its sides and TGO.c at the gate
ends, and the island's NWell encloses its Activ by more than NW.c1.

3.3 V PMOS in the island that share a node (MP1 to MP4 in avr_lsup_x1, MP1
with MP2 in avr_lsup_dcvs_x1) share one Activ in the own drawing. A node
between two gates that carries no contact is Gat.b1 (0.25 um) long, the space
that the kit requires between unrelated 3.3 V gates over Activ. A shared node
that carries contacts is 2 Cnt.f + Cnt.a (0.38 um) long, so that its contact
column keeps Cnt.f from both gates. Two NMOS PCells share a contacted
diffusion in the same way, the second placed Gat.a3 + 0.38 um to the right of
the first, so that their contact columns coincide.

The PCell of a 3.3 V NMOS draws ThickGateOx Gat.c + TGO.c (0.52 um) past its
Activ at the gate ends. A 3.3 V NMOS whose oxide faces the VSS rail is placed
so that the oxide keeps half of TGO.e (0.86 um) from the rail's centre,
because the mirrored row's oxide meets it there. In the up-converters this
rule sets the Activ 0.95 um above the rail's centre, 0.01 um above the TGO.b
clearance from the ring run.


8. Budget test layouts
======================

Three test layouts place the devices of Table 4b of the Avrel architecture
(section 4) in the template's budgets, each in one finger, with the same
devices as the cells (section 7). The generator avrel/budget.py draws them
into build/gds, and ``make test`` runs the kit's KLayout DRC deck over them.
Its option --shrink takes the given number of nanometres from each budget,
and ``make test`` also checks that each layout 5 nm short of its budget
breaks the rule that set it (pSD.d1 in the P band, TGO.b in the N region,
NW.b1 above the island). Table 2 lists what each layout contains.

.. list-table:: Table 2. Budget test layouts
   :header-rows: 1
   :widths: 28 72

   * - Layout
     - Contents
   * - budget_pband.gds
     - The P band at its minimum height with a 1.12 um sg13_lv_pmos PCell
       between the VDD ring runs. The gate leaves through a poly contact and
       a Metal1 wire across the lower run, and the upper run lies under the
       VDD rail.
   * - budget_nregion.gds
     - A 1.50 um sg13_hv_nmos PCell in ThickGateOx inside the VSS ring. The
       PCell's ThickGateOx reaches Gat.c + TGO.c past the Activ at the gate
       ends, and each ring run keeps TGO.b from it. The gate leaves through a
       poly contact and a Metal1 wire across the upper run, and the lower run
       lies under the VSS rail.
   * - budget_island.gds
     - The 3.3 V island at its minimum height with a 1.00 um own-drawn
       sg13_hv_pmos
       inside its VDDH ring. A VSS run lies at the VSS edge below the island,
       and the 1.2 V NWell with a VDD run starts NW.b1 above it. The VDDH
       Metal3 track at half the row height reaches the ring's upper run
       through Via2, Metal2 and Via1.
