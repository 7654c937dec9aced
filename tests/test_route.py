import klayout.db as db
import pytest

from dhora import kit
from dhora.layout.device import Device
from dhora.layout.route import (MET_SPACE, TRACK_PITCH, VIA_SPACE, RoutingError, connectivity_errors, route,
                                spacing_errors)


def stub(layout, name, width=3.0, bar=0.29, gap=0.31):
    cell = layout.create_cell(name)
    met1 = layout.layer(*kit.layer("met1"))
    pins = {}
    y = 0.2
    for terminal in ("g", "s", "d"):
        box = db.DBox(0.2, y, width - 0.2, round(y + bar, 3))
        cell.shapes(met1).insert(box)
        pins[terminal] = [box]
        y = round(y + bar + gap, 3)
    return Device(cell, "stub", pins, db.DBox(0, 0, width, round(y - gap + 0.2, 3)))


def block(places):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    placed = []
    for number, (x, y) in enumerate(places):
        device = stub(layout, f"unit{number}")
        top.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(db.DVector(x, y))))
        placed.append((device, db.DVector(x, y)))

    def pin(number, terminal):
        device, offset = placed[number]
        return [box.moved(offset) for box in device.pins[terminal]]

    keepouts = [device.keepout.moved(offset) for device, offset in placed]
    return layout, top, pin, keepouts


def flat(layout, top):
    return {name: db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(kit_name))))
            for name, kit_name in (("met1", "met1"), ("met2", "met2"), ("via1", "via"))}


def owned(result, nets):
    shapes = {}
    for name, layers in result.shapes.items():
        shapes[name] = {layer: list(boxes) for layer, boxes in layers.items()}
        shapes[name]["met1"] += nets[name]
    return shapes


def test_crossing_nets_route_apart():
    layout, top, pin, keepouts = block([(0, 0), (6, 0), (0, 5), (6, 5)])
    nets = {"left_up": pin(0, "d") + pin(3, "g"), "right_up": pin(1, "d") + pin(2, "g")}
    result = route(layout, top, nets, keepouts)

    layers = flat(layout, top)
    assert connectivity_errors(layers, nets) == []
    assert spacing_errors(owned(result, nets)) == []
    assert result.vias["left_up"] >= 4 and result.vias["right_up"] >= 4


def test_many_nets_meet_spacing_on_every_layer():
    places = [(0, 0), (5, 0), (10, 0), (0, 4.6), (5, 4.6), (10, 4.6)]
    layout, top, pin, keepouts = block(places)
    nets = {
        "a": pin(0, "d") + pin(4, "g"),
        "b": pin(1, "d") + pin(3, "g") + pin(5, "s"),
        "vss": pin(0, "s") + pin(1, "s") + pin(3, "s") + pin(4, "s"),
        "e": pin(0, "g") + pin(2, "g"),
        "f": pin(3, "d") + pin(5, "d") + pin(1, "g"),
        "h": pin(2, "d") + pin(4, "d"),
        "k": pin(5, "g") + pin(2, "s"),
    }
    result = route(layout, top, nets, keepouts, widths={"vss": 0.5})

    assert spacing_errors(owned(result, nets)) == []
    assert connectivity_errors(flat(layout, top), nets) == []
    supply = db.Region([db.Box(round(b.left * 1000), round(b.bottom * 1000), round(b.right * 1000), round(b.top * 1000))
                        for b in result.shapes["vss"]["met2"]])
    assert supply.width_check(500).is_empty()

    pads = db.Region()
    for name in nets:
        for box in nets[name]:
            pads.insert(db.Box(round(box.left * 1000), round(box.bottom * 1000) - 130,
                               round(box.right * 1000), round(box.top * 1000) + 130))
    wires = db.Region([db.Box(round(b.left * 1000), round(b.bottom * 1000), round(b.right * 1000), round(b.top * 1000))
                       for layers in result.shapes.values() for b in layers["met1"]])
    inside = (wires - pads) & db.Region([db.Box(round(k.left * 1000), round(k.bottom * 1000),
                                                round(k.right * 1000), round(k.top * 1000)) for k in keepouts])
    assert inside.is_empty()


def test_routing_is_repeatable():
    def once():
        layout, top, pin, keepouts = block([(0, 0), (6, 0), (0, 5), (6, 5)])
        nets = {"p": pin(0, "d") + pin(3, "s"), "q": pin(1, "g") + pin(2, "d"), "r": pin(0, "g") + pin(1, "s")}
        result = route(layout, top, nets, keepouts)
        return {n: {l: [str(b) for b in boxes] for l, boxes in layers.items()} for n, layers in result.shapes.items()}

    assert once() == once()


