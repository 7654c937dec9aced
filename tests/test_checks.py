import json
import subprocess
import sys

import klayout.db as db
import pytest

from dhora import kit
from dhora.layout import devices, passives
from dhora.layout.checks import (RING_REACH, LayoutCheckError, check_centroids, check_guard_rings, main,
                                  read_groups, region_centroid)
from dhora.layout.device import GRID, Device
from dhora.layout.place import UNIT_PROPERTY, Placement, insert, place_common_centroid

PITCH = (2.0, 1.6)


def unit(layout, name="unit"):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*kit.layer("diff"))).insert(db.DBox(0.2, 0.3, 1.6, 0.9))
    cell.shapes(layout.layer(*kit.layer("poly"))).insert(db.DBox(0.6, 0.15, 0.8, 1.05))
    bar = db.DBox(0.2, 0.95, 1.6, 1.24)
    cell.shapes(layout.layer(*kit.layer("met1"))).insert(bar)
    return Device(cell, "unit", {"d": [bar]}, db.DBox(0, 0, 1.8, 1.4))


def ring(top, box, width=0.3, skip=None, kind="p", margin=0.5):
    layout = top.layout()
    tap = layout.layer(*kit.layer("tap"))
    outer = box.enlarged(margin + width, margin + width)
    inner = box.enlarged(margin, margin)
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

    # implant over the band, and for an n ring a well round the band only
    implant = layout.layer(*kit.layer("psdm" if kind == "p" else "nsdm"))
    band = db.Region(outer.enlarged(0.125, 0.125).to_itype(0.001)) - db.Region(inner.enlarged(-0.125, -0.125).to_itype(0.001))
    for piece in band.each():
        top.shapes(implant).insert(piece)
    if kind == "n":
        well = db.Region(outer.enlarged(0.2, 0.2).to_itype(0.001)) - db.Region(inner.enlarged(-0.2, -0.2).to_itype(0.001))
        for piece in well.each():
            top.shapes(layout.layer(*kit.layer("nwell"))).insert(piece)


def write(tmp_path, pattern="ABBA/BAAB", move=None, by=(0.0, 0.0), with_ring=True, skip=None, group="pair",
          moves=None, kind="p", margin=0.5):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    device = unit(layout)
    placements = place_common_centroid({c: device for c in "ABCD"}, pattern, PITCH, group=group)
    moves = dict(moves or {})
    if move is not None:
        moves[move] = by
    placements = [Placement(p.name, p.device, round(p.x + moves[p.name][0], 3), round(p.y + moves[p.name][1], 3),
                            p.orientation, p.group, p.member) if p.name in moves else p for p in placements]
    insert(top, placements)
    if with_ring:
        box = db.DBox()
        for p in placements:
            box += p.keepout
        ring(top, box, skip=skip, kind=kind, margin=margin)
    path = tmp_path / "block.gds"
    layout.write(str(path))
    return path


PAIR = {"pair": {"members": ["A", "B"], "guard_ring": True}}


def verdicts(findings):
    return [(f.group, f.passed) for f in findings]


def test_centroid_weights_by_area():
    def boxes(*items):
        return db.Region([db.Box(*(round(v * 1000) for v in item)) for item in items])

    assert region_centroid(boxes((0, 0, 2, 2), (4, 0, 6, 2)), 0.001) == pytest.approx((3.0, 1.0))
    assert region_centroid(boxes((0, 0, 2, 2), (4, 0, 8, 2)), 0.001) == pytest.approx((13 / 3, 1.0))
    with pytest.raises(ValueError):
        region_centroid(db.Region(), 0.001)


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


@pytest.mark.parametrize("moves, worst, apart", [
    # A +10 nm, C -20 nm: A-B 10, B-C 20, A-C 30
    ({"pair_A0": (0.02, 0), "pair_C0": (-0.04, 0)}, ("A", "C"), "30.0"),
    # A -10 nm, B +20 nm: A-B 30, A-C 10, B-C 20
    ({"pair_A0": (-0.02, 0), "pair_B0": (0.04, 0)}, ("A", "B"), "30.0"),
])
def test_worst_pair_is_reported_in_both_orders(tmp_path, moves, worst, apart):
    path = write(tmp_path, "ABCCBA", moves=moves)
    for members in (["A", "B", "C"], ["C", "B", "A"]):
        findings = check_centroids(path, {"pair": {"members": members}})
        assert not findings[0].passed
        named = findings[0].message.split(" offset")[0]
        assert set(named.split(" to ")) == set(worst)
        assert f"{apart} nm apart" in findings[0].message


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


