from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from dhora import kit
from dhora.layout import blocks, checks
from dhora.sizing import ref

ROOT = Path(__file__).resolve().parents[1]


def _subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"no .subckt {name} in {path}")


def _labels(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    index = layout.find_layer(*kit.layer("met1.label"))
    texts = {}
    for shape in top.shapes(index).each():
        if shape.is_text():
            texts.setdefault(shape.text_string, []).append(shape.dtext.position())
    return layout, top, texts


@pytest.fixture(scope="module")
def bias_ref_gds(tmp_path_factory):
    return blocks.build("ref", tmp_path_factory.mktemp("gds") / "bias_ref.gds")


def test_ports_match_the_schematic(bias_ref_gds):
    layout, top, texts = _labels(bias_ref_gds)
    assert top.name == "bias_ref"
    assert sorted(texts) == sorted(_subckt_ports(ROOT / "cells" / "bias_ref.spice", "bias_ref"))


def test_every_port_label_sits_on_met1(bias_ref_gds):
    layout, top, texts = _labels(bias_ref_gds)
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer("met1"))))
    for name, points in texts.items():
        assert len(points) == 1, name
        spot = db.Box(points[0].to_itype(layout.dbu), points[0].to_itype(layout.dbu)).enlarged(1, 1)
        assert not (metal & db.Region(spot)).is_empty(), f"label {name} is not on met1"


def test_unknown_block_is_refused():
    with pytest.raises(blocks.BlockError, match="no layout for 'nokit'"):
        blocks.build("nokit")


def test_same_source_gives_the_same_gds(bias_ref_gds, tmp_path):
    again = blocks.build("ref", tmp_path / "bias_ref.gds")
    assert again.read_bytes() == bias_ref_gds.read_bytes()


def test_matched_groups_pass(bias_ref_gds):
    groups = blocks.bias_ref_groups()
    findings = checks.check_centroids(bias_ref_gds, groups) + checks.check_guard_rings(bias_ref_gds, groups)
    assert sorted((f.check, f.group) for f in findings) == sorted(
        (check, group) for check in ("centroid", "guard_ring") for group in ("core_mirror", "composite_pair", "divider"))
    assert all(f.passed for f in findings), [str(f) for f in findings if not f.passed]


def test_unit_counts_follow_the_sizing(bias_ref_gds):
    layout, top = checks.read_layout(bias_ref_gds)
    counts = {group: Counter(unit.member for unit in units) for group, units in checks.find_units(layout, top).items()}
    assert counts["core_mirror"] == {letter: ref.MIRROR[name] for letter, name in blocks.MIRROR_MEMBERS.items()}
    assert counts["composite_pair"] == {"MN2": ref.MN2_UNITS, "MN3": ref.MN3_UNITS}
    assert counts["divider"] == {"T": ref.RT_UNITS, "B": ref.RD_UNITS, "D": 2}


def test_pattern_against_the_sizing_refused():
    blocks._counted("ABBA", {"A": "MP1", "B": "MP2"}, {"MP1": 2, "MP2": 2})
    with pytest.raises(blocks.BlockError, match="3 units of MP1, the sizing 2"):
        blocks._counted("AABA", {"A": "MP1", "B": "MP2"}, {"MP1": 2, "MP2": 1})


def test_series_nodes():
    nets = blocks._series([("U1", "s", "d"), ("U2", "s", "d"), ("U3", "s", "d")], "t", "VREF", "c")
    assert nets == {"t": [("U1", "s")], "c1": [("U1", "d"), ("U2", "s")], "c2": [("U2", "d"), ("U3", "s")],
                    "VREF": [("U3", "d")]}


def test_meander_alternates_ends():
    assert blocks._meander("R", ["u1.", "u2.", "u4."]) == [
        ("R", "u1.r1", "u1.r0"), ("R", "u2.r0", "u2.r1"), ("R", "u4.r1", "u4.r0")]
