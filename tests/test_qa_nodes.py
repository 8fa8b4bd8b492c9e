# ==============================================================================
# test_qa_nodes.py  Node-spacing report on drawn cases and avr_c2_x1
# ==============================================================================

import random
import subprocess
import sys

import klayout.db as db
import pytest

from avrel.qa import nodes
from avrel.tech import LAYERS

CUT   = 160
PITCH = 4000          # node diffusions of the cases sit this far apart along y

# ------------------------------------------------------------------------------
# Cases drawn with klayout.db
# ------------------------------------------------------------------------------

class Case:
    """A flat one-cell layout in nm on the kit's layer numbers."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("probe")

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(x1, y1, x2, y2))

    def label(self, name, x, y):
        self.top.shapes(self.layout.layer(*LAYERS["Metal1.text"])).insert(db.Text(name, db.Trans(x, y)))

    def node(self, name, x, y, width=500, height=500):
        """A diffusion box with a contact, its Metal1 and a label on it; returns the contact's centre."""
        self.box("Activ", x, y, x + width, y + height)
        cx, cy = x + width // 2, y + height // 2
        self.box("Cont", cx - CUT // 2, cy - CUT // 2, cx + CUT // 2, cy + CUT // 2)
        self.box("Metal1", cx - 130, cy - 130, cx + 130, cy + 130)
        if name:
            self.label(name, cx, cy)
        return cx, cy

    def write(self, path):
        self.layout.write(str(path))
        return path


def pair_case(tmp_path, gap, dy=0):
    case = Case()
    case.node("N1", 0, 0)
    case.node("N2", 500 + gap, dy)
    return case.write(tmp_path / "pair.gds")


def measured(path, names):
    return {(a, b): nm for a, b, nm, _ in nodes.spacings(path, names)}


def run(*args):
    return subprocess.run([sys.executable, "-m", "avrel.qa.nodes", *map(str, args)], capture_output=True, text=True)

# ------------------------------------------------------------------------------
# Spacing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gap", [1995, 2000])
def test_spacing_just_below_and_at_two_microns(tmp_path, gap):
    assert measured(pair_case(tmp_path, gap), ["N1", "N2"]) == {("N1", "N2"): gap}


def test_diagonal_spacing_is_euclidean(tmp_path):
    # corners 1200 nm apart along x and 1600 nm along y
    assert measured(pair_case(tmp_path, 1200, 2100), ["N1", "N2"]) == {("N1", "N2"): 2000}


def test_command_prints_the_table(tmp_path):
    done = run(pair_case(tmp_path, 1995), "--nodes", "N1", "N2")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["pair     spacing (um)", "N1 N2       1.995", "closest: N1 N2 1.995 um"]


@pytest.mark.parametrize("near, far", [(2100, 2500), (2500, 2100)])
def test_closest_pair_in_both_orders(tmp_path, near, far):
    case = Case()
    case.node("N1", 0, 0)
    case.node("N2", 500 + near, 0)
    case.node("N3", 1000 + near + far, 0)
    pairs = nodes.spacings(case.write(tmp_path / "three.gds"), ["N1", "N2", "N3"])
    a, b, nm, _ = nodes.closest(pairs)
    assert nm == min(near, far) and (a, b) == (("N1", "N2") if near < far else ("N2", "N3"))


@pytest.mark.parametrize("first, second", [(2200, 2600), (2600, 2200)])
def test_node_of_two_diffusions_takes_the_nearer(tmp_path, first, second):
    # N1 holds two diffusions joined in Metal1, at unequal distances from one long N2
    case = Case()
    centres = [case.node("N1" if row == 0 else "", 2500 - gap, row * PITCH) for row, gap in enumerate((first, second))]
    xs = [x for x, _ in centres]
    case.box("Metal1", min(xs) - 130, centres[0][1] - 130, max(xs) + 130, centres[1][1] + 130)
    case.node("N2", 3000, 0, height=PITCH + 500)
    assert measured(case.write(tmp_path / "two.gds"), ["N1", "N2"]) == {("N1", "N2"): min(first, second)}


def test_same_value_pairs_and_farthest_other(tmp_path):
    # ring N1 N2 N3 N4 on a line: the ends are an opposite pair, the farthest one
    case = Case()
    for index, name in enumerate(["N1", "N2", "N3", "N4"]):
        case.node(name, index * 2500, 0)
    pairs = nodes.spacings(case.write(tmp_path / "line.gds"), ["N1", "N2", "N3", "N4"])
    assert {(a, b) for a, b, _, same in pairs if same} == {("N1", "N3"), ("N2", "N4")}
    lines = nodes.report(pairs)
    assert lines[-1] == "nearest same-value pair: N1 N3 4.500 um; farthest other pair: N1 N4 7.000 um"


@pytest.mark.parametrize("values", [(4100, 4300, 2000, 2200), (4300, 4100, 2200, 2000)])
def test_picks_nearest_same_and_farthest_other_in_both_orders(values):
    same_13, same_24, other_12, other_34 = values
    pairs = [("N1", "N2", other_12, False), ("N1", "N3", same_13, True), ("N1", "N4", 2100, False),
             ("N2", "N3", 2050, False), ("N2", "N4", same_24, True), ("N3", "N4", other_34, False)]
    a, b, nm, _ = nodes.closest([pair for pair in pairs if pair[3]])
    c, d, far, _ = nodes.farthest([pair for pair in pairs if not pair[3]])
    assert nm == 4100 and far == 2200
    assert (a, b) == (("N1", "N3") if same_13 < same_24 else ("N2", "N4"))
    assert (c, d) == (("N3", "N4") if other_34 > other_12 else ("N1", "N2"))

# ------------------------------------------------------------------------------
# Tracing
# ------------------------------------------------------------------------------

def test_diffusion_beyond_a_gate_is_not_joined(tmp_path):
    # N1's drain shares one Activ with a source 300 nm from N2; the gate between
    # them splits the Activ, so N1 is measured from its drain
    case = Case()
    case.node("N1", 0, 0)
    case.box("Activ", 500, 0, 3000, 500)
    case.box("GatPoly", 600, -200, 730, 700)
    case.node("N2", 3300, 0)
    assert measured(case.write(tmp_path / "gate.gds"), ["N1", "N2"]) == {("N1", "N2"): 2700}


@pytest.mark.parametrize("tap", ["ptap", "ntap"])
def test_ring_tap_is_left_out(tmp_path, tap):
    # a tap on N1's Metal1, 300 nm from N2, is no source or drain diffusion
    case = Case()
    case.node("N1", 0, 0)
    case.node("", 3000, 0)
    case.box("Metal1", 250, 120, 3250, 380)
    if tap == "ptap":
        case.box("pSD", 2900, -100, 3600, 600)
    else:
        case.box("NWell", 2700, -300, 3800, 800)
    case.node("N2", 3800, 0)
    assert measured(case.write(tmp_path / f"{tap}.gds"), ["N1", "N2"]) == {("N1", "N2"): 3300}


def test_pmos_diffusion_counts(tmp_path):
    # Activ in NWell under pSD is source or drain diffusion, not a tap
    case = Case()
    case.node("N1", 0, 0)
    case.node("", 3000, 0)
    case.box("Metal1", 250, 120, 3250, 380)
    case.box("NWell", 2700, -300, 3800, 800)
    case.box("pSD", 2900, -100, 3600, 600)
    case.node("N2", 3800, 0)
    assert measured(case.write(tmp_path / "pmos.gds"), ["N1", "N2"]) == {("N1", "N2"): 300}


def test_node_joined_through_metal2(tmp_path):
    # a second diffusion reaches N1's label through Via1 and Metal2 only
    case = Case()
    case.node("N1", 0, 0)
    case.node("", 0, PITCH)
    for y in (250, PITCH + 250):
        case.box("Via1", 155, y - 95, 345, y + 95)
    case.box("Metal2", 150, 150, 350, PITCH + 350)
    case.node("N2", 2500, PITCH)
    assert measured(case.write(tmp_path / "metal2.gds"), ["N1", "N2"]) == {("N1", "N2"): 2000}

# ------------------------------------------------------------------------------
# Inputs that leave the answer open
# ------------------------------------------------------------------------------

def labelled(tmp_path, labels):
    case = Case()
    case.node("", 0, 0)
    case.node("", 3000, 0)
    for name, x, y in labels:
        case.label(name, x, y)
    return case.write(tmp_path / "labels.gds")


# case: (labels as (name, x, y), message)
FAULTS = {
    "missing label":          ([("N1", 250, 250)],                     r"no Metal1 label N2"),
    "label on no Metal1":     ([("N1", 250, 250), ("N2", 1500, 250)],  r"label N2 at 1\.500, 0\.250 um lies on no Metal1"),
    "label on two nets":      ([("N1", 250, 250), ("N1", 3250, 250), ("N2", 3250, 300)], r"label N1 lies on 2 nets"),
    "two labels on one net":  ([("N1", 250, 250), ("N2", 260, 250)],   r"the net of N1 also carries the label N2"),
    "other label on a node":  ([("N1", 250, 250), ("Y", 240, 250), ("N2", 3250, 250)], r"the net of N1 also carries the label Y"),
}


@pytest.mark.parametrize("labels, message", FAULTS.values(), ids=FAULTS.keys())
def test_unclear_labels_fail(tmp_path, labels, message):
    path = labelled(tmp_path, labels)
    with pytest.raises(nodes.NodeError, match=message):
        nodes.spacings(path, ["N1", "N2"])
    done = run(path, "--nodes", "N1", "N2")
    assert done.returncode == 2 and done.stdout == "" and "nodes: " in done.stderr


def test_label_on_metal_without_diffusion_fails(tmp_path):
    case = Case()
    case.node("N1", 0, 0)
    case.box("Metal1", 3000, 0, 3300, 300)
    case.label("N2", 3150, 150)
    with pytest.raises(nodes.NodeError, match="label N2 lies on a net without source or drain diffusion"):
        nodes.spacings(case.write(tmp_path / "bare.gds"), ["N1", "N2"])


def test_missing_gds_fails(tmp_path):
    with pytest.raises(nodes.NodeError, match="no such file"):
        nodes.spacings(tmp_path / "none.gds", ["N1", "N2"])
    done = run(tmp_path / "none.gds", "--nodes", "N1", "N2")
    assert done.returncode == 2 and "no such file" in done.stderr


@pytest.mark.parametrize("content", ["random", "truncated"])
def test_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    if content == "random":
        path.write_bytes(random.Random(1).randbytes(4096))
    else:
        path.write_bytes(pair_case(tmp_path, 2000).read_bytes()[:300])
    with pytest.raises(nodes.NodeError, match="not readable as GDS"):
        nodes.spacings(path, ["N1", "N2"])
    assert run(path, "--nodes", "N1", "N2").returncode == 2


def test_two_top_cells_fail(tmp_path):
    case = Case()
    case.node("N1", 0, 0)
    case.node("N2", 3000, 0)
    case.layout.create_cell("other")
    with pytest.raises(nodes.NodeError, match="2 top cells"):
        nodes.spacings(case.write(tmp_path / "tops.gds"), ["N1", "N2"])


@pytest.mark.parametrize("names", [["N1"], ["N1", "N1"]])
def test_fewer_than_two_nodes_fail(tmp_path, names):
    with pytest.raises(nodes.NodeError, match="not two or more different names"):
        nodes.spacings(pair_case(tmp_path, 2000), names)

# ------------------------------------------------------------------------------
# avr_c2_x1 as built
# ------------------------------------------------------------------------------

RING = ["N1", "N2", "N3", "N4"]
HR1  = 2000


@pytest.fixture(scope="module")
def c2_pairs(tmp_path_factory):
    # imported here, because gdsfactory takes seconds to load and only these tests build a cell
    from avrel.build import generator
    from avrel.draw import write

    path = write(generator("avr_c2_x1")(), tmp_path_factory.mktemp("c2") / "avr_c2_x1.gds")
    return nodes.spacings(path, RING)


@pytest.mark.xdist_group("qa_nodes_c2_pairs")
def test_c2_nodes_keep_hr1(c2_pairs):
    assert [(a, b) for a, b, nm, _ in c2_pairs if nm < HR1] == []


@pytest.mark.xdist_group("qa_nodes_c2_pairs")
def test_c2_same_value_pairs_are_farthest(c2_pairs):
    same = [nm for _, _, nm, is_same in c2_pairs if is_same]
    other = [nm for _, _, nm, is_same in c2_pairs if not is_same]
    assert len(same) == 2 and len(other) == 4
    assert min(same) > max(other)
