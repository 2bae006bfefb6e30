# Channel track checks

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import channel  # noqa: E402


def ordered(pairs, order):
    return dict(pairs if order == "as written" else reversed(pairs))


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_overlapping_spans_on_one_track_are_refused(order):
    print(f"SA from 0 to 2 um and SB from 1.5 to 3 um on track 1, {order}")
    spans = ordered([("SA", (0.0, 2.0)), ("SB", (1.5, 3.0))], order)
    index = ordered([("SA", 1), ("SB", 1)], order)
    with pytest.raises(SystemExit) as refused:
        channel.separate(spans, index, "lower")
    message = str(refused.value)
    print(f"  {message}")
    assert "SA and SB" in message and "track 1 of the lower channel" in message


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_spans_that_meet_only_through_the_overhang_are_refused(order):
    print(f"A ends at 1 um and B starts at 1.3 um, so their Metal2 overlaps by 0.1 um, {order}")
    spans = ordered([("A", (0.0, 1.0)), ("B", (1.3, 2.0))], order)
    with pytest.raises(SystemExit) as refused:
        channel.separate(spans, {"A": 0, "B": 0}, "upper")
    print(f"  {refused.value}")
    assert "A and B overlap on track 0 of the upper channel" in str(refused.value)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_disjoint_spans_on_one_track_pass(order):
    print(f"SA from 0 to 2 um, TAIL from 3 to 5 um and SB from 6 to 8 um on track 0, {order}")
    spans = ordered([("SA", (0.0, 2.0)), ("TAIL", (3.0, 5.0)), ("SB", (6.0, 8.0))], order)
    channel.separate(spans, {"SA": 0, "TAIL": 0, "SB": 0}, "lower")


def test_overlapping_spans_on_two_tracks_pass():
    print("OP and ON over the same span on tracks 2 and 3")
    channel.separate({"OP": (0.0, 4.0), "ON": (0.0, 4.0)}, {"OP": 2, "ON": 3}, "lower")


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_route_refuses_a_shared_track_before_drawing(order):
    print(f"two NMOS rows whose drains X and Y interleave, both on the first lower track, {order}")
    rows = [channel.device("nmosHV", 1.0, 0.45, ["X", "VSS", "Y"], ["VSS", "VSS"]),
            channel.device("nmosHV", 1.0, 0.45, ["Y", "VSS", "X"], ["VSS", "VSS"])]
    if order == "reversed":
        rows.reverse()
    channel.place(rows, 0.0)
    layout = db.Layout()
    top = layout.create_cell("case")
    with pytest.raises(SystemExit) as refused:
        channel.route(top, [(rows, "VSS", "ptap1", True)], [], ([["X", "Y"]], []), {}, [], 0.0, [])
    print(f"  {refused.value}")
    assert "X and Y overlap on track 0 of the lower channel" in str(refused.value)
    assert not any(True for _ in top.each_inst()), "something was drawn before the refusal"


def test_net_without_a_track_is_refused():
    print("X has pins but no track in the order")
    found = [(0.15, "X", "strip", None, 0), (2.0, "Y", "strip", None, 1)]
    with pytest.raises(SystemExit) as refused:
        channel.tracks(found, {}, [["Y"]])
    print(f"  {refused.value}")
    assert "no track for ['X']" in str(refused.value)
