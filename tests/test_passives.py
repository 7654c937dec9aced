import shutil

import klayout.db as db
import pytest

from dhora import kit, ngspice
from dhora.kit import KitError
from dhora.layout import passives
from dhora.layout.devices import ring_is_closed
from dhora.layout.passives import PassiveError
from dhora.layout.place import UNIT_PROPERTY

UPPER_METALS = ("met2", "via", "met3", "via2", "met4", "via3", "met5", "via4", "capm")


def boxes(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(*kit.layer(layer))
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((box.to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in region.each())),
                  key=lambda box: (box.left, box.bottom))


def size(box):
    return round(box.width(), 3), round(box.height(), 3)


def drawn(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(*kit.layer(layer))
    return index is not None and not cell.begin_shapes_rec(index).at_end()


def assert_pins_on_met1(device):
    met1 = db.Region(device.cell.begin_shapes_rec(device.cell.layout().layer(*kit.layer("met1"))))
    for name, pins in device.pins.items():
        assert pins, name
        for pin in pins:
            assert (db.Region(pin.to_itype(0.001)) - met1).is_empty(), f"pin {name} is not drawn on met1"
            assert inside(pin, device.keepout), name


def inside(inner, outer, slack=1e-6):
    return (outer.left - slack <= inner.left and outer.bottom - slack <= inner.bottom
            and inner.right <= outer.right + slack and inner.top <= outer.top + slack)


def on_grid(box):
    return all(abs(v / 0.005 - round(v / 0.005)) < 1e-6 for v in (box.left, box.bottom, box.right, box.top))


# kit facts

def test_widths_from_kit():
    assert sorted(passives.xhigh_widths()) == [0.35, 0.69, 1.41, 2.85, 5.73]
    assert passives.xhigh_widths()[5.73] == "sky130_fd_pr__res_xhigh_po_5p73"


def test_mim_limits_from_kit():
    assert passives.mim_limits() == (2.0, 30.0, 2.0, 30.0)


def test_unit_length_for_divider():
    # rs * (l - 0.0592) / (w - 0.056) plus two heads of 188.2 / (w - 0.056 + 1.41)
    w, target = 5.73, 12500.0
    head = 188.2 / (w - 0.056 + 1.41)
    exact = (target - 2 * head) * (w - 0.056) / 2000.0 + 0.0592
    length = passives.unit_length(w, target)
    assert length == 35.37
    assert abs(length - exact) <= 0.0025
    assert passives.xhigh_resistance(w, length) == pytest.approx(2000.0 * (length - 0.0592) / (w - 0.056) + 2 * head)


def test_narrow_width_has_crowding_term():
    weff = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    expected = 2000.0 * (35 - 0.0592) / weff + 2 * 188.2 / (weff + 1.41)
    assert passives.xhigh_resistance(0.35, 35) == pytest.approx(expected)


def test_unit_resistance_against_ngspice(tmp_path):
    deck = (f"* res_xhigh_po_5p73 unit at tt 27 C\n.lib {kit.model_library()} tt\n.temp 27\n"
            "x1 a 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=35.37\nva a 0 0.01\n"
            ".control\nop\nlet unit = 0.01 / -i(va)\nprint unit\n.endc\n.end\n")
    figures = ngspice.run(deck, tmp_path)
    assert figures["unit"] == pytest.approx(passives.xhigh_resistance(5.73, 35.37), rel=1e-3)


def test_resistance_below_heads_is_refused():
    with pytest.raises(PassiveError, match="heads"):
        passives.unit_length(5.73, 10.0)
    with pytest.raises(PassiveError, match="below the least"):
        passives.unit_length(5.73, 40.0)


# res_xhigh_po

def test_unit_sizes_and_pins(layout):
    device = passives.res_xhigh_po(layout, 0.35, 17.5)
    assert device.model == "sky130_fd_pr__res_xhigh_po_0p35"
    assert set(device.pins) == {"r0", "r1"}
    assert [size(box) for box in boxes(device.cell, "poly.res")] == [(0.35, 17.5)]
    assert [size(box) for box in boxes(device.cell, "poly")] == [(0.35, 17.5 + 2 * 2.08)]
    assert device.pins["r0"][0].top < device.pins["r1"][0].bottom
    assert device.keepout.left == 0 and device.keepout.bottom == 0
    assert_pins_on_met1(device)
    assert all(on_grid(box) for layer in ("poly", "licon1", "li1", "mcon", "met1", "psdm", "npc", "urpm")
               for box in boxes(device.cell, layer))


def test_urpm_meets_least_width(layout):
    device = passives.res_xhigh_po(layout, 0.35, 17.5)
    urpm = boxes(device.cell, "urpm")
    assert len(urpm) == 1 and min(size(urpm[0])) >= 1.27


@pytest.mark.parametrize("w", [0.5, 0.34, 5.74, 0])
def test_width_refused(layout, w):
    with pytest.raises(PassiveError, match="0.35, 0.69, 1.41, 2.85, 5.73"):
        passives.res_xhigh_po(layout, w, 10)


@pytest.mark.parametrize("l, message", [
    (0, "below the least"),
    (-1, "below the least"),
    (0.505, "below the least"),
    (10.001, "grid"),
    (float("nan"), "not a number"),
    ("10", "not a number"),
])
def test_length_refused(layout, l, message):
    with pytest.raises(PassiveError, match=message):
        passives.res_xhigh_po(layout, 0.35, l)


def test_least_length_drawn(layout):
    device = passives.res_xhigh_po(layout, 0.35, 0.51)
    assert [size(box) for box in boxes(device.cell, "poly.res")] == [(0.35, 0.51)]


@pytest.mark.parametrize("make", [
    lambda layout: passives.res_xhigh_po(layout, 5.73, 35.37),
    lambda layout: passives.res_series(layout, 0.35, 35, 2),
    lambda layout: passives.res_array(layout, 5.73, 35.37, "DAAABD"),
    lambda layout: passives.res_array(layout, 5.73, 35.37, "DABD", tie_dummies=True),
])
def test_no_upper_metal_in_resistor(layout, make):
    device = make(layout)
    assert not [layer for layer in UPPER_METALS if drawn(device.cell, layer)]


# res_series

def test_series_two_segments(layout):
    device = passives.res_series(layout, 0.35, 35, 2)
    assert set(device.pins) == {"r0", "r1"}
    assert [size(box) for box in boxes(device.cell, "poly.res")] == [(0.35, 17.5), (0.35, 17.5)]
    assert device.params["segment_l"] == 17.5
    # both ends below, with the join on li1 above
    assert device.pins["r0"][0].bottom == device.pins["r1"][0].bottom
    li1 = boxes(device.cell, "li1")
    assert len(li1) == 3 and max(box.width() for box in li1) > 2 * 0.35
    assert_pins_on_met1(device)


def test_series_three_segments_ends_apart(layout):
    device = passives.res_series(layout, 0.69, 36, 3)
    assert len(boxes(device.cell, "poly.res")) == 3
    assert device.pins["r0"][0].top < device.pins["r1"][0].bottom


@pytest.mark.parametrize("segments, l_total, message", [
    (0, 35, "whole number"),
    (2.0, 35, "whole number"),
    (3, 35, "off the"),
    (2, 0, "below the least"),
    (70, 35, "below the least"),
])
def test_series_refused(layout, segments, l_total, message):
    with pytest.raises(PassiveError, match=message):
        passives.res_series(layout, 0.35, l_total, segments)


def test_series_space_limit(layout):
    passives.res_series(layout, 0.35, 35, 2, space=0.21)
    with pytest.raises(PassiveError, match="poly.2"):
        passives.res_series(layout, 0.35, 35, 2, space=0.205)


# res_array

def test_array_pins_and_ring(layout):
    device = passives.res_array(layout, 5.73, 35.37, "DAAABD")
    units = {f"u{n}.r{end}" for n in range(1, 5) for end in (0, 1)}
    assert set(device.pins) == units | {"dummy", "sub"}
    assert len(boxes(device.cell, "poly.res")) == 6
    lefts = [box.left for box in boxes(device.cell, "poly.res")]
    assert len({round(b - a, 3) for a, b in zip(lefts, lefts[1:])}) == 1
    assert device.params["units"] == dict(enumerate("DAAABD"))
    poly = db.DBox()
    for box in boxes(device.cell, "poly"):
        poly += box
    assert ring_is_closed(device.cell, poly)
    assert_pins_on_met1(device)


def test_array_without_ring(layout):
    device = passives.res_array(layout, 1.41, 10, "ABBA", ring=False)
    assert set(device.pins) == {"u0.r0", "u0.r1", "u1.r0", "u1.r1", "u2.r0", "u2.r1", "u3.r0", "u3.r1"}
    assert not drawn(device.cell, "tap")


def test_array_dummies_tied_to_ring(layout):
    device = passives.res_array(layout, 5.73, 35.37, "DABD", tie_dummies=True)
    met1 = db.Region(device.cell.begin_shapes_rec(device.cell.layout().layer(*kit.layer("met1")))).merged()
    strap = device.pins["dummy"][0].to_itype(0.001)
    joined = [polygon for polygon in met1.each() if polygon.touches(strap)]
    assert len(joined) == 1
    assert any(db.Region(joined[0]).interacting(db.Region(pad.to_itype(0.001))).count() for pad in device.pins["sub"])


@pytest.mark.parametrize("pattern, kwargs, message", [
    ("", {}, "pattern"),
    ("DA-BD", {}, "pattern"),
    (None, {}, "pattern"),
    ("ABBA", {"tie_dummies": True}, "tie_dummies"),
    ("DABD", {"tie_dummies": True, "ring": False}, "tie_dummies"),
])
def test_array_refused(layout, pattern, kwargs, message):
    with pytest.raises(PassiveError, match=message):
        passives.res_array(layout, 5.73, 35.37, pattern, **kwargs)


def _bodies(device):
    return boxes(device.cell, "poly.res")


def test_array_length_per_letter(layout):
    device = passives.res_array(layout, 2.85, {"D": 125, "T": 125, "B": 120}, "DTBTD", tie_dummies=True)
    bodies = _bodies(device)
    assert [size(box) for box in bodies] == [(2.85, 125), (2.85, 125), (2.85, 120), (2.85, 125), (2.85, 125)]
    assert len({round(box.center().y, 3) for box in bodies}) == 1
    assert device.params["resistance"]["B"] < device.params["resistance"]["T"]
    assert_pins_on_met1(device)


def test_array_strap_clears_the_longest_unit(layout):
    device = passives.res_array(layout, 1.41, {"D": 10, "A": 20}, "DAAD", ring=False)
    strap = device.pins["dummy"][0]
    assert all(box.top < strap.bottom for box in boxes(device.cell, "poly"))


def test_array_least_centred_difference(layout):
    device = passives.res_array(layout, 1.41, {"A": 10, "B": 9.99}, "ABBA", ring=False)
    assert len({round(box.center().y, 4) for box in _bodies(device)}) == 1


def test_array_units_tagged(layout):
    device = passives.res_array(layout, 2.85, {"D": 20, "T": 20, "B": 15}, "DTBBTD", group="divider")
    tags = []
    for instance in device.cell.each_inst():
        tag = instance.property(UNIT_PROPERTY)
        if tag is not None:
            tags.append((round(instance.dcplx_trans.disp.x, 3), tag))
    assert [tag for _, tag in sorted(tags)] == [f"divider/{letter}" for letter in "DTBBTD"]


def test_array_untagged_without_group(layout):
    device = passives.res_array(layout, 2.85, 20, "DTBBTD")
    assert all(instance.property(UNIT_PROPERTY) is None for instance in device.cell.each_inst())


@pytest.mark.parametrize("lengths, message", [
    ({"A": 10}, "no length for unit B"),
    ({"A": 10, "B": 9.995}, "cannot be centred"),
    ({"A": 10, "B": 0.505}, "below the least"),
    ({"A": 10, "B": "9"}, "not a number"),
    ({"A": 10, "B": None}, "not a number"),
])
def test_array_lengths_refused(layout, lengths, message):
    with pytest.raises(PassiveError, match=message):
        passives.res_array(layout, 1.41, lengths, "ABBA", ring=False)


# cap_mim_m3_1

def test_mim_sizes_and_pins(layout):
    device = passives.mim(layout, 10, 10)
    assert device.model == "sky130_fd_pr__cap_mim_m3_1"
    assert set(device.pins) == {"c0", "c1"}
    assert [size(box) for box in boxes(device.cell, "capm")] == [(10.0, 10.0)]
    assert device.pins["c0"][0].bottom > device.pins["c1"][0].top
    assert_pins_on_met1(device)
    plate = boxes(device.cell, "met3")
    capm = boxes(device.cell, "capm")[0]
    assert any(inside(capm.enlarged(db.DVector(0.14, 0.14)), box) for box in plate)


def test_mim_array_shares_plates(layout):
    device = passives.mim_array(layout, 10, 10, 2, 2)
    assert [size(box) for box in boxes(device.cell, "capm")] == [(10.0, 10.0)] * 4
    assert len(boxes(device.cell, "met4")) == 1
    capms = boxes(device.cell, "capm")
    plate = max(boxes(device.cell, "met3"), key=lambda box: box.area())
    assert all(inside(box.enlarged(db.DVector(0.14, 0.14)), plate) for box in capms)


def test_mim_met2_clear_of_pins(layout):
    device = passives.mim_array(layout, 10, 10, 1, 3)
    met2 = boxes(device.cell, "met2")
    assert met2 == sorted(device.params["met2"], key=lambda box: (box.left, box.bottom))
    for pin in device.pins["c0"] + device.pins["c1"]:
        assert all(not box.enlarged(db.DVector(0.139, 0.139)).overlaps(pin) for box in met2)


@pytest.mark.parametrize("w, l", [(1.995, 10), (30.005, 10), (10, 1.995), (10, 30.005), (0, 10), (10, 10.001)])
def test_mim_size_refused(layout, w, l):
    with pytest.raises(PassiveError):
        passives.mim(layout, w, l)


@pytest.mark.parametrize("w, l", [(2, 2), (30, 30)])
def test_mim_size_limits_drawn(layout, w, l):
    device = passives.mim(layout, w, l)
    assert [size(box) for box in boxes(device.cell, "capm")] == [(w, l)]


@pytest.mark.parametrize("rows, cols", [(0, 1), (1, 0), (1.0, 2), (None, 2), (2, None), (True, 2)])
def test_mim_array_refused(layout, rows, cols):
    with pytest.raises(PassiveError, match="whole number"):
        passives.mim_array(layout, 10, 10, rows, cols)


# cap_mim_m3_1 units and matched pairs

def unit_tags(device):
    """(x, y, tag, capm area in um2) of every unit instance, in placement order."""
    layout = device.cell.layout()
    capm = layout.layer(*kit.layer("capm"))
    units = []
    for instance in device.cell.each_inst():
        region = db.Region(instance.cell.begin_shapes_rec(capm)).merged()
        if region.is_empty():
            continue
        origin = instance.dcplx_trans.disp
        units.append((round(origin.x, 3), round(origin.y, 3), instance.property(UNIT_PROPERTY),
                      round(region.area() * layout.dbu ** 2, 6)))
    return sorted(units, key=lambda unit: (unit[1], unit[0]))


def plate_nets(device):
    """Net finder on a flat copy, with via3 on capm joining the top plate and met4 only."""
    source = device.cell.layout()
    layout = db.Layout()
    layout.dbu = source.dbu
    flat = layout.create_cell("flat")
    flat.copy_tree(device.cell)
    flat.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, flat, []))
    layers = {}
    for name in ("met1", "via", "met2", "via2", "met3", "via3", "capm", "met4"):
        layers[name] = l2n.make_layer(layout.layer(*kit.layer(name)), name)
    on_capm = layers["via3"] & layers["capm"]
    off_capm = layers["via3"] - layers["capm"]
    l2n.register(on_capm, "via3_capm")
    l2n.register(off_capm, "via3_m3")
    stack = [("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3")]
    for lower, upper in stack:
        l2n.connect(layers[lower], layers[upper])
    for name in layers:
        l2n.connect(layers[name])
    l2n.connect(layers["met3"], off_capm)
    l2n.connect(off_capm, layers["met4"])
    l2n.connect(layers["capm"], on_capm)
    l2n.connect(on_capm, layers["met4"])
    l2n.extract_netlist()

    def net(layer, point):
        found = l2n.probe_net(layers[layer], point)
        assert found is not None, f"nothing on {layer} at {point}"
        return found.cluster_id
    return net


