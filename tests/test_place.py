import math

import klayout.db as db
import pytest

from dhora import kit
from dhora.layout import rules
from dhora.layout.checks import check_centroids
from dhora.layout.device import GRID, Device
from dhora.layout.place import (UNIT_PROPERTY, Placement, PlacementError, insert, place_common_centroid, place_rows,
                                tracks_for)

TRACK_PITCH = rules.TRACK_PITCH / 1000
TRACK_CLEARANCE = rules.TRACK_CLEARANCE / 1000


def device(layout, name, width=1.8, height=1.4):
    cell = layout.create_cell(name)
    met1 = layout.layer(*kit.layer("met1"))
    gate = db.DBox(0.2, 0.2, width - 0.2, 0.49)
    drain = db.DBox(0.2, height - 0.49, width - 0.2, height - 0.2)
    cell.shapes(met1).insert(gate)
    cell.shapes(met1).insert(drain)
    cell.shapes(layout.layer(*kit.layer("diff"))).insert(db.DBox(0.2, 0.6, width - 0.2, height - 0.6))
    cell.shapes(layout.layer(*kit.layer("poly"))).insert(db.DBox(width / 2 - 0.1, 0.5, width / 2 + 0.1, height - 0.5))
    return Device(cell, "stub", {"g": [gate], "d": [drain]}, db.DBox(0, 0, width, height))


def on_grid(value):
    return abs(round(value / GRID) * GRID - value) < 1e-9


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def test_abba_row(layout):
    unit = device(layout, "u")
    placements = place_common_centroid({"A": unit, "B": unit}, "ABBA", 2.0, origin=(1.0, 0.5), group="ota")
    assert [p.name for p in placements] == ["ota_A0", "ota_B0", "ota_B1", "ota_A1"]
    assert [p.x for p in placements] == [1.0, 3.0, 5.0, 7.0]
    assert {p.y for p in placements} == {0.5}
    assert [p.tag for p in placements] == ["ota/A", "ota/B", "ota/B", "ota/A"]


@pytest.mark.parametrize("pattern", ["ABBA/BAAB", "DABBAD/DBAABD", "BAAB/ABBA"])
def test_two_row_patterns_share_centroid(layout, pattern):
    unit = device(layout, "u")
    dummy = device(layout, "dummy")
    placements = place_common_centroid({"A": unit, "B": unit, "D": dummy}, pattern, (2.0, 1.6))
    centres = {m: (mean(p.keepout.center().x for p in placements if p.member == m),
                   mean(p.keepout.center().y for p in placements if p.member == m)) for m in "AB"}
    assert centres["A"] == pytest.approx(centres["B"])
    assert all(on_grid(p.x) and on_grid(p.y) for p in placements)
    assert {p.y for p in placements} == {0.0, 1.6}


def test_dummies_at_both_ends(layout):
    unit = device(layout, "u")
    placements = place_common_centroid({"A": unit, "B": unit, "D": unit}, "DABBAD", 2.0)
    assert [p.member for p in placements] == list("DABBAD")
    assert [p.name for p in placements if p.member == "D"] == ["cc_D0", "cc_D1"]


def test_flipped_rows_keep_their_boxes(layout):
    unit = device(layout, "u")
    placements = place_common_centroid({"A": unit, "B": unit}, "ABBA/BAAB", (2.0, 1.6), flip_rows=True)
    assert [p.orientation for p in placements] == ["R0"] * 4 + ["MX"] * 4
    for p in placements:
        assert (p.keepout.left, p.keepout.bottom) == pytest.approx((p.x, p.y))
    flipped = placements[4]
    assert flipped.pins("g")[0].bottom > flipped.pins("d")[0].bottom


@pytest.mark.parametrize("orientation", ["R0", "R180", "MX", "MY"])
def test_keepout_lands_on_position(layout, orientation):
    unit = device(layout, "u")
    placed = Placement("x", unit, 3.0, 4.5, orientation)
    assert (placed.keepout.left, placed.keepout.bottom) == pytest.approx((3.0, 4.5))
    assert placed.keepout.width() == pytest.approx(1.8)
    for box in placed.pins("g") + placed.pins("d"):
        assert placed.keepout.contains(box.p1) and placed.keepout.contains(box.p2)


@pytest.mark.parametrize("pattern, pitch, message", [
    ("ABCA", 2.0, "no unit"),
    ("ABBA/BAA", (2.0, 1.6), "different lengths"),
    ("AB BA", 2.0, "not unit letters"),
    ("ABBA//BAAB", (2.0, 1.6), "empty row"),
    ("ABBA", 1.5, "smaller than"),
    ("ABBA/BAAB", (2.0, 1.2), "smaller than"),
    ("ABBA/BAAB", 2.0, "needs pitch"),
    ("ABBA", 2.001, "grid"),
])
def test_bad_patterns_raise(layout, pattern, pitch, message):
    unit = device(layout, "u")
    with pytest.raises(PlacementError, match=message):
        place_common_centroid({"A": unit, "B": unit}, pattern, pitch)


def test_units_of_different_size_raise(layout):
    with pytest.raises(PlacementError, match="differ"):
        place_common_centroid({"A": device(layout, "a"), "B": device(layout, "b", width=2.0)}, "ABBA", 2.5)


def test_off_grid_placement_raises(layout):
    with pytest.raises(PlacementError, match="grid"):
        Placement("x", device(layout, "u"), 0.0025, 0.0)
    with pytest.raises(PlacementError, match="orientation"):
        Placement("x", device(layout, "u"), 0.0, 0.0, "R90")