# centroids from the devices

def block(units, pattern="ABBA", pitch=None, group="pair", flip_rows=False):
    """A fresh layout with units(layout) placed in pattern; returns layout, top, placements and their box."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    cells = units(layout)
    first = next(iter(cells.values())).keepout
    pitch = pitch or (first.width(), first.height())
    placements = place_common_centroid(cells, pattern, pitch if "/" in pattern else pitch[0], group=group,
                                       flip_rows=flip_rows)
    instances = insert(top, placements)
    box = db.DBox()
    for p in placements:
        box += p.keepout
    return layout, top, instances, box


def save(layout, tmp_path, name="block.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def nfets(layout):
    nfet = devices.mos(layout, devices.NFET, 1.0, 1.0)
    return {c: nfet for c in "ABD"}


def stubs(layout):
    device = unit(layout)
    return {"A": device, "B": device}


def test_flipped_rows_are_judged_by_their_gates(tmp_path):
    # cell boxes of A and B share a centre here, while their gates do not
    layout, *_ = block(nfets, "DAD/BDB/DAD", flip_rows=True)
    assert verdicts(check_centroids(save(layout, tmp_path), PAIR)) == [("pair", False)]


def test_flipped_common_centroid_of_two_rows_passes(tmp_path):
    layout, *_ = block(nfets, "ABBA/BAAB", flip_rows=True)
    assert verdicts(check_centroids(save(layout, tmp_path), PAIR)) == [("pair", True)]


def test_region_centroid_of_an_l_shape():
    region = db.Region(db.Box(0, 0, 3000, 1000)) + db.Region(db.Box(0, 1000, 1000, 3000))
    assert region_centroid(region, 0.001) == pytest.approx((1.1, 1.1))
    holed = db.Region(db.Box(0, 0, 4000, 4000)) - db.Region(db.Box(2000, 2000, 3000, 3000))
    # 16 um2 at (2, 2) less 1 um2 at (2.5, 2.5)
    assert region_centroid(holed, 0.001) == pytest.approx((29.5 / 15, 29.5 / 15))
    with pytest.raises(ValueError):
        region_centroid(db.Region(), 0.001)


@pytest.mark.parametrize("by, passed", [((0.01, 0), True), ((0, 0.01), True), ((0.01, 0.01), False),
                                        ((-0.01, 0.01), False)])
def test_limit_applies_to_the_distance(tmp_path, by, passed):
    # one grid step in one axis passes; one step in both axes is 7.1 nm apart
    findings = check_centroids(write(tmp_path, "ABBA", move="pair_A0", by=by), PAIR)
    assert verdicts(findings) == [("pair", passed)]


# groups that are tagged but not checked

def test_tagged_group_not_asked_for_fails(tmp_path):
    layout, top, _, _ = block(stubs, "ABBA", PITCH)
    device = unit(layout, "other")
    insert(top, place_common_centroid({"A": device, "B": device}, "AABB", PITCH, origin=(10, 0), group="ota"))
    path = save(layout, tmp_path)
    assert sorted(verdicts(check_centroids(path, PAIR))) == [("ota", False), ("pair", True)]
    groups = tmp_path / "groups.json"
    groups.write_text(json.dumps(PAIR))
    assert main([str(path), str(groups)]) == 1


@pytest.mark.parametrize("tag", ["pair", "pair/A/B", "/A", "pair/", " pair/A"])
def test_malformed_unit_tag_fails(tmp_path, tag):
    layout, _, instances, _ = block(stubs, "ABBA", PITCH)
    instances["pair_A0"].set_property(UNIT_PROPERTY, tag)
    path = save(layout, tmp_path)
    with pytest.raises(LayoutCheckError, match="GROUP/MEMBER"):
        check_centroids(path, PAIR)
    groups = tmp_path / "groups.json"
    groups.write_text(json.dumps(PAIR))
    assert main([str(path), str(groups)]) == 2


def test_unit_without_device_layers_fails(tmp_path):
    def units(layout):
        metal = layout.create_cell("metal")
        metal.shapes(layout.layer(*kit.layer("met1"))).insert(db.DBox(0.2, 0.2, 1.6, 1.2))
        return {"A": unit(layout), "B": Device(metal, "metal", {}, db.DBox(0, 0, 1.8, 1.4))}

    layout, top, _, box = block(units, "ABBA", PITCH)
    ring(top, box)
    path = save(layout, tmp_path)
    for check in (check_centroids, check_guard_rings):
        findings = check(path, PAIR)
        assert verdicts(findings) == [("pair", False)] and "B" in findings[0].message


# ring type and distance

def test_n_ring_round_nfets_fails(tmp_path):
    findings = check_guard_rings(write(tmp_path, kind="n"), PAIR)
    assert verdicts(findings) == [("pair", False)] and "n+ ring in n-well is there" in findings[0].message


@pytest.mark.parametrize("kind, passed", [("n", True), ("p", False)])
def test_pfets_need_an_n_ring(tmp_path, kind, passed):
    def pfets(layout):
        pfet = devices.mos(layout, devices.PFET, 1.0, 1.0)
        return {"A": pfet, "B": pfet}

    layout, top, _, box = block(pfets)
    ring(top, box, kind=kind)
    top.shapes(layout.layer(*kit.layer("nwell"))).insert(box.enlarged(1.0, 1.0))
    assert verdicts(check_guard_rings(save(layout, tmp_path), PAIR)) == [("pair", passed)]


def test_group_of_nfets_and_pfets_fails(tmp_path):
    def mixed(layout):
        return {"A": devices.mos(layout, devices.NFET, 1.0, 1.0), "B": devices.mos(layout, devices.PFET, 1.0, 1.0)}

    layout, top, _, box = block(mixed)
    ring(top, box)
    findings = check_guard_rings(save(layout, tmp_path), PAIR)
    assert verdicts(findings) == [("pair", False)] and "two types" in findings[0].message


@pytest.mark.parametrize("margin, passed", [(0.5, True), (1.65, True), (1.655, False), (20.0, False)])
def test_ring_must_be_near_the_group(tmp_path, margin, passed):
    # the unit's poly ends 0.35 um below its keep-out's top, so the top gap is margin + 0.35 um
    findings = check_guard_rings(write(tmp_path, margin=margin), PAIR)
    assert verdicts(findings) == [("pair", passed)]
    assert f"limit {RING_REACH:g} um" in findings[0].message


@pytest.mark.parametrize("margins", [(0.5, 20.0), (20.0, 0.5)])
def test_nearest_of_two_rings_counts(tmp_path, margins):
    layout, top, _, box = block(stubs, "ABBA", PITCH)
    for margin in margins:
        ring(top, box, margin=margin)
    findings = check_guard_rings(save(layout, tmp_path), PAIR)
    assert verdicts(findings) == [("pair", True)] and "0.85 um" in findings[0].message


@pytest.mark.parametrize("shift, side", [(3.0, "left"), (-3.0, "right")])
def test_farthest_side_is_judged(tmp_path, shift, side):
    layout, top, _, box = block(stubs, "ABBA", PITCH)
    # a ring wider than the group, off centre by the shift
    ring(top, db.DBox(box.left - max(shift, 0), box.bottom, box.right - min(shift, 0), box.top))
    findings = check_guard_rings(save(layout, tmp_path), PAIR)
    assert verdicts(findings) == [("pair", False)] and f"({side})" in findings[0].message


# resistor and MIM arrays

@pytest.mark.parametrize("pattern, passed", [("DABBAD", True), ("DABABD", False), ("DBAABD", True)])
def test_resistor_array_units_are_checked(tmp_path, pattern, passed):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    array = passives.res_array(layout, 0.69, {"A": 10.0, "B": 8.0, "D": 10.0}, pattern, group="divider")
    insert(top, [Placement("R", array, 0.0, 0.0)])
    path = save(layout, tmp_path)
    groups = {"divider": {"members": ["A", "B"], "guard_ring": True}}
    assert verdicts(check_centroids(path, groups)) == [("divider", passed)]
    assert verdicts(check_guard_rings(path, groups)) == [("divider", True)]


@pytest.mark.parametrize("pattern, passed", [("ABBA", True), ("BAAB", True), ("ABAB", False), ("AABB", False)])
def test_mim_array_units_are_checked(tmp_path, pattern, passed):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    array = passives.mim_array(layout, 5.0, 5.0, pattern=pattern, group="coupling")
    insert(top, [Placement("C", array, 0.0, 0.0)])
    groups = {"coupling": {"members": ["A", "B"], "guard_ring": False}}
    assert verdicts(check_centroids(save(layout, tmp_path), groups)) == [("coupling", passed)]
