# ==============================================================================
# test_devices.py  Built cells hold ihp-gdsfactory's MOS PCells
# ==============================================================================

import gdsfactory as gf
import klayout.db as db
import pytest

from avrel import template as T
from avrel.build import generator
from avrel.draw import Canvas, devices, view
from avrel.tech import RULES as R

# cell, device kind, W and L in nm, as the cell's schematic gives them
CASES = [
    ("avr_inv_x1", "sg13_lv_nmos",  800, 130),
    ("avr_inv_x1", "sg13_lv_pmos", 1430, 130),
    ("avr_tie",    "sg13_lv_nmos",  500, 130),
    ("avr_tie",    "sg13_lv_pmos",  500, 130),
]

KINDS_IN_NREGION = {"sg13_lv_nmos": True, "sg13_lv_pmos": False}


def pcell_layer(device, layer):
    return view(device).shapes(layer).merged()


def placed(canvas, kind):
    """The Activ box of the cell's one transistor of this kind, found under its gate."""
    activ = canvas.shapes("Activ").merged()
    in_nregion = KINDS_IN_NREGION[kind]
    found = [polygon for polygon in activ.interacting(canvas.shapes("GatPoly")).each()
             if (polygon.bbox().center().y < T.NWELL_Y) == in_nregion]
    assert len(found) == 1, f"{canvas.name} has {len(found)} {kind} Activ shapes"
    return found[0]


def differences(canvas, kind, width, length):
    """How the cell's device differs from the PCell at W and L in nm."""
    device = devices.PCELLS[kind](width=width / 1000, length=length / 1000)
    activ, poly = pcell_layer(device, "Activ"), pcell_layer(device, "GatPoly")
    polygon = placed(canvas, kind)
    shift = polygon.bbox().p1 - activ.bbox().p1
    moved = {layer: pcell_layer(device, layer).moved(shift) for layer in ("Activ", "GatPoly", "Cont")}

    found = []
    if not polygon.is_box() or polygon.bbox() != moved["Activ"].bbox():
        found.append(f"Activ {polygon.bbox()}, PCell {moved['Activ'].bbox()}")
    if not (moved["GatPoly"] - canvas.shapes("GatPoly")).is_empty():
        found.append(f"the PCell's GatPoly box {moved['GatPoly'].bbox()} is not wholly drawn")
    gate, pcell_gate = canvas.shapes("GatPoly") & db.Region(polygon), (poly & activ).moved(shift)
    if not (gate ^ pcell_gate).is_empty():
        found.append(f"gate {gate.bbox()}, PCell {pcell_gate.bbox()}")
    if not (moved["Cont"] - canvas.shapes("Cont")).is_empty():
        found.append("a contact of the PCell is missing")
    return found


@pytest.fixture(scope="module")
def cells():
    return {name: view(generator(name)()) for name in {case[0] for case in CASES}}


@pytest.mark.parametrize("cell, kind, width, length", CASES)
@pytest.mark.xdist_group("devices_cells")
def test_cell_holds_the_pcell(cells, cell, kind, width, length):
    assert differences(cells[cell], kind, width, length) == []


@pytest.mark.parametrize("width, length", [(805, 130), (795, 130), (800, 150)])
@pytest.mark.xdist_group("devices_cells")
def test_other_size_differs(cells, width, length):
    assert differences(cells["avr_inv_x1"], "sg13_lv_nmos", width, length) != []


def test_own_drawing_differs():
    # the own drawing has the PCell's Activ and gate, but other contacts
    canvas = Canvas("own_nmos")
    drawn = devices.own(canvas, "sg13_lv_nmos", 0, 0, 800, 130)
    for x in (drawn.source_x, drawn.drain_x):
        devices.terminal(canvas, drawn, x, drawn.bottom, drawn.top)
    assert differences(canvas, "sg13_lv_nmos", 800, 130) == ["a contact of the PCell is missing"]


def test_unknown_kind_fails():
    with pytest.raises(ValueError, match="no device kind"):
        devices.mos(Canvas("nokit"), "nokit_nmos", 0, 0, 800, 130)


# the narrowest NMOS that the PCell draws as one Activ box holds one contact
def test_nmos_of_one_contact_is_one_box():
    device = devices.mos(Canvas("narrow_nmos"), "sg13_lv_nmos", 0, 0, 300, 130)
    assert not device.dogbone and device.metal == (0, 300)


# Narrower devices are the PCell's dogbone: a contact pad at each end and a
# channel W wide, centred on the pads, with the gate Gat.d from each pad.
@pytest.mark.parametrize("kind, width, length", [("sg13_lv_nmos", 150, 300), ("sg13_lv_pmos", 150, 130),
                                                 ("sg13_lv_nmos", 290, 130)])