def test_mim_pattern_units_tagged(layout):
    device = passives.mim_array(layout, 10, 10, pattern="ABBA", group="cm")
    units = unit_tags(device)
    assert [tag for *_, tag, _ in units] == ["cm/A", "cm/B", "cm/B", "cm/A"]
    assert len({y for _, y, *_ in units}) == 1
    counts = {}
    for *_, tag, _ in units:
        counts[tag] = counts.get(tag, 0) + 1
    assert counts == {"cm/A": 2, "cm/B": 2}
    assert device.params["units"] == {(0, n): letter for n, letter in enumerate("ABBA")}


def test_mim_pattern_unit_counts(layout):
    device = passives.mim_array(layout, 10, 10, pattern="BAAB", group="pair")
    tags = [tag for *_, tag, _ in unit_tags(device)]
    assert tags.count("pair/A") == 2 and tags.count("pair/B") == 2
    device = passives.mim_array(layout, 10, 10, pattern="AAB", group="ratio")
    tags = [tag for *_, tag, _ in unit_tags(device)]
    assert tags.count("ratio/A") == 2 and tags.count("ratio/B") == 1


def test_mim_pattern_equal_areas(layout):
    device = passives.mim_array(layout, 10, 10, pattern="ABBA", group="cm")
    areas = {}
    for *_, tag, area in unit_tags(device):
        areas[tag] = areas.get(tag, 0) + area
    assert areas == {"cm/A": pytest.approx(200), "cm/B": pytest.approx(200)}
    assert device.params["areas"] == {"A": 200, "B": 200}
    assert device.params["area"] == 400


