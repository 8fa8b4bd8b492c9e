# ==============================================================================
# template.py  Avrel row template, every number derived from the kit's rules
# ==============================================================================

from avrel.tech import RULES as R

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

TRACK     = 420    # Metal1 and Metal3 track pitch
SITE      = 480    # site width, one Metal2 pitch
M2_OFFSET = 240    # Metal2 tracks at x = 240 + 480 k (site centres)

# ------------------------------------------------------------------------------
# Rings and rails
# ------------------------------------------------------------------------------

RING         = 300     # Activ width of every ring run: Cont plus Cnt.c on each side
RING_PITCH   = 340     # contact grid along a ring: Cnt.a plus Cnt.b
RING_FIRST   = 220     # first contact centre from a cell side: Metal1 stays M1.b/2 inside
RAIL         = 440     # Metal1 VDD and VSS rail width
VDDH_TRACK   = 420     # Metal3 VDDH width, one track

assert RING == R["Cnt.a"] + 2 * R["Cnt.c"]
assert RING_PITCH == R["Cnt.a"] + R["Cnt.b"]

# ------------------------------------------------------------------------------
# Vertical budget of the P band (1.2 V NWell, VDD ring, 1.2 V PMOS)
# ------------------------------------------------------------------------------

PMOS_ONE_FINGER = 1120     # Table 4b: a 1.12 um sg13_lv_pmos

# bottom ring run inside the NWell edge
PBAND_RING_IN = R["NW.e"]
# gate contact between the ring run and the PMOS Activ: Cnt.e to the ring, and
# its Metal1 M1.b clear of the source and drain Metal1, which the PCell draws
# over the full Activ height
PBAND_GATE_GAP = R["Cnt.e"] + R["Cnt.a"] + R["M1.c1"] + R["M1.b"]
# pSD over the gate, then the N+ ring run centred on the VDD rail
PBAND_TOP_GAP = R["pSD.i"] + R["pSD.d1"] + RING // 2

PBAND_MIN = PBAND_RING_IN + RING + PBAND_GATE_GAP + PMOS_ONE_FINGER + PBAND_TOP_GAP

# ------------------------------------------------------------------------------
# Vertical budget of the N region (NMOS and, in up-converters, the 3.3 V island)
# ------------------------------------------------------------------------------

HV_PMOS_ONE_FINGER = 1000  # Table 4b: a 1.00 um sg13_hv_pmos in the island
HV_NMOS_ONE_FINGER = 1500  # Table 4b: a 1.50 um sg13_hv_nmos

# island bottom: half of NW.b1 above the VSS edge, so that the mirrored row's
# island across the shared VSS rail is NW.b1 away
ISLAND_BOTTOM = R["NW.b1"] // 2
# ring run inside the island edge, then thick oxide past the PMOS gate ends
ISLAND_GAP = R["TGO.b"] + R["TGO.c"]
ISLAND_MIN = 2 * (R["NW.e"] + RING + ISLAND_GAP) + HV_PMOS_ONE_FINGER
# island top to the 1.2 V NWell edge, a different net
ISLAND_TO_PBAND = R["NW.b1"]

NREGION_MIN = ISLAND_BOTTOM + ISLAND_MIN + ISLAND_TO_PBAND

# ------------------------------------------------------------------------------
# Height: the smallest even number of tracks that holds both bands
# ------------------------------------------------------------------------------

TRACKS = -(-(NREGION_MIN + PBAND_MIN) // TRACK)
TRACKS += TRACKS % 2
HEIGHT = TRACKS * TRACK

# The 1.2 V NWell edge stays at the planned 6.18 um: the P band gets 0.39 um
# over its minimum, so a 1.51 um PMOS fits in one finger, and the N region 0.18 um.
NWELL_Y = 6180
assert NWELL_Y >= NREGION_MIN and HEIGHT - NWELL_Y >= PBAND_MIN

# ------------------------------------------------------------------------------
# Rings in y
# ------------------------------------------------------------------------------

# VSS ring (ptap1) around the N region: bottom run centred on the VSS rail
VSS_RING_BOTTOM = -RING // 2
VSS_RING_TOP    = NWELL_Y - R["NW.f"]

# VDD ring (ntap1) around the P band: top run centred on the VDD rail
VDD_RING_BOTTOM = NWELL_Y + R["NW.e"]
VDD_RING_TOP    = HEIGHT + RING // 2

# NWell and pSD reach past the top edge to enclose the shared ring run
NWELL_TOP = VDD_RING_TOP + R["NW.e"]

# ------------------------------------------------------------------------------
# 3.3 V island limits (up-converters)
# ------------------------------------------------------------------------------

ISLAND_TOP_MAX   = NWELL_Y - R["NW.b1"]
ISLAND_SIDE      = R["NW.f"]      # to a ring's P+ Activ outside ThickGateOx
ISLAND_SIDE_TGO  = R["NW.f1"]     # where that P+ Activ lies in ThickGateOx
VDDH_Y           = HEIGHT // 2


def m2_tracks(width):
    """Metal2 track x positions inside a cell of this width."""
    return list(range(M2_OFFSET, width, SITE))

