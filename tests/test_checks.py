import json
import subprocess
import sys

import klayout.db as db
import pytest

from dhora import kit
from dhora.layout.checks import LayoutCheckError, centroid, check_centroids, check_guard_rings, main, read_groups
from dhora.layout.device import GRID, Device
from dhora.layout.place import Placement, insert, place_common_centroid

PITCH = (2.0, 1.6)


def unit(layout, name="unit"):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*kit.layer("diff"))).insert(db.DBox(0.2, 0.3, 1.6, 0.9))
    cell.shapes(layout.layer(*kit.layer("poly"))).insert(db.DBox(0.6, 0.15, 0.8, 1.05))
    bar = db.DBox(0.2, 0.95, 1.6, 1.24)
    cell.shapes(layout.layer(*kit.layer("met1"))).insert(bar)
    return Device(cell, "unit", {"d": [bar]}, db.DBox(0, 0, 1.8, 1.4))


def ring(top, box, width=0.3, skip=None):
    tap = top.layout().layer(*kit.layer("tap"))
    outer = box.enlarged(0.5 + width, 0.5 + width)
    inner = box.enlarged(0.5, 0.5)
    sides = {
        "bottom": db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.DBox(outer.left, inner.top, outer.right, outer.top),
        "left": db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    }
    for side, shape in sides.items():
        if side == skip:
            cut = db.DBox(shape.center().x - 0.2, shape.bottom, shape.center().x + 0.2, shape.top)
            if side in ("left", "right"):
                cut = db.DBox(shape.left, shape.center().y - 0.2, shape.right, shape.center().y + 0.2)
            for piece in (db.Region(shape.to_itype(0.001)) - db.Region(cut.to_itype(0.001))).each():
                top.shapes(tap).insert(piece)
        else:
            top.shapes(tap).insert(shape)