def test_blocked_net_raises_and_draws_nothing():
    layout, top, pin, keepouts = block([(0, 0), (6, 0)])
    met2 = layout.layer(*kit.layer("met2"))
    top.shapes(met2).insert(db.DBox(-5, -5, 4, 7))
    nets = {"free": pin(1, "g") + pin(1, "d"), "stuck": pin(0, "d") + pin(1, "s")}
    with pytest.raises(RoutingError, match="stuck"):
        route(layout, top, nets, keepouts)
    via1 = layout.layer(*kit.layer("via"))
    assert top.shapes(via1).is_empty()
    assert db.Region(top.shapes(met2)).area() == db.Region(db.Box(-5000, -5000, 4000, 7000)).area()


def test_pins_of_two_nets_touching_raise():
    layout, top, pin, keepouts = block([(0, 0), (6, 0)])
    nets = {"a": pin(0, "d") + pin(1, "d"), "b": pin(0, "d") + pin(1, "g")}
    with pytest.raises(RoutingError, match="nets a and b"):
        route(layout, top, nets, keepouts)


def test_pin_not_drawn_raises():
    layout, top, pin, keepouts = block([(0, 0), (6, 0)])
    nets = {"a": pin(0, "d") + [db.DBox(20, 20, 22, 20.3)]}
    with pytest.raises(RoutingError, match="not drawn on met1"):
        route(layout, top, nets, keepouts)


def test_short_pin_bar_raises():
    layout, top, pin, keepouts = block([(0, 0), (6, 0)])
    met1 = layout.layer(*kit.layer("met1"))
    top.shapes(met1).insert(db.DBox(20, 0, 20.3, 0.3))
    nets = {"a": pin(0, "d") + [db.DBox(20, 0, 20.3, 0.3)]}
    with pytest.raises(RoutingError, match="too small for a via1"):
        route(layout, top, nets, keepouts)


@pytest.mark.parametrize("nets, widths, message", [
    ({"a": []}, {}, "no pins"),
    ({}, {}, "no nets"),
    ({"a": "pins"}, {"a": 0.1}, "at least"),
    ({"a": "pins"}, {"a": 0.155}, "multiple"),
    ({"a": "pins"}, {"b": 0.3}, "unknown nets"),
    ({"a": "pins"}, {"a": 3.0}, "wide-metal"),
])
def test_bad_net_input_raises(nets, widths, message):
    layout, top, pin, keepouts = block([(0, 0), (6, 0)])
    nets = {name: (pin(0, "d") + pin(1, "d") if pins == "pins" else pins) for name, pins in nets.items()}
    with pytest.raises(RoutingError, match=message):
        route(layout, top, nets, keepouts, widths=widths)


def test_off_grid_pin_raises():
    layout, top, pin, keepouts = block([(0, 0)])
    with pytest.raises(RoutingError, match="off the"):
        route(layout, top, {"a": [db.DBox(0.2, 0.2, 2.8, 0.492)]}, keepouts)


# spacing check

def two(layer, gap, first="a", second="b", size=1.0):
    return {first: {layer: [db.DBox(0, 0, size, size)]}, second: {layer: [db.DBox(size + gap, 0, 2 * size + gap, size)]}}


@pytest.mark.parametrize("layer, space", [("met1", MET_SPACE), ("met2", MET_SPACE), ("via1", VIA_SPACE)])
def test_spacing_limit(layer, space):
    size = 0.15 if layer == "via1" else 1.0
    assert spacing_errors(two(layer, space, size=size)) == []
    errors = spacing_errors(two(layer, round(space - 0.005, 3), size=size))
    assert len(errors) == 1 and "closer than" in errors[0] and "a and b" in errors[0]
    errors = spacing_errors(two(layer, round(space - 0.005, 3), "b", "a", size=size))
    assert len(errors) == 1 and "a and b" in errors[0]


@pytest.mark.parametrize("gap", [0.0, -0.1])
def test_touching_nets_are_a_short(gap):
    errors = spacing_errors(two("met2", gap))
    assert len(errors) == 1 and "short" in errors[0]


