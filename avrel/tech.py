# ==============================================================================
# tech.py  IHP SG13G2 layer map and design-rule values
# ==============================================================================

# ------------------------------------------------------------------------------
# GDS layers (name: (layer, datatype)), as in the kit's sg13g2.map
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Metal2.text": (10, 25),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Metal3.pin":  (30, 2),
    "Metal3.text": (30, 25),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary":  (189, 0),
}

# metal name in LEF: (drawing, pin, label)
METALS = {
    "Metal1": (LAYERS["Metal1"], LAYERS["Metal1.pin"], LAYERS["Metal1.text"]),
    "Metal2": (LAYERS["Metal2"], LAYERS["Metal2.pin"], LAYERS["Metal2.text"]),
    "Metal3": (LAYERS["Metal3"], LAYERS["Metal3.pin"], LAYERS["Metal3.text"]),
}

# ------------------------------------------------------------------------------
# Design rules in nm, named as in the kit's layout rules
# ------------------------------------------------------------------------------

GRID = 5

RULES = {
    "NW.b1":  1800,   # PWell width between NWells of different nets
    "NW.c":    310,   # NWell enclosure of P+ Activ
    "NW.c1":   620,   # the same inside ThickGateOx
    "NW.d":    310,   # NWell space to external N+ Activ
    "NW.d1":   620,   # the same inside ThickGateOx
    "NW.e":    240,   # NWell enclosure of an NWell tie
    "NW.f":    240,   # NWell space to a substrate tie
    "NW.f1":   620,   # the same where the tie lies in ThickGateOx
    "Act.a":   150,   # Activ width
    "Act.b":   210,   # Activ space
    "TGO.a":   270,   # ThickGateOx extension over Activ
    "TGO.b":   270,   # ThickGateOx space to thin Activ
    "TGO.c":   340,   # ThickGateOx extension over a gate
    "TGO.e":   860,   # ThickGateOx space
    "TGO.f":   860,   # ThickGateOx width
    "Gat.a":   130,   # GatPoly width, 1.2 V gate length
    "Gat.a3":  450,   # 3.3 V NMOS gate length
    "Gat.a4":  400,   # 3.3 V PMOS gate length
    "Gat.b":   180,   # GatPoly space
    "Gat.b1":  250,   # GatPoly space over Activ between 3.3 V gates
    "Gat.c":   180,   # GatPoly end cap over Activ
    "Gat.d":    70,   # GatPoly space to Activ
    "pSD.c":   180,   # pSD enclosure of P+ Activ in NWell
    "pSD.c1":   30,   # pSD enclosure of P+ Activ in PWell
    "pSD.d":   180,   # pSD space to N+ Activ in PWell
    "pSD.d1":   30,   # pSD space to N+ Activ in NWell
    "pSD.i":   300,   # pSD enclosure of a 1.2 V PMOS gate
    "pSD.i1":  400,   # pSD enclosure of a 3.3 V PMOS gate
    "pSD.j":   300,   # pSD space to a 1.2 V NMOS gate
    "pSD.j1":  400,   # pSD space to a 3.3 V NMOS gate
    "Cnt.a":   160,   # Cont width
    "Cnt.b":   180,   # Cont space
    "Cnt.c":    70,   # Activ enclosure of Cont
    "Cnt.d":    70,   # GatPoly enclosure of Cont
    "Cnt.e":   140,   # Cont on GatPoly space to Activ
    "Cnt.f":   110,   # Cont on Activ space to GatPoly
    "M1.a":    160,   # Metal1 width
    "M1.b":    180,   # Metal1 space
    "M1.c1":    50,   # Metal1 end-cap enclosure of Cont
    "M1.d":  90000,   # Metal1 area, nm2
    "V1.a":    190,   # Via1 width
    "V1.b":    220,   # Via1 space
    "V1.c":     10,   # Metal1 enclosure of Via1
    "V1.c1":    50,   # Metal1 end-cap enclosure of Via1
    "M2.a":    200,   # Metal2 width
    "M2.b":    210,   # Metal2 space
    "M2.c":      5,   # Metal2 enclosure of Via1
    "M2.c1":    50,   # Metal2 end-cap enclosure of Via1
    "V2.a":    190,   # Via2 width
    "V2.c1":    50,   # Metal2 end-cap enclosure of Via2
    "M3.a":    200,   # Metal3 width
}