def test_mim_pattern_unequal_areas(layout):
    device = passives.mim_array(layout, 10, 10, pattern="ABB")
    assert device.params["areas"] == {"A": 100, "B": 200}
    device = passives.mim_array(layout, 10, 10, pattern="AAB")
    assert device.params["areas"] == {"A": 200, "B": 100}


def test_mim_top_plates_in_units_only(layout):
    device = passives.mim_array(layout, 10, 10, pattern="ABBA", group="cm")
    own = {name: device.cell.shapes(layout.layer(*kit.layer(name))).size() for name in ("capm", "via3")}
    assert own["capm"] == 0
    capm = db.Region(device.cell.begin_shapes_rec(layout.layer(*kit.layer("capm"))))
    mine = db.Region(device.cell.shapes(layout.layer(*kit.layer("via3"))))
    assert (mine & capm).is_empty()
    assert len(boxes(device.cell, "capm")) == 4


def test_mim_pattern_pins(layout):
    device = passives.mim_array(layout, 10, 10, pattern="ABBA")
    assert set(device.pins) == {"c0.A", "c0.B", "c1"}
    assert len(device.pins["c1"]) == 2
    assert_pins_on_met1(device)
    capms = db.DBox()
    for box in boxes(device.cell, "capm"):
        capms += box
    assert device.pins["c0.A"][0].bottom > capms.top
    assert device.pins["c0.B"][0].top < capms.bottom
    assert all(pin.right < capms.left or pin.left > capms.right for pin in device.pins["c1"])
    pins = [(name, box) for name, boxes_ in device.pins.items() for box in boxes_]
    for n, (name, box) in enumerate(pins):
        for other, second in pins[n + 1:]:
            assert not box.enlarged(db.DVector(0.139, 0.139)).overlaps(second), (name, other)