def test_dogbone_matches_the_pcell(kind, width, length):
    canvas = Canvas("dogbone")
    device = devices.mos(canvas, kind, 1000, 2000, width, length)
    activ, gate = canvas.shapes("Activ").merged(), canvas.shapes("GatPoly") & canvas.shapes("Activ")
    assert device.dogbone
    assert activ.bbox() == db.Box(1000, 2000, device.right, device.top)
    assert device.right - device.left == 2 * (devices.PAD + R["Gat.d"]) + length
    assert gate.bbox() == db.Box(device.gate_left, device.channel[0], device.gate_left + length, device.channel[1])
    assert device.channel[1] - device.channel[0] == width
    cuts = sorted(polygon.bbox().center().x for polygon in canvas.shapes("Cont").each())
    assert cuts == [device.source_x, device.drain_x]


# The PCell draws no contacts in a finger under 0.3 um that is no multiple of
# 10 nm, and an off-centre channel where the pad margin is odd.
@pytest.mark.parametrize("width", [295, 155])
def test_dogbone_without_its_geometry_is_refused(width):
    with pytest.raises(ValueError, match="has Activ"):
        devices.mos(Canvas("odd_dogbone"), "sg13_lv_nmos", 0, 0, width, 130)


def test_dogbone_without_its_contacts_is_refused(monkeypatch):
    # a copy of the PCell without its drain contact
    real = devices.PCELLS["sg13_lv_nmos"]

    def broken(width, length):
        device, copy = real(width=width, length=length), gf.Component()
        layout = device.kcl.layout
        drain = max(device.kdb_cell.shapes(layout.layer(*devices.LAYERS["Cont"])).each(), key=lambda shape: shape.bbox().left)
        for index in layout.layer_indexes():
            for shape in device.kdb_cell.shapes(index).each():
                if shape.bbox() != drain.bbox() or layout.get_info(index).layer != devices.LAYERS["Cont"][0]:
                    copy.kdb_cell.shapes(index).insert(shape)
        return copy

    monkeypatch.setitem(devices.PCELLS, "sg13_lv_nmos", broken)
    with pytest.raises(ValueError, match="1 contacts, not one in each pad"):
        devices.mos(Canvas("lost_contact"), "sg13_lv_nmos", 0, 0, 150, 170)


def test_own_dogbone_is_refused():
    with pytest.raises(ValueError, match="narrower than one contact"):
        devices.mos(Canvas("own_dogbone"), "sg13_hv_pmos", 0, 0, 150, 400)


def test_shared_column_coincides():
    canvas = Canvas("shared")
    first = devices.mos(canvas, "sg13_lv_pmos", 0, 0, 150, 130)
    second = devices.mos(canvas, "sg13_lv_pmos", devices.shared(first), 0, 1000, 130, flipped=True)
    third = devices.mos(canvas, "sg13_lv_nmos", devices.ending(second.source_x, 900, 130), 5000, 900, 130)
    assert first.drain_x == second.drain_x and third.drain_x == second.source_x


def test_chain_spaces_3v3_gates_by_gat_b1():
    canvas = Canvas("chain")
    first, second = devices.chain(canvas, "sg13_hv_pmos", 0, 0, 300, [400, 1000], [False])
    gap = (second.left + devices.SD) - (first.left + devices.SD + first.length)
    assert gap == devices.R["Gat.b1"]
    assert canvas.shapes("Activ").merged().count() == 1


def test_chain_shares_a_contacted_column():
    canvas = Canvas("chain")
    first, second = devices.chain(canvas, "sg13_hv_pmos", 0, 0, 300, [400, 1000], [True])
    assert first.drain_x == second.source_x


def test_chain_flips_drains_to_the_left():
    canvas = Canvas("chain")
    first, second = devices.chain(canvas, "sg13_hv_pmos", 0, 0, 300, [1000, 1000], [True], [True, False])
    assert first.source_x == second.source_x
    assert first.drain_x < first.source_x < second.drain_x


@pytest.mark.parametrize("kind, lengths, contacted, flipped, message", [
    ("sg13_hv_nmos", [450, 450], [True], None, "drawn from its PCell"),
    ("sg13_hv_pmos", [400, 400], [], None, "need 1 inner"),
    ("sg13_hv_pmos", [400, 400], [True], [True], "need 2 flips, not 1"),
])
def test_chain_refuses_bad_input(kind, lengths, contacted, flipped, message):
    with pytest.raises(ValueError, match=message):
        devices.chain(Canvas("chain"), kind, 0, 0, 300, lengths, contacted, flipped)