def test_inserted_units_carry_their_tag(layout, tmp_path):
    unit = device(layout, "u")
    top = layout.create_cell("top")
    instances = insert(top, place_common_centroid({"A": unit, "B": unit}, "ABBA", 2.0, group="ota"))
    assert instances["ota_B1"].property(UNIT_PROPERTY) == "ota/B"
    path = tmp_path / "ota.gds"
    layout.write(str(path))
    assert [f.passed for f in check_centroids(path, {"ota": {"members": ["A", "B"]}})] == [True]


def test_repeated_names_raise(layout):
    unit = device(layout, "u")
    top = layout.create_cell("top")
    with pytest.raises(PlacementError, match="repeat"):
        insert(top, [Placement("x", unit, 0, 0), Placement("x", unit, 4, 0)])


def test_tracks_for_width():
    assert tracks_for(0.14) == 1
    assert tracks_for(0.32) == 1
    assert tracks_for(0.5) == 3
    assert tracks_for(1.0) == 4


def plan_two_rows(layout, nets, widths=None, spare=1):
    unit = device(layout, "u")
    rows = [[("m1", unit), ("m2", unit)], [("m3", unit), ("m4", unit), ("m5", unit)]]
    return place_rows(rows, nets, widths=widths, spare=spare, gap=0.5)


def test_gap_holds_the_crossing_nets(layout):
    nets = {"a": [("m1", "d"), ("m3", "g")], "b": [("m2", "d"), ("m4", "g")], "c": [("m1", "g"), ("m5", "g")]}
    plan = plan_two_rows(layout, nets)
    middle = plan.gaps[1]
    assert middle.tracks == 4
    assert plan.gaps[0].tracks == 0 and plan.gaps[2].tracks == 0

    # clearance, three pitches and clearance, the first track on the pitch grid
    lower_top = plan.rows[0][1]
    upper_bottom = plan.rows[1][0]
    first = math.ceil(round((lower_top + TRACK_CLEARANCE) / TRACK_PITCH, 6)) * TRACK_PITCH
    assert upper_bottom == pytest.approx(first + 3 * TRACK_PITCH + TRACK_CLEARANCE)
    assert middle.bottom == pytest.approx(lower_top) and middle.top == pytest.approx(upper_bottom)
    assert all(on_grid(p.x) and on_grid(p.y) for p in plan.placements)


def test_gap_grows_with_nets(layout):
    one = plan_two_rows(layout, {"a": [("m1", "d"), ("m3", "g")]})
    three = plan_two_rows(db.Layout(), {n: [("m1", "d"), ("m3", "g")] for n in "abc"})
    assert three.gaps[1].tracks - one.gaps[1].tracks == 2
    assert three.rows[1][0] - one.rows[1][0] == pytest.approx(2 * TRACK_PITCH)


def test_wide_net_takes_more_tracks(layout):
    plan = plan_two_rows(layout, {"vdd": [("m1", "d"), ("m3", "d")]}, widths={"vdd": 1.0}, spare=0)
    assert plan.gaps[1].tracks == tracks_for(1.0)


def test_net_within_the_top_row_counts_in_the_gap_below(layout):
    plan = plan_two_rows(layout, {"a": [("m1", "g"), ("m2", "g")], "t": [("m4", "d"), ("m5", "d")]}, spare=0)
    assert [gap.tracks for gap in plan.gaps] == [0, 2, 0]


def test_single_row_gets_a_gap_above(layout):
    unit = device(layout, "u")
    plan = place_rows([[("a", unit), ("b", unit)]], {"n": [("a", "d"), ("b", "d")]}, spare=0)
    assert [gap.tracks for gap in plan.gaps] == [0, 1]
    assert plan.gaps[1].top >= plan.rows[0][1] + 2 * TRACK_CLEARANCE - 1e-9


def test_rows_do_not_overlap(layout):
    plan = plan_two_rows(layout, {})
    boxes = [p.keepout for p in plan.placements]
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            assert not a.overlaps(b)
    row = sorted(p.keepout.left for p in plan.placements if p.name in ("m3", "m4", "m5"))
    assert row == pytest.approx([0.0, 2.3, 4.6])


def test_matched_group_moves_as_one(layout):
    unit = device(layout, "u")
    group = place_common_centroid({"A": unit, "B": unit}, "ABBA", 2.0, group="ota")
    plan = place_rows([[("tail", unit)], [group, ("load", unit)]], {"x": [("tail", "d"), ("ota_A0", "g")]})
    moved = [p for p in plan.placements if p.group == "ota"]
    assert [round(p.x - moved[0].x, 6) for p in moved] == [0.0, 2.0, 4.0, 6.0]
    assert len({p.y for p in moved}) == 1


def test_centered_rows(layout):
    unit = device(layout, "u")
    plan = place_rows([[("a", unit)], [("b", unit), ("c", unit), ("d", unit)]], align="center", gap=0.5)
    lone = next(p for p in plan.placements if p.name == "a")
    assert lone.x == pytest.approx(2.3)


@pytest.mark.parametrize("rows, nets, message", [
    ([], {}, "at least one"),
    ([[]], {}, "at least one"),
    ("dup", {}, "twice"),
    ("ok", {"n": [("m1", "d"), ("zz", "g")]}, "not in any row"),
])
def test_bad_rows_raise(layout, rows, nets, message):
    unit = device(layout, "u")
    if rows == "dup":
        rows = [[("m1", unit)], [("m1", unit)]]
    elif rows == "ok":
        rows = [[("m1", unit)]]
    with pytest.raises(PlacementError, match=message):
        place_rows(rows, nets)