def test_mim_pattern_nets(layout):
    device = passives.mim_array(layout, 10, 10, pattern="ABBA")
    net = plate_nets(device)
    a, b = (net("met1", device.pins[f"c0.{letter}"][0].center()) for letter in "AB")
    left, right = (net("met1", box.center()) for box in device.pins["c1"])
    assert left == right
    assert len({a, b, left}) == 3
    tops = [net("capm", box.center()) for box in boxes(device.cell, "capm")]
    assert tops == [a, b, b, a]
    assert net("met3", boxes(device.cell, "capm")[0].center()) == left


def test_mim_plain_nets(layout):
    device = passives.mim_array(layout, 10, 10, 2, 2)
    net = plate_nets(device)
    top, bottom = net("met1", device.pins["c0"][0].center()), net("met1", device.pins["c1"][0].center())
    assert top != bottom
    assert {net("capm", box.center()) for box in boxes(device.cell, "capm")} == {top}


@pytest.mark.parametrize("pattern, sheets", [("ABBA", 2), ("AAB", 2), ("ABAB", 2), ("AB", 2)])
def test_mim_pattern_met4_sheets(layout, pattern, sheets):
    device = passives.mim_array(layout, 10, 10, pattern=pattern)
    met4 = db.Region(device.cell.begin_shapes_rec(layout.layer(*kit.layer("met4")))).merged()
    assert met4.count() == sheets
    capms = boxes(device.cell, "capm")
    for (left, first), (right, second) in zip(zip(capms, pattern), zip(capms[1:], pattern[1:])):
        gap = db.DBox(left.right, left.bottom, right.left, left.top).to_itype(layout.dbu)
        covered = (db.Region(gap) - met4).is_empty()
        assert covered == (first == second), (pattern, first, second)