def write(tmp_path, pattern="ABBA/BAAB", move=None, by=(0.0, 0.0), with_ring=True, skip=None, group="pair"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    device = unit(layout)
    placements = place_common_centroid({c: device for c in "ABCD"}, pattern, PITCH, group=group)
    if move is not None:
        placements = [Placement(p.name, p.device, round(p.x + by[0], 3), round(p.y + by[1], 3), p.orientation,
                                p.group, p.member) if p.name == move else p for p in placements]
    insert(top, placements)
    if with_ring:
        box = db.DBox()
        for p in placements:
            box += p.keepout
        ring(top, box, skip=skip)
    path = tmp_path / "block.gds"
    layout.write(str(path))
    return path


PAIR = {"pair": {"members": ["A", "B"], "guard_ring": True}}


def verdicts(findings):
    return [(f.group, f.passed) for f in findings]


def test_centroid_weights_by_area():
    assert centroid([db.DBox(0, 0, 2, 2), db.DBox(4, 0, 6, 2)]) == pytest.approx((3.0, 1.0))
    assert centroid([db.DBox(0, 0, 2, 2), db.DBox(4, 0, 8, 2)]) == pytest.approx((13 / 3, 1.0))
    with pytest.raises(ValueError):
        centroid([])


@pytest.mark.parametrize("pattern", ["ABBA", "ABBA/BAAB", "DABBAD", "DABBAD/DBAABD", "BABBAB"])
def test_exact_common_centroid_passes(tmp_path, pattern):
    findings = check_centroids(write(tmp_path, pattern), PAIR)
    assert verdicts(findings) == [("pair", True)]


def test_interdigitated_row_fails(tmp_path):
    findings = check_centroids(write(tmp_path, "ABAB"), PAIR)
    assert verdicts(findings) == [("pair", False)]


@pytest.mark.parametrize("by", [(PITCH[0], 0), (-PITCH[0], 0), (0, PITCH[1]), (0, -PITCH[1])])
def test_one_pitch_move_fails(tmp_path, by):
    findings = check_centroids(write(tmp_path, "ABBA/BAAB", move="pair_A1", by=by), PAIR)
    assert verdicts(findings) == [("pair", False)]


@pytest.mark.parametrize("steps, passed", [(1, True), (1.5, False), (2, False)])
def test_offset_limit_is_one_grid_step(tmp_path, steps, passed):
    # two A units in ABBA, so a move of 2n grid steps shifts A's centroid by n
    move = round(2 * steps * GRID, 3)
    for by in ((move, 0), (0, -move)):
        findings = check_centroids(write(tmp_path, "ABBA", move="pair_A0", by=by), PAIR)
        assert verdicts(findings) == [("pair", passed)]


def test_member_order_does_not_hide_offset(tmp_path):
    path = write(tmp_path, "ABBA", move="pair_A0", by=(0.02, 0))
    for members in (["A", "B"], ["B", "A"]):
        findings = check_centroids(path, {"pair": {"members": members}})
        assert verdicts(findings) == [("pair", False)]
        assert "10.0" in findings[0].message


def test_worst_pair_is_reported_in_both_orders(tmp_path):
    path = write(tmp_path, "ACBBCA", move="pair_C0", by=(0.04, 0))
    for members in (["A", "B", "C"], ["C", "B", "A"]):
        findings = check_centroids(path, {"pair": {"members": members}})
        assert not findings[0].passed
        assert "C" in findings[0].message.split(" offset")[0]


def test_two_groups_in_both_orders(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    device = unit(layout)
    good = place_common_centroid({"A": device, "B": device}, "ABBA", PITCH, group="good")
    bad = place_common_centroid({"A": device, "B": device}, "ABAB", PITCH, origin=(0, 10), group="bad")
    insert(top, good + bad)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    forward = {"good": {"members": ["A", "B"]}, "bad": {"members": ["A", "B"]}}
    backward = {"bad": {"members": ["A", "B"]}, "good": {"members": ["A", "B"]}}
    assert sorted(verdicts(check_centroids(path, forward))) == [("bad", False), ("good", True)]
    assert sorted(verdicts(check_centroids(path, backward))) == [("bad", False), ("good", True)]


def test_missing_group_fails(tmp_path):
    path = write(tmp_path)
    groups = {"pair": {"members": ["A", "B"]}, "mirror": {"members": ["A", "B"]}}
    findings = check_centroids(path, groups)
    assert sorted(verdicts(findings)) == [("mirror", False), ("pair", True)]
    assert sorted(verdicts(check_guard_rings(path, groups))) == [("mirror", False), ("pair", True)]


def test_member_without_units_fails(tmp_path):
    findings = check_centroids(write(tmp_path, "ABBA"), {"pair": {"members": ["A", "B", "C"]}})
    assert verdicts(findings) == [("pair", False)] and "C has no unit" in findings[0].message


def test_unlisted_member_fails(tmp_path):
    findings = check_centroids(write(tmp_path, "ACCA"), {"pair": {"members": ["A", "B"]}})
    assert verdicts(findings) == [("pair", False)]


def test_missing_file_raises(tmp_path):
    with pytest.raises(LayoutCheckError, match="does not exist"):
        check_centroids(tmp_path / "none.gds", PAIR)
    with pytest.raises(LayoutCheckError, match="does not exist"):
        check_guard_rings(tmp_path / "none.gds", PAIR)


def test_empty_layout_raises(tmp_path):
    layout = db.Layout()
    layout.create_cell("top")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(LayoutCheckError, match="empty"):
        check_centroids(path, PAIR)
    with pytest.raises(LayoutCheckError, match="empty"):
        check_guard_rings(path, PAIR)


def test_several_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    device = unit(layout)
    insert(top, place_common_centroid({"A": device, "B": device}, "ABBA", PITCH, group="pair"))
    layout.create_cell("orphan").shapes(layout.layer(*kit.layer("met1"))).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    groups = tmp_path / "groups.json"
    groups.write_text(json.dumps(PAIR))
    with pytest.raises(LayoutCheckError, match="name the one"):
        check_centroids(path, PAIR)
    assert verdicts(check_centroids(path, PAIR, top="top")) == [("pair", True)]
    with pytest.raises(LayoutCheckError, match="no cell"):
        check_centroids(path, PAIR, top="nothing")
    assert main([str(path), str(groups), "--top", "top"]) == 1


def test_garbled_layout_raises(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(LayoutCheckError):
        check_centroids(path, PAIR)


@pytest.mark.parametrize("groups", [
    {},
    {"pair": ["A", "B"]},
    {"pair": {"members": ["A"]}},
    {"pair": {"members": ["A", "A"]}},
    {"pair": {"members": ["A", "D"]}},
    {"pair": {"members": ["A", "B"], "ring": True}},
    {"pair": {"members": ["A", "B"], "guard_ring": "yes"}},
])
def test_bad_groups_raise(tmp_path, groups):
    with pytest.raises(LayoutCheckError):
        read_groups(groups)


def test_groups_file(tmp_path):
    path = tmp_path / "groups.json"
    path.write_text(json.dumps(PAIR))
    assert read_groups(path) == PAIR
    path.write_text("{pair: ")
    with pytest.raises(LayoutCheckError, match="not valid JSON"):
        read_groups(path)
    with pytest.raises(LayoutCheckError, match="does not exist"):
        read_groups(tmp_path / "none.json")


def test_closed_ring_passes(tmp_path):
    assert verdicts(check_guard_rings(write(tmp_path), PAIR)) == [("pair", True)]


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_with_one_side_cut_fails(tmp_path, side):
    findings = check_guard_rings(write(tmp_path, skip=side), PAIR)
    assert verdicts(findings) == [("pair", False)]


def test_removed_ring_fails(tmp_path):
    findings = check_guard_rings(write(tmp_path, with_ring=False), PAIR)
    assert verdicts(findings) == [("pair", False)]


def test_unit_outside_ring_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    device = unit(layout)
    placements = place_common_centroid({"A": device, "B": device}, "ABBA", PITCH, group="pair")
    insert(top, placements)
    ring(top, placements[0].keepout + placements[1].keepout)
    path = tmp_path / "outside.gds"
    layout.write(str(path))
    assert verdicts(check_guard_rings(path, PAIR)) == [("pair", False)]


def test_ring_not_asked_for_is_skipped(tmp_path):
    path = write(tmp_path, with_ring=False)
    assert check_guard_rings(path, {"pair": {"members": ["A", "B"], "guard_ring": False}}) == []


def test_command_line_exit_codes(tmp_path, capsys):
    (tmp_path / "good").mkdir()
    (tmp_path / "bad").mkdir()
    good = write(tmp_path / "good")
    groups = tmp_path / "groups.json"
    groups.write_text(json.dumps(PAIR))
    assert main([str(good), str(groups)]) == 0
    bad = write(tmp_path / "bad", move="pair_A1", by=(PITCH[0], 0))
    assert main([str(bad), str(groups)]) == 1
    assert main([str(tmp_path / "none.gds"), str(groups)]) == 2
    assert "FAIL" in capsys.readouterr().out


def test_module_runs_as_command(tmp_path):
    path = write(tmp_path, with_ring=False)
    groups = tmp_path / "groups.json"
    groups.write_text(json.dumps(PAIR))
    run = subprocess.run([sys.executable, "-m", "dhora.layout.checks", str(path), str(groups)],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "FAIL  guard_ring" in run.stdout
