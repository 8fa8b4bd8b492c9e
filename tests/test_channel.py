# ==============================================================================
# test_channel.py  Metal1 lanes across the rings to a Metal2 channel
# ==============================================================================

import pytest

from avrel import template as T
from avrel.draw import Canvas, channel, tracks
from avrel.tech import RULES as R


def channel_on(canvas, tracks_by_net):
    return channel.Channel(canvas, tracks.Router(canvas, tracks_by_net))


def test_lane_reaches_its_track_with_a_via():
    canvas = Canvas("lanes")
    lanes = channel_on(canvas, {"Q": 3000})
    lanes.lane("Q", 1000, 1500, 2000)
    metal1 = canvas.shapes("Metal1").merged().bbox()
    via = canvas.shapes("Via1").bbox()
    assert metal1.bottom == 1500 and metal1.top >= 3000 and via.center().y == 3000
    assert lanes.crossings == []


def test_lane_across_both_inner_runs_is_a_crossing():
    canvas = Canvas("lanes")
    lanes = channel_on(canvas, {"Q": channel.TRACK_TOP})
    lanes.lane("Q", 1000, 2000, channel.P_GATE_TOP)
    assert lanes.crossings == [(1000 - R["Cnt.a"] // 2, 1000 + R["Cnt.a"] // 2)]


def test_pin_strip_is_a_crossing_with_its_pin():
    canvas = Canvas("lanes")
    lanes = channel_on(canvas, {"A": channel.TRACK_TOP})
    lanes.pin("A", 720, channel.P_GATE_TOP, channel.P_GATE_TOP)
    assert lanes.crossings == [(570, 870)]
    assert canvas.shapes("Metal1.pin").bbox().width() == 300


# a lane that stops at the VDD run's lower edge crosses the VSS run alone; 5 nm
# further it crosses both
@pytest.mark.parametrize("high, fails", [(T.VDD_RING_BOTTOM, True), (T.VDD_RING_BOTTOM + 5, False)])
def test_lane_across_one_inner_run_fails(high, fails):
    lanes = channel_on(Canvas("lanes"), {"Q": 3000})
    if fails:
        with pytest.raises(ValueError, match="crosses one inner ring run"):
            lanes.lane("Q", 1000, 2000, high)
    else:
        lanes.lane("Q", 1000, 2000, high)
        assert len(lanes.crossings) == 1


def test_track_heights_end_at_the_top_track():
    assert channel.heights(3) == [channel.TRACK_TOP - 2 * tracks.PITCH, channel.TRACK_TOP - tracks.PITCH,
                                  channel.TRACK_TOP]
    assert channel.TRACK_TOP + tracks.VIA + R["V1.c1"] + R["M1.b"] == T.VSS_RING_TOP - T.RING


def test_levels_keep_m1b_and_a_pad_apart():
    first, second = channel.levels(1480, 2)
    assert first - R["Cnt.a"] // 2 - R["M1.c1"] - 1480 == R["M1.b"]
    assert second - first == 2 * channel.GATE_PAD + R["Gat.b"]