def test_mim_pattern_met2_clear_of_pins(layout):
    device = passives.mim_array(layout, 10, 10, pattern="ABBA")
    met2 = boxes(device.cell, "met2")
    assert met2 == sorted(device.params["met2"], key=lambda box: (box.left, box.bottom))
    for pin in [box for pins in device.pins.values() for box in pins]:
        assert all(not box.enlarged(db.DVector(0.139, 0.139)).overlaps(pin) for box in met2)


def test_mim_least_pair_drawn(layout):
    device = passives.mim_array(layout, 2, 2, pattern="AB")
    assert [size(box) for box in boxes(device.cell, "capm")] == [(2.0, 2.0)] * 2
    assert_pins_on_met1(device)


def test_mim_plain_array_tagged(layout):
    device = passives.mim_array(layout, 10, 10, 2, 2, group="bank")
    assert [tag for *_, tag, _ in unit_tags(device)] == ["bank/A"] * 4
    device = passives.mim_array(layout, 10, 10, pattern="CC/CC", group="bank")
    assert [tag for *_, tag, _ in unit_tags(device)] == ["bank/C"] * 4
    assert set(device.pins) == {"c0", "c1"}


def test_mim_untagged_without_group(layout):
    for device in (passives.mim_array(layout, 10, 10, 2, 2), passives.mim_array(layout, 10, 10, pattern="ABBA")):
        assert all(instance.property(UNIT_PROPERTY) is None for instance in device.cell.each_inst())