def test_notch_within_one_net():
    shapes = {"a": {"met1": [db.DBox(0, 0, 1, 1), db.DBox(1.135, 0, 2, 1)]}}
    assert "itself" in spacing_errors(shapes)[0]
    shapes = {"a": {"met1": [db.DBox(0, 0, 1, 1), db.DBox(1.14, 0, 2, 1)]}}
    assert spacing_errors(shapes) == []


def test_narrow_metal_is_flagged():
    assert "narrower" in spacing_errors({"a": {"met2": [db.DBox(0, 0, 0.135, 2)]}})[0]
    assert spacing_errors({"a": {"met2": [db.DBox(0, 0, 0.14, 2)]}}) == []


def test_wide_metal_needs_wider_space():
    plate = db.DBox(0, 0, 4, 4)
    close = {None: {"met1": [plate]}, "a": {"met1": [db.DBox(4.275, 0, 4.5, 1)]}}
    errors = spacing_errors(close)
    assert len(errors) == 1 and "wide metal" in errors[0]
    assert spacing_errors({None: {"met1": [plate]}, "a": {"met1": [db.DBox(4.28, 0, 4.5, 1)]}}) == []


@pytest.mark.parametrize("hole, flagged", [((0.35, 0.4), False), ((0.35, 0.395), True)])
def test_small_hole_in_a_net(hole, flagged):
    width, height = hole
    ring = [db.DBox(0, 0, 1, 0.3), db.DBox(0, 0.3 + height, 1, 0.6 + height),
            db.DBox(0, 0.3, 0.3, 0.3 + height), db.DBox(0.3 + width, 0.3, 1, 0.3 + height)]
    errors = spacing_errors({"a": {"met2": ring}})
    assert (errors != []) == flagged
    if flagged:
        assert "hole" in errors[0]


@pytest.mark.parametrize("layer, box, flagged", [
    ("met2", db.DBox(0, 0, 0.26, 0.26), False),
    ("met2", db.DBox(0, 0, 0.26, 0.255), True),
    ("met1", db.DBox(0, 0, 0.2, 0.415), False),
    ("met1", db.DBox(0, 0, 0.2, 0.41), True),
])
def test_small_piece_of_a_net(layer, box, flagged):
    errors = spacing_errors({"a": {layer: [box]}})
    assert (errors != []) == flagged


def test_fixed_metal_is_not_compared_with_itself():
    shapes = {None: {"met1": [db.DBox(0, 0, 1, 1), db.DBox(1.05, 0, 2, 1)]}}
    assert spacing_errors(shapes) == []


def test_unknown_layer_raises():
    with pytest.raises(ValueError):
        spacing_errors({"a": {"met3": [db.DBox(0, 0, 1, 1)]}})


# connectivity check

def test_net_in_two_pieces():
    layers = {"met1": [db.DBox(0, 0, 1, 0.3), db.DBox(3, 0, 4, 0.3)], "met2": [], "via1": []}
    errors = connectivity_errors(layers, {"a": [db.DBox(0, 0, 1, 0.3), db.DBox(3, 0, 4, 0.3)]})
    assert errors == ["net a is in 2 pieces"]


def test_bridge_joins_and_shorts():
    met1 = [db.DBox(0, 0, 1, 0.32), db.DBox(3, 0, 4, 0.32)]
    bridge = {"met1": met1, "met2": [db.DBox(0.2, 0, 3.8, 0.32)],
              "via1": [db.DBox(0.3, 0.085, 0.45, 0.235), db.DBox(3.5, 0.085, 3.65, 0.235)]}
    assert connectivity_errors(bridge, {"a": met1}) == []
    errors = connectivity_errors(bridge, {"a": met1[:1], "b": met1[1:]})
    assert errors == ["nets a and b are shorted"]
    errors = connectivity_errors(bridge, {"b": met1[1:], "a": met1[:1]})
    assert errors == ["nets a and b are shorted"]


def test_via_without_met2_is_flagged():
    layers = {"met1": [db.DBox(0, 0, 1, 0.32)], "met2": [], "via1": [db.DBox(0.3, 0.085, 0.45, 0.235)]}
    errors = connectivity_errors(layers, {"a": [db.DBox(0, 0, 1, 0.32)]})
    assert len(errors) == 1 and "does not join" in errors[0]


def test_pin_without_metal_is_flagged():
    layers = {"met1": [], "met2": [], "via1": []}
    assert "has no met1" in connectivity_errors(layers, {"a": [db.DBox(0, 0, 1, 0.3)]})[0]


