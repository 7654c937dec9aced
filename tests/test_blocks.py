import dataclasses
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from dhora import kit
from dhora.layout import blocks, checks, devices
from dhora.layout.blocks import BlockError, Floorplan, Matched, Ring, Row
from dhora.layout.schematic import read_subckt

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "bias_ref.spice"
CHANGED = ROOT / "tests" / "cases" / "bias_ref_changed.spice"
NFET, PFET = devices.NFET, devices.PFET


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


def _edited(tmp_path, replace=(), drop=(), add=()):
    """The committed schematic with lines replaced, instances dropped and lines added before .ends."""
    lines = NETLIST.read_text().splitlines()
    for old, new in replace:
        assert old in lines, old
        lines[lines.index(old)] = new
    for name in drop:
        assert any(line.split()[:1] == [name] for line in lines), name
        lines = [line for line in lines if line.split()[:1] != [name]]
    end = lines.index(".ends")
    lines[end:end] = list(add)
    path = tmp_path / "bias_ref.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def _nets(gds):
    """Probe of the li1 to met2 nets of a layout: point (um) -> net id, or None off metal."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = ("li1", "mcon", "met1", "via", "met2")
    regions = [l2n.make_layer(layout.layer(*kit.layer(name)), name) for name in names]
    for lower, upper in zip(regions, regions[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(regions[-1])
    l2n.extract_netlist()

    def probe(point):
        net = l2n.probe_net(regions[2], point)
        return None if net is None else net.cluster_id

    return layout, top, probe


def _pin_centres(layout, top, cell_name, pin):
    """Centres (um, top cell) of a pin of every MOS drawn in the cell named cell_name."""
    instances = [inst for inst in top.each_inst() if inst.cell.name == cell_name]
    params = _mos_params(cell_name)
    scratch = db.Layout()
    scratch.dbu = 0.001
    box = devices.mos(scratch, *params).pins[pin][0]
    return [inst.dcplx_trans * box.center() for inst in instances]


def _pin_centre(layout, top, cell_name, pin):
    """Centre (um, top cell) of a pin of the one MOS drawn in the cell named cell_name."""
    centres = _pin_centres(layout, top, cell_name, pin)
    assert len(centres) == 1, cell_name
    return centres[0]


def _mos_params(cell_name):
    kind, _, w, l, nf = cell_name.split("_")
    number = lambda text: float(text.replace("p", "."))
    return (NFET if kind == "nfet" else PFET), number(w[1:]), number(l[1:]), int(nf[2:])


def _diff_height(layout, cell_name):
    cell = layout.cell(cell_name)
    return cell.dbbox(layout.find_layer(*kit.layer("diff"))).height()


@pytest.fixture(scope="module")
def bias_ref_gds(tmp_path_factory):
    return blocks.build("ref", tmp_path_factory.mktemp("gds") / "bias_ref.gds")


@pytest.fixture(scope="module")
def changed_gds(tmp_path_factory):
    return blocks.build("ref", tmp_path_factory.mktemp("gds") / "bias_ref.gds", netlist=CHANGED)


# the built layout

def test_ports_match_the_schematic(bias_ref_gds):
    layout, top, texts = _labels(bias_ref_gds)
    assert top.name == "bias_ref"
    assert sorted(texts) == sorted(read_subckt(NETLIST, "bias_ref").ports)


def test_every_port_label_sits_on_met1(bias_ref_gds):
    layout, top, texts = _labels(bias_ref_gds)
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer("met1"))))
    for name, points in texts.items():
        assert len(points) == 1, name
        spot = db.Box(points[0].to_itype(layout.dbu), points[0].to_itype(layout.dbu)).enlarged(1, 1)
        assert not (metal & db.Region(spot)).is_empty(), f"label {name} is not on met1"


def test_unknown_block_is_refused():
    with pytest.raises(BlockError, match="no layout for 'nokit'"):
        blocks.build("nokit")


def test_same_source_gives_the_same_gds(bias_ref_gds, tmp_path):
    again = blocks.build("ref", tmp_path / "bias_ref.gds")
    assert again.read_bytes() == bias_ref_gds.read_bytes()


def test_wide_supplies_route_on_the_reference(tmp_path):
    floorplan = dataclasses.replace(blocks.BIAS_REF, widths={"VIN": 0.5, "VSS": 0.5})
    gds = blocks.draw(floorplan, NETLIST, tmp_path / "bias_ref.gds")
    layout = db.Layout()
    layout.read(str(gds))
    met2 = db.Region(layout.top_cells()[0].begin_shapes_rec(layout.find_layer(*kit.layer("met2"))))
    assert not met2.sized(-245).is_empty()


def test_width_of_a_net_not_in_the_netlist_is_refused(tmp_path):
    floorplan = dataclasses.replace(blocks.BIAS_REF, widths={"VDD": 0.5})
    with pytest.raises(BlockError, match="widths of nets that the netlist lacks: VDD"):
        blocks.draw(floorplan, NETLIST, tmp_path / "bias_ref.gds")


def test_matched_groups_pass(bias_ref_gds):
    cell, groups = blocks.matched_groups("ref")
    assert cell == "bias_ref"
    findings = checks.check_centroids(bias_ref_gds, groups) + checks.check_guard_rings(bias_ref_gds, groups)
    assert sorted((f.check, f.group) for f in findings) == sorted(
        (check, group) for check in ("centroid", "guard_ring") for group in ("core_mirror", "composite_pair", "divider"))
    assert all(f.passed for f in findings), [str(f) for f in findings if not f.passed]


def test_unit_counts_follow_the_netlist(bias_ref_gds):
    layout, top = checks.read_layout(bias_ref_gds)
    counts = {group: Counter(unit.member for unit in units) for group, units in checks.find_units(layout, top).items()}
    names = list(read_subckt(NETLIST, "bias_ref").devices)
    units = lambda prefix: sum(1 for name in names if name[:len(prefix)] == prefix and name[len(prefix):].isalpha())
    assert counts["core_mirror"] == {letter: units(name) for letter, name in blocks.CORE_MIRROR.units.items()}
    assert counts["composite_pair"] == {"MN2": units("MN2"), "MN3": units("MN3")}
    resistors = lambda prefix: sum(1 for name in names if name[:len(prefix)] == prefix and name[len(prefix):].isdigit())
    assert counts["divider"] == {"T": resistors("RT"), "B": resistors("RD"), "D": 2}


# one source for the groups and their placement

def test_matched_groups_come_from_the_floorplan(bias_ref_gds):
    placed = [item for item in blocks.BIAS_REF.walk() if isinstance(item, (blocks.Matched, blocks.Divider))]
    assert blocks.matched_groups("ref")[1] == {item.group: {"members": item.members, "guard_ring": True} for item in placed}
    assert blocks.matched_groups("ref")[1]["core_mirror"]["members"] == ["A", "B", "C", "E", "F"]
    assert blocks.matched_groups("ref")[1]["composite_pair"]["members"] == ["MN2", "MN3"]
    assert blocks.matched_groups("ref")[1]["divider"]["members"] == ["T", "B"]
    layout, top = checks.read_layout(bias_ref_gds)
    tagged = {group: {unit.member for unit in units} - {"D"} for group, units in checks.find_units(layout, top).items()}
    assert tagged == {item.group: set(item.members) for item in placed}


def test_renamed_group_reaches_check_and_layout(monkeypatch):
    mirror = Matched("mirror_renamed", blocks.CORE_MIRROR.pattern, blocks.CORE_MIRROR.units)
    rows = tuple(tuple(_swap(item, blocks.CORE_MIRROR, mirror) for item in row) for row in blocks.BIAS_REF.rows)
    monkeypatch.setitem(blocks.FLOORPLANS, "bias_ref", Floorplan("bias_ref", rows, "VSS"))
    groups = blocks.matched_groups("ref")[1]
    assert "mirror_renamed" in groups and "core_mirror" not in groups


def _swap(item, old, new):
    if item is old:
        return new
    if isinstance(item, (Ring, Row)):
        parts = tuple(_swap(part, old, new) for part in item.contents)
        return Ring(item.name, item.kind, item.net, parts) if isinstance(item, Ring) else Row(parts, item.gap)
    return item


# a changed netlist

def test_changed_size_is_drawn(bias_ref_gds, changed_gds):
    layout, top, _ = _labels(bias_ref_gds)
    assert layout.cell("nfet_lvt_w6_l4_nf1") is None
    assert _diff_height(layout, "nfet_lvt_w1_l4_nf1") == pytest.approx(1.0)
    layout, top, _ = _labels(changed_gds)
    assert layout.cell("nfet_lvt_w1_l4_nf1") is None
    assert _diff_height(layout, "nfet_lvt_w6_l4_nf1") == pytest.approx(6.0)


@pytest.mark.parametrize("which, gate_on, not_on", [("bias_ref_gds", "s", "V1"), ("changed_gds", "V1", "s")])
def test_moved_net_is_wired(request, which, gate_on, not_on):
    gds = request.getfixturevalue(which)
    mn6 = "nfet_lvt_w1_l4_nf1" if which == "bias_ref_gds" else "nfet_lvt_w6_l4_nf1"
    layout, top, probe = _nets(gds)
    _, _, texts = _labels(gds)

    # MS1 and MS2 share one cell, so MS1 is told apart by its drain, which joins the drain of MN1 on a
    a = probe(_pin_centre(layout, top, "nfet_lvt_w5_l1_nf4", "d"))
    drains = _pin_centres(layout, top, "nfet_lvt_w0p42_l1_nf1", "d")
    gates = _pin_centres(layout, top, "nfet_lvt_w0p42_l1_nf1", "g")
    (gate,) = [probe(gate_pin) for drain_pin, gate_pin in zip(drains, gates) if probe(drain_pin) == a]
    nets = {"V1": probe(texts["V1"][0]), "s": probe(_pin_centre(layout, top, mn6, "d"))}
    assert None not in (gate, *nets.values())
    assert gate == nets[gate_on]
    assert gate != nets[not_on]


# netlists that the floorplan refuses

@pytest.mark.parametrize("edit, message", [
    ({"add": [f"XMP1c_{n} a a VIN VIN {PFET} w=25 l=8" for n in (1, 2)]},
     "core_mirror: pattern FFFFFCCEABBAECCFFFFF has 2 units of MP1, the netlist 3"),
    ({"drop": ["XMP5j_1", "XMP5j_2"]}, "core_mirror: pattern FFFFFCCEABBAECCFFFFF has 10 units of MP5, the netlist 9"),
    ({"drop": ["XRT13"]}, "divider: pattern DTTTTTTBTBTTTTTTD has 13 units of RT, the netlist 12"),
    ({"add": [f"XMN2f_{n} VREF g c4 VSS {NFET} w=4 l=1.25" for n in range(1, 26)]},
     "composite_pair: pattern BABABABABAB has 5 units of MN2, the netlist 6"),
])
def test_unit_count_against_the_pattern_fails(tmp_path, edit, message):
    with pytest.raises(BlockError, match=message):
        blocks.build("ref", tmp_path / "out.gds", netlist=_edited(tmp_path, **edit))


@pytest.mark.parametrize("edit, message", [
    ({"drop": ["XMS1"]}, "the floorplan places MS1, which netlist .* does not have"),
    ({"drop": [f"XMN1_{n}" for n in range(1, 5)]}, "the floorplan places MN1, which"),
    ({"add": [f"XMN9 a x VSS VSS {NFET} w=1 l=1", "XR9 a x VSS sky130_fd_pr__res_xhigh_po_2p85 l=10"]},
     "devices that the floorplan does not place: MN9, R9"),
])
def test_device_in_one_source_only_fails(tmp_path, edit, message):
    with pytest.raises(BlockError, match=message):
        blocks.build("ref", tmp_path / "out.gds", netlist=_edited(tmp_path, **edit))


@pytest.mark.parametrize("replace, message", [
    ([(f"XMN6 s x VSS VSS {NFET} w=1 l=4", f"XMN6 s x VSS VIN {NFET} w=1 l=4")],
     "MN6: b is on VIN, but its ring nfets_ring is on VSS"),
    ([(f"XMP6b u1 V1 VIN VIN {PFET} w=0.42 l=20", f"XMP6b u1 V1 VIN VSS {PFET} w=0.42 l=20")],
     "MP6b: b is on VSS, but its ring pfets_ring is on VIN"),
    ([(f"XMP1b_{n} a a VIN VIN {PFET} w=25 l=8", f"XMP1b_{n} a a VIN a {PFET} w=25 l=8") for n in (1, 2)],
     "MP1b: b is on a, but its ring mirror_ring is on VIN"),
    ([(f"XMN3f_25 VIN g VREF VSS {NFET} w=4 l=1.25", f"XMN3f_25 VIN g VREF VIN {NFET} w=4 l=1.25")],
     "XMN3f_25 differs from XMN3f_1 in its nets"),
    ([("XRB r VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=174.5", "XRB r VSS VIN sky130_fd_pr__res_xhigh_po_1p41 l=174.5")],
     "RB: sub is on VIN, but its ring rb_ring is on VSS"),
    ([("XRD2 b1 VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=120", "XRD2 b1 VSS t sky130_fd_pr__res_xhigh_po_2p85 l=120")],
     "RD2: sub is on t, but its ring divider is on VSS"),
])
def test_body_off_its_ring_net_fails(tmp_path, replace, message):
    with pytest.raises(BlockError, match=message):
        blocks.build("ref", tmp_path / "out.gds", netlist=_edited(tmp_path, replace=replace))


@pytest.mark.parametrize("replace, message", [
    ([(f"XMP1b_{n} a a VIN VIN {PFET} w=25 l=8", f"XMP1b_{n} a a VIN VIN {PFET} w=25 l=9") for n in (1, 2)],
     "core_mirror: units of MP1 differ in model, w, l or fingers"),
    ([("XRT2 d1 d2 VSS sky130_fd_pr__res_xhigh_po_2p85 l=125", "XRT2 d1 d2 VSS sky130_fd_pr__res_xhigh_po_2p85 l=130")],
     r"divider: units of RT differ in l \(125.0, 130.0\)"),
    ([("XRT2 d1 d2 VSS sky130_fd_pr__res_xhigh_po_2p85 l=125", "XRT2 d1 d2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=125")],
     "divider: units of sky130_fd_pr__res_xhigh_po_1p41, sky130_fd_pr__res_xhigh_po_2p85 cannot share one array"),
    ([(f"XMN6 s x VSS VSS {NFET} w=1 l=4", f"XMN6 s x VSS VSS {NFET} w=1 l=4 m=2")],
     "MN6 .* has parameters m, which are not drawn"),
    ([(f"XMN6 s x VSS VSS {NFET} w=1 l=4", f"XMN6 s x VSS VSS {NFET} l=4")], "MN6 .* has no w"),
    ([(f"XMN6 s x VSS VSS {NFET} w=1 l=4", "XMN6 s x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4")],
     "MN6: no generator draws sky130_fd_pr__nfet_g5v0d10v5"),
    ([(f"XMN6 s x VSS VSS {NFET} w=1 l=4", f"XMN6 s x VSS VSS {NFET} w=1.001 l=4")],
     "MN6: .*not on the 0.005 um grid"),
    ([("XQ1 VSS VSS x sky130_fd_pr__pnp_05v5_W3p40L3p40", "XQ1 VSS x sky130_fd_pr__pnp_05v5_W3p40L3p40")],
     "Q1 has 2 nets, but sky130_fd_pr__pnp_05v5_W3p40L3p40 has the terminals c b e"),
])
def test_netlist_the_generators_cannot_draw_fails(tmp_path, replace, message):
    with pytest.raises(BlockError, match=message):
        blocks.build("ref", tmp_path / "out.gds", netlist=_edited(tmp_path, replace=replace))


def test_body_of_every_finger_off_its_ring_net_fails(tmp_path):
    fingers = [(f"XMN3f_{n} VIN g VREF VSS {NFET} w=4 l=1.25", f"XMN3f_{n} VIN g VREF VIN {NFET} w=4 l=1.25")
               for n in range(1, 26)]
    with pytest.raises(BlockError, match="MN3f: b is on VIN, but its ring pair_ring is on VSS"):
        blocks.build("ref", tmp_path / "out.gds", netlist=_edited(tmp_path, replace=fingers))


def test_unreadable_netlist_fails(tmp_path):
    with pytest.raises(BlockError, match="does not exist"):
        blocks.build("ref", tmp_path / "out.gds", netlist=tmp_path / "none.spice")
    with pytest.raises(BlockError, match="instance XMS1 is repeated"):
        blocks.build("ref", tmp_path / "out.gds", netlist=_edited(tmp_path, add=[f"XMS1 a s VSS VSS {NFET} w=1 l=1"]))


# kit terminals

def test_kit_terminal_order():
    assert blocks.kit_terminals("sky130_fd_pr__pnp_05v5_W3p40L3p40") == ("c", "b", "e")
    assert blocks.kit_terminals(NFET) == ("d", "g", "s", "b")
    assert blocks.kit_terminals("sky130_fd_pr__res_xhigh_po_2p85") == ("r0", "r1", "sub")
    with pytest.raises(BlockError, match="no subcircuit nokit_device"):
        blocks.kit_terminals("nokit_device")


def test_meander_alternates_ends():
    assert [blocks._meander_pins(n, k) for n, k in ((1, 0), (2, 1), (4, 2))] == [
        {"r0": "u1.r1", "r1": "u1.r0"}, {"r0": "u2.r0", "r1": "u2.r1"}, {"r0": "u4.r1", "r1": "u4.r0"}]


# small floorplans

def _tiny(tmp_path, *lines):
    path = tmp_path / "tiny.spice"
    path.write_text("\n".join([".subckt tiny IN OUT VDD VSS", *lines, ".ends"]) + "\n")
    return path


PAIR = Matched("pair", "ABBA", {"A": "MA", "B": "MB"})
TINY = Floorplan("tiny", substrate="VSS", rows=(
    (Ring("pfets", "n", "VDD", (PAIR,)),),
    (Ring("nfets", "p", "VSS", ("MN",)),),
))
TINY_LINES = [f"XMAa IN IN VDD VDD {PFET} w=1 l=1", f"XMAb IN IN VDD VDD {PFET} w=1 l=1",
              f"XMBa OUT IN VDD VDD {PFET} w=1 l=1", f"XMBb OUT IN VDD VDD {PFET} w=1 l=1",
              f"XMN_1 OUT IN VSS VSS {NFET} w=1 l=0.5", f"XMN_2 OUT IN VSS VSS {NFET} w=1 l=0.5"]


def test_small_floorplan_is_drawn_and_checked(tmp_path):
    gds = blocks.draw(TINY, _tiny(tmp_path, *TINY_LINES), tmp_path / "tiny.gds")
    layout, top, texts = _labels(gds)
    assert sorted(texts) == ["IN", "OUT", "VDD", "VSS"]
    assert layout.cell("nfet_lvt_w1_l0p5_nf2") is not None
    groups = TINY.groups()
    assert groups == {"pair": {"members": ["A", "B"], "guard_ring": True}}
    findings = checks.check_centroids(gds, groups) + checks.check_guard_rings(gds, groups)
    assert findings and all(f.passed for f in findings), [str(f) for f in findings]


@pytest.mark.parametrize("rows, message", [
    (((Ring("pfets", "p", "VSS", (PAIR,)),), (Ring("nfets", "p", "VSS", ("MN",)),)),
     "MAa .* needs an n ring, but sits in the p ring pfets_ring"),
    (((Ring("pfets", "n", "VDD", (PAIR,)),), (Ring("nfets", "n", "VDD", ("MN",)),)),
     "MN .* needs a p ring, but sits in the n ring nfets_ring"),
    (((PAIR,), (Ring("nfets", "p", "VSS", ("MN",)),)), "MAa .* needs an n ring in its well"),
    (((Ring("pfets", "n", "VDD", (PAIR,)),), (Ring("nfets", "p", "VDD", ("MN",)),)),
     "ring nfets: a p\\+ ring sits in the substrate, VSS, not on VDD"),
    (((Ring("pfets", "n", "VDD", (PAIR,)),), (Ring("nfets", "p", "VSS", ("MN", "MN")),)), "MN is placed twice"),
    (((Ring("pfets", "n", "VDD", (PAIR,)),), (Ring("nfets", "p", "VSS", ("MN", "MX")),)),
     "the floorplan places MX, which netlist"),
    (((Ring("pfets", "n", "VDD", (Matched("pair", "ABBAC", PAIR.units),)),), (Ring("nfets", "p", "VSS", ("MN",)),)),
     "pair: pattern ABBAC has letters C with no device"),
])
def test_floorplan_against_the_netlist_fails(tmp_path, rows, message):
    with pytest.raises(BlockError, match=message):
        blocks.draw(Floorplan("tiny", rows, "VSS"), _tiny(tmp_path, *TINY_LINES), tmp_path / "tiny.gds")


def test_nfet_outside_rings_sits_on_the_substrate(tmp_path):
    rows = ((Ring("pfets", "n", "VDD", (PAIR,)),), ("MN",))
    lines = TINY_LINES[:4] + [f"XMN OUT IN VSS VDD {NFET} w=1 l=0.5"]
    with pytest.raises(BlockError, match="MN: b is on VDD, but it sits in the substrate, VSS"):
        blocks.draw(Floorplan("tiny", rows, "VSS"), _tiny(tmp_path, *lines), tmp_path / "tiny.gds")
    lines[-1] = f"XMN OUT IN VSS VSS {NFET} w=1 l=0.5"
    assert blocks.draw(Floorplan("tiny", rows, "VSS"), _tiny(tmp_path, *lines), tmp_path / "tiny.gds").is_file()
