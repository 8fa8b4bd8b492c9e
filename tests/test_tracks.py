# ==============================================================================
# test_tracks.py  Metal2 track router of the converter cells
# ==============================================================================

import klayout.db as db
import pytest

from avrel.draw import Canvas, tracks
from avrel.tech import RULES as R

CAP = tracks.VIA + R["M2.c1"]


def boxes(canvas, layer):
    return sorted((box.left, box.bottom, box.right, box.top) for box in (b.bbox() for b in canvas.shapes(layer).merged().each()))


def test_join_draws_stub_via_and_track():
    canvas = Canvas("router")
    router = tracks.Router(canvas, {"Q": 2000})
    router.join("Q", 1000, 0, (0, 1500))
    router.join("Q", 3000, 2600)
    router.finish()

    assert boxes(canvas, "Via1") == [(905, 1905, 1095, 2095), (2905, 1905, 3095, 2095)]
    assert boxes(canvas, "Metal2") == [(1000 - CAP, 1900, 3000 + CAP, 2100)]
    metal1 = canvas.shapes("Metal1").merged()
    assert metal1.count() == 2
    assert all(polygon.bbox().height() * tracks.HALF * 2 >= R["M1.d"] for polygon in metal1.each())


def test_short_terminal_runs_on_past_its_via():
    canvas = Canvas("router")
    router = tracks.Router(canvas, {"Q": 2000})
    router.join("Q", 1000, 2100)
    metal1 = canvas.shapes("Metal1").merged().bbox()
    assert metal1.bottom == 2100 - tracks.REACH and metal1.top == 2000 + tracks.VIA + R["V1.c1"]


def test_reach_extends_a_track_without_a_via():
    canvas = Canvas("router")
    router = tracks.Router(canvas, {"A": 2000})
    router.via("A", 1000)
    router.reach("A", 500)
    router.finish()
    assert boxes(canvas, "Via1") == [(905, 1905, 1095, 2095)]
    assert boxes(canvas, "Metal2") == [(500 - CAP, 1900, 1000 + CAP, 2100)]


def test_unknown_net_fails():
    router = tracks.Router(Canvas("router"), {"Q": 2000})
    with pytest.raises(ValueError, match="no track for net QB"):
        router.join("QB", 1000, 0)


# two nets on one y, the first ending at x = 1000: exactly M2.b apart, and 5 nm less
@pytest.mark.parametrize("gap, fails", [(R["M2.b"], False), (R["M2.b"] - 5, True)])
@pytest.mark.parametrize("order", [("Q", "X"), ("X", "Q")])
def test_nets_sharing_a_y_keep_m2b(gap, fails, order):
    canvas = Canvas("router")
    router = tracks.Router(canvas, {"Q": 2000, "X": 2000})
    places = {"Q": [0, 1000], "X": [1000 + 2 * CAP + gap, 4000]}
    for net in order:
        for x in places[net]:
            router.via(net, x)
    if fails:
        with pytest.raises(ValueError, match=f"{gap} nm apart, under M2.b"):
            router.finish()
    else:
        router.finish()
        assert canvas.shapes("Metal2").merged().count() == 2


def test_long_track_over_a_short_one_on_its_y_fails():
    router = tracks.Router(Canvas("router"), {"Q": 2000, "X": 2000, "VLIM": 2000})
    for net, xs in (("Q", [0, 9000]), ("X", [1000, 1500]), ("VLIM", [6000, 7000])):
        for x in xs:
            router.via(net, x)
    with pytest.raises(ValueError, match="under M2.b"):
        router.finish()


def test_table_steps_by_metal2_pitch():
    assert tracks.table(1000, ["Q", "QB", "CLR"]) == {"Q": 1000, "QB": 1410, "CLR": 1820}


def test_vddh_stack_reaches_the_metal3_track():
    canvas = Canvas("stack")
    tracks.vddh_stack(canvas, 1000, 2000)
    metal2 = canvas.shapes("Metal2").bbox()
    via2 = canvas.shapes("Via2").bbox()
    assert metal2.bottom < 2000 - tracks.VIA and metal2.top > via2.top
    assert db.Region(via2).inside(canvas.shapes("Metal2")).count() == 1