def test_missing_layer_raises():
    with pytest.raises(ValueError):
        connectivity_errors({"met1": []}, {"a": [db.DBox(0, 0, 1, 0.3)]})


def test_track_pitch_keeps_vias_apart():
    assert TRACK_PITCH == pytest.approx(0.46)


def test_real_devices_route_clean():
    from dhora.layout import devices
    from dhora.layout.place import insert, place_rows

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    nfet = devices.mos(layout, devices.NFET, 2.0, 0.5, 1, name="n1")
    tail = devices.mos(layout, devices.NFET, 2.0, 0.5, 2, name="n2")
    pfet = devices.mos(layout, devices.PFET, 2.0, 0.5, 1, name="p1")
    rows = [[("m3", tail), ("tp", devices.tap(layout, "p"))], [("m1", nfet), ("m2", nfet)],
            [("m4", pfet), ("m5", pfet), ("tn", devices.tap(layout, "n"))]]
    pins = {
        "x": [("m1", "d"), ("m4", "d"), ("m4", "g"), ("m5", "g")],
        "out": [("m2", "d"), ("m5", "d")],
        "tail": [("m1", "s"), ("m2", "s"), ("m3", "d")],
        "vss": [("m3", "s"), ("tp", "b")],
        "vdd": [("m4", "s"), ("m5", "s"), ("tn", "b")],
    }
    plan = place_rows(rows, pins, gap=0.0)
    insert(top, plan.placements)
    placed = {p.name: p for p in plan.placements}
    nets = {net: [box for name, terminal in ends for box in placed[name].pins(terminal)] for net, ends in pins.items()}
    result = route(layout, top, nets, [p.keepout for p in plan.placements], widths={"vdd": 0.3, "vss": 0.3})

    assert connectivity_errors(flat(layout, top), nets) == []
    assert spacing_errors(owned(result, nets)) == []


def test_existing_spacing_error_fails_the_result_and_draws_nothing():
    layout, top, pin, keepouts = block([(0, 0), (6, 0)])
    met1 = layout.layer(*kit.layer("met1"))
    bar = pin(0, "d")[0]
    top.shapes(met1).insert(db.DBox(bar.left, bar.top + 0.1, bar.right, bar.top + 0.4))
    nets = {"a": pin(0, "d") + pin(1, "d")}
    with pytest.raises(RoutingError, match=r"nets a and \(fixed metal\) are closer"):
        route(layout, top, nets, keepouts)
    assert top.shapes(layout.layer(*kit.layer("via"))).is_empty()
    assert top.shapes(layout.layer(*kit.layer("met2"))).is_empty()


def test_vias_on_neighbouring_bars_keep_apart():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    device = stub(layout, "tight", width=1.2, bar=0.32, gap=0.14)
    for x in (0, 3):
        top.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(db.DVector(x, 0))))
    pin = {t: [b, b.moved(db.DVector(3, 0))] for t, (b,) in device.pins.items()}
    nets = {"gate": pin["g"], "source": pin["s"], "drain": pin["d"]}
    keepouts = [device.keepout, device.keepout.moved(db.DVector(3, 0))]
    result = route(layout, top, nets, keepouts)

    assert spacing_errors(owned(result, nets)) == []
    assert connectivity_errors(flat(layout, top), nets) == []
    cuts = [(name, b) for name, layers in result.shapes.items() for b in layers["via1"]]
    for i, (first, a) in enumerate(cuts):
        for second, b in cuts[i + 1:]:
            if first != second:
                gap = max(b.left - a.right, a.left - b.right, b.bottom - a.top, a.bottom - b.top)
                assert gap >= VIA_SPACE - 1e-9


@pytest.mark.xfail(strict=True, raises=RoutingError,
                   reason="a wide net keeps its full width over a device, so a 1 um supply on the middle bar "
                          "of a narrow device covers the via spots of the bar above or below it")
def test_wide_supply_on_middle_bar_of_narrow_device():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    device = stub(layout, "narrow", width=1.4)
    for x in (0, 4):
        top.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(db.DVector(x, 0))))
    pin = {t: [b, b.moved(db.DVector(4, 0))] for t, (b,) in device.pins.items()}
    nets = {"vss": pin["s"], "gate": pin["g"], "drain": pin["d"]}
    route(layout, top, nets, [device.keepout, device.keepout.moved(db.DVector(4, 0))], widths={"vss": 1.0})