@pytest.mark.parametrize("make", [
    lambda layout: passives.mim_array(layout, 10, 10, 2, 2),
    lambda layout: passives.mim(layout, 10, 10),
    lambda layout: passives.mim_array(layout, 10, 10, 2, 2, group="bank"),
])
def test_mim_single_cap_unchanged(layout, make):
    device = make(layout)
    assert set(device.pins) == {"c0", "c1"}
    assert all(len(pins) == 1 for pins in device.pins.values())
    capm = boxes(device.cell, "capm")
    assert device.params["area"] == pytest.approx(sum(box.area() for box in capm))
    assert device.params["area"] == pytest.approx(len(capm) * 100)
    assert device.pins["c0"][0].bottom > device.pins["c1"][0].top
    assert len(boxes(device.cell, "met4")) == 1


def test_mim_pattern_matches_rows_and_columns(layout):
    device = passives.mim_array(layout, 10, 10, 1, 4, pattern="ABBA")
    assert (device.params["rows"], device.params["cols"]) == (1, 4)
    device = passives.mim_array(layout, 10, 10, pattern="AAA/AAA")
    assert (device.params["rows"], device.params["cols"]) == (2, 3)


@pytest.mark.parametrize("pattern, kwargs, message", [
    ("ABC", {}, "3 letters"),
    ("ABCA", {}, "3 letters"),
    ("AB/BA", {}, "one row only"),
    ("AA/BB", {}, "one row only"),
    ("A1BA", {}, "not unit letters"),
    ("AB BA", {}, "not unit letters"),
    ("AB\u00e9A", {}, "not unit letters"),
    ("", {}, "pattern"),
    (None, {"rows": None, "cols": None}, "whole number"),
    (5, {}, "pattern"),
    ("AB/", {}, "empty row"),
    ("/", {}, "empty row"),
    ("AA/A", {}, "different lengths"),
    ("DABBAD", {}, "dummies"),
    ("ABBA", {"rows": 2}, "disagree"),
    ("ABBA", {"cols": 3}, "disagree"),
    ("ABBA", {"rows": True}, "disagree"),
    ("ABBA", {"cols": 4.0}, "disagree"),
    ("ABBA", {"group": "a/b"}, "group"),
    ("ABBA", {"group": ""}, "group"),
    ("ABBA", {"group": 3}, "group"),
])
def test_mim_pattern_refused(layout, pattern, kwargs, message):
    with pytest.raises(PassiveError, match=message):
        passives.mim_array(layout, 10, 10, pattern=pattern, **kwargs)


# a wrong or damaged kit

def test_wrong_kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="nokit"):
        passives.xhigh_widths()


def copy_kit(tmp_path, monkeypatch, *relatives):
    """A kit folder under tmp_path that holds only the named files, each a copy of the real one."""
    targets = []
    for relative in relatives:
        target = tmp_path / "sky130A" / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit.kit_file(relative), target)
        targets.append(target)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    return targets


def test_missing_model_file(tmp_path, monkeypatch):
    copy_kit(tmp_path, monkeypatch, passives.FIXED_RESISTORS)
    with pytest.raises(KitError, match="missing"):
        passives.xhigh_model()


def test_garbled_model_file(tmp_path, monkeypatch):
    models, *_ = copy_kit(tmp_path, monkeypatch, passives.RES_MODELS, passives.RES_PARAMETERS, passives.FET_PARAMETERS)
    models.write_text(models.read_text().replace("leff = {l-0.0592}", "leff = {l-dl_poly}"))
    with pytest.raises(KitError, match="leff"):
        passives.xhigh_model()


def test_garbled_fixed_widths(tmp_path, monkeypatch):
    path, = copy_kit(tmp_path, monkeypatch, passives.FIXED_RESISTORS)
    path.write_text(path.read_text().replace("res_xhigh_po_", "res_xhigh_po"))
    with pytest.raises(KitError, match="subcircuit"):
        passives.xhigh_widths()


def test_garbled_mim_limits(tmp_path, monkeypatch):
    path, = copy_kit(tmp_path, monkeypatch, passives.PCELLS)
    path.write_text(path.read_text().replace("lmax 30.0 wmax 30.0", "lmax big wmax 30.0", 1))
    with pytest.raises(KitError, match="lmax"):
        passives.mim_limits()


def test_xhigh_model_width():
    assert passives.xhigh_model_width("sky130_fd_pr__res_xhigh_po_2p85") == 2.85
    with pytest.raises(passives.PassiveError):
        passives.xhigh_model_width("nokit_res_xhigh_po_2p85")
