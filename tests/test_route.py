import klayout.db as db
import pytest

from dhora import kit
from dhora.layout import devices
from dhora.layout.device import Device
from dhora.layout.place import insert, place_rows
from dhora.layout.route import MET2, Net, RoutingError, TrackGrid, route, search
from dhora.layout.route_checks import connectivity_errors, spacing_errors, wiring_errors
from dhora.layout.rules import METAL_SPACE, TRACK_CLEARANCE, TRACK_PITCH, VIA1, VIA1_PAD, VIA1_SPACE

LAYERS = (("met1", "met1"), ("met2", "met2"), ("via1", "via"))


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


def block(places, width=3.0):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    placed = []
    device = stub(layout, "unit", width)
    for x, y in places:
        top.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(db.DVector(x, y))))
        placed.append(db.DVector(x, y))

    def pin(number, terminal):
        return [box.moved(placed[number]) for box in device.pins[terminal]]

    keepouts = [device.keepout.moved(offset) for offset in placed]
    return layout, top, pin, keepouts


def flat(layout, top):
    return {name: db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(kit_name)))).merged()
            for name, kit_name in LAYERS}


def nm(box):
    return db.Box(round(box.left * 1000), round(box.bottom * 1000), round(box.right * 1000), round(box.top * 1000))


def region(boxes):
    return db.Region([nm(box) for box in boxes]).merged()


def routed_block(places, nets_of, widths=None, width=3.0):
    """A stub block routed without drawing, with the inputs of wiring_errors for its result."""
    layout, top, pin, keepouts = block(places, width)
    nets = nets_of(pin)
    result = route(layout, top, nets, keepouts, widths=widths, draw=False)
    routed = {name: {layer: list(boxes) for layer, boxes in layers.items()} for name, layers in result.shapes.items()}
    pin_metal = {name: region(boxes) for name, boxes in nets.items()}
    return result, [routed, pin_metal, flat(layout, top), keepouts, nets]


def crossing(pin):
    return {"left_up": pin(0, "d") + pin(3, "g"), "right_up": pin(1, "d") + pin(2, "g")}


SQUARE = [(0, 0), (6, 0), (0, 5), (6, 5)]


# routing

def test_crossing_nets_route_apart():
    layout, top, pin, keepouts = block(SQUARE)
    nets = crossing(pin)
    before = flat(layout, top)
    result = route(layout, top, nets, keepouts)

    assert result.vias["left_up"] >= 4 and result.vias["right_up"] >= 4
    assert result.length["left_up"] > 0 and sorted(result.order) == ["left_up", "right_up"]
    drawn = flat(layout, top)
    for layer in ("met1", "met2", "via1"):
        added = region([box for layers in result.shapes.values() for box in layers[layer]])
        assert (drawn[layer] ^ (before[layer] + added).merged()).is_empty(), layer


def test_many_nets_route_with_a_wide_supply():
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

    assert result.order[0] == "vss"
    supply = region(result.shapes["vss"]["met2"])
    assert not supply.sized(-245).is_empty()
    over_devices = supply & region(keepouts)
    assert not over_devices.is_empty()
    assert over_devices.sized(-VIA1_PAD // 2 - 1).is_empty()


def test_routing_is_repeatable():
    def once():
        layout, top, pin, keepouts = block(SQUARE)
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
    ({"a": "pins"}, {"a": 0.135}, "at least"),
    ({"a": "pins"}, {"a": 0.155}, "multiple"),
    ({"a": "pins"}, {"b": 0.3}, "unknown nets"),
    ({"a": "pins"}, {"a": 3.0}, "wide-metal"),
])
def test_bad_net_input_raises(nets, widths, message):
    layout, top, pin, keepouts = block([(0, 0), (6, 0)])
    nets = {name: (pin(0, "d") + pin(1, "d") if pins == "pins" else pins) for name, pins in nets.items()}
    with pytest.raises(RoutingError, match=message):
        route(layout, top, nets, keepouts, widths=widths)


@pytest.mark.parametrize("width", [0.14, 2.99])
def test_width_at_the_limits_routes(width):
    layout, top, pin, keepouts = block([(0, 0), (8, 0)])
    result = route(layout, top, {"a": pin(0, "d") + pin(1, "d")}, keepouts, widths={"a": width}, margin=5)
    assert result.vias["a"] >= 2


def test_off_grid_pin_raises():
    layout, top, pin, keepouts = block([(0, 0)])
    with pytest.raises(RoutingError, match="off the"):
        route(layout, top, {"a": [db.DBox(0.2, 0.2, 2.8, 0.492)]}, keepouts)


def test_other_database_unit_raises():
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("top")
    with pytest.raises(RoutingError, match="dbu"):
        route(layout, top, {"a": [db.DBox(0, 0, 1, 0.3)]}, [])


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


def test_vias_on_neighbouring_bars_of_tight_devices():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    device = stub(layout, "tight", width=1.2, bar=0.32, gap=0.14)
    for x in (0, 3):
        top.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(db.DVector(x, 0))))
    pin = {t: [b, b.moved(db.DVector(3, 0))] for t, (b,) in device.pins.items()}
    nets = {"gate": pin["g"], "source": pin["s"], "drain": pin["d"]}
    result = route(layout, top, nets, [device.keepout, device.keepout.moved(db.DVector(3, 0))])
    assert all(result.vias[name] >= 2 for name in nets)


# wide nets on small devices

def narrow_pair(layout, width):
    top = layout.create_cell("top")
    device = stub(layout, "narrow", width=1.4)
    for x in (0, 4):
        top.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(db.DVector(x, 0))))
    pin = {t: [b, b.moved(db.DVector(4, 0))] for t, (b,) in device.pins.items()}
    return top, pin, [device.keepout, device.keepout.moved(db.DVector(4, 0))]


@pytest.mark.parametrize("width", [0.5, 1.0, 2.0])
def test_wide_supply_on_middle_bar_of_narrow_device(layout, width):
    top, pin, keepouts = narrow_pair(layout, width)
    nets = {"vss": pin["s"], "gate": pin["g"], "drain": pin["d"]}
    result = route(layout, top, nets, keepouts, widths={"vss": width})

    supply = region(result.shapes["vss"]["met2"])
    assert (supply & region(keepouts)).sized(-VIA1_PAD // 2 - 1).is_empty()
    assert not supply.sized(5 - round(width * 500)).is_empty()
    cuts = region(result.shapes["vss"]["via1"]) & region(pin["s"])
    assert cuts.count() >= 2 and all(cut.bbox().width() == VIA1 for cut in cuts.each())


def real_block(layout, rows, pins, widths):
    top = layout.create_cell("top")
    plan = place_rows(rows, pins, widths=widths, gap=0.0)
    insert(top, plan.placements)
    placed = {p.name: p for p in plan.placements}
    nets = {net: [box for name, terminal in ends for box in placed[name].pins(terminal)] for net, ends in pins.items()}
    keepouts = [p.keepout for p in plan.placements]
    return route(layout, top, nets, keepouts, widths=widths), keepouts


AMPLIFIER_PINS = {
    "x": [("m1", "d"), ("m4", "d"), ("m4", "g"), ("m5", "g")],
    "out": [("m2", "d"), ("m5", "d")],
    "tail": [("m1", "s"), ("m2", "s"), ("m3", "d")],
    "vss": [("m3", "s"), ("tp", "b")],
    "vdd": [("m4", "s"), ("m5", "s"), ("tn", "b")],
}


def amplifier_rows(layout, w, l):
    nfet = devices.mos(layout, devices.NFET, w, l, 1, name="n1")
    tail = devices.mos(layout, devices.NFET, w, l, 2, name="n2")
    pfet = devices.mos(layout, devices.PFET, w, l, 1, name="p1")
    return [[("m3", tail), ("tp", devices.tap(layout, "p"))], [("m1", nfet), ("m2", nfet)],
            [("m4", pfet), ("m5", pfet), ("tn", devices.tap(layout, "n"))]]


@pytest.mark.parametrize("w, supply", [(2.0, 0.3), (2.0, 0.7), (2.0, 1.0), (4.0, 0.7)])
def test_real_devices_on_wide_supplies(layout, w, supply):
    result, keepouts = real_block(layout, amplifier_rows(layout, w, 0.5), AMPLIFIER_PINS, {"vdd": supply, "vss": supply})
    for name in ("vdd", "vss"):
        metal = region(result.shapes[name]["met2"])
        assert (metal & region(keepouts)).sized(-VIA1_PAD // 2 - 1).is_empty()
        if supply > VIA1_PAD / 1000:
            assert not metal.sized(5 - round(supply * 500)).is_empty(), name


@pytest.mark.parametrize("width", [0.5, 2.0])
def test_wide_net_reaches_a_small_pfet_gate(layout, width):
    rows = [[("mn", devices.mos(layout, devices.NFET, 2.0, 0.5, 1, name="n"))],
            [("mp", devices.mos(layout, devices.PFET, 5.0, 0.35, 1, name="p")), ("tn", devices.tap(layout, "n"))]]
    pins = {"g": [("mp", "g"), ("mn", "d")], "vdd": [("mp", "s"), ("tn", "b")]}
    result, _ = real_block(layout, rows, pins, {"g": width})
    assert result.vias["g"] >= 2


@pytest.mark.parametrize("length, width", [(135, 320), (140, 500), (460, 500)])
def test_short_step_of_a_wide_net_is_narrowed(length, width):
    net = Net("vss", 500, [[(0, 0, 2000, 300)]])
    grid = TrackGrid([net], [(5000, 5000, 6000, 6000)], margin=1)
    grid.xs, grid.ys = [1000], [0, length]
    box = grid.wire(net, MET2, (MET2, 0, 0), (MET2, 0, 1))
    assert box == (1000 - width // 2, 0, 1000 + width // 2, length)


@pytest.mark.parametrize("keepout, width", [((1250, 300, 2000, 900), 500), ((1245, 300, 2000, 900), 320)])
def test_wide_net_narrows_over_a_keepout(keepout, width):
    net = Net("vss", 500, [[(0, 0, 2000, 300)]])
    grid = TrackGrid([net], [keepout], margin=1)
    grid.xs, grid.ys = [1000], [0, 460]
    assert grid.wire(net, MET2, (MET2, 0, 0), (MET2, 0, 1))[2] - 1000 == width // 2


# the search

def line_graph(count, blocked=()):
    """Nodes 0 to count - 1 on a line, each step of cost 1, and a step of cost 10 from the first to the last."""
    def neighbours(node):
        for step in (node - 1, node + 1):
            if 0 <= step < count:
                yield step, 1
        if node == 0:
            yield count - 1, 10

    def free(a, b):
        return (a, b) not in blocked and (b, a) not in blocked

    return neighbours, free


@pytest.mark.parametrize("ends", [{3: 0, 5: 5}, {5: 0, 3: 5}])
def test_search_takes_the_least_total(ends):
    neighbours, free = line_graph(6)
    path = search({0: 0}, ends.get, neighbours, free, lambda node: 0)
    cheaper = min(ends, key=lambda node: node + ends[node])
    assert path == list(range(cheaper + 1))


def test_search_goes_round_a_refused_step():
    neighbours, free = line_graph(6, blocked={(2, 3)})
    path = search({0: 0}, {4: 0}.get, neighbours, free, lambda node: 0)
    assert path == [0, 5, 4]


def test_search_without_a_way_gives_none():
    neighbours, free = line_graph(6, blocked={(2, 3), (0, 5)})
    assert search({0: 0}, {4: 0}.get, neighbours, free, lambda node: 0) is None


@pytest.mark.parametrize("sources", [{0: 0, 5: 2}, {5: 2, 0: 0}])
def test_search_starts_from_the_cheaper_source(sources):
    neighbours, free = line_graph(6)
    assert search(sources, {4: 0}.get, neighbours, free, lambda node: 0) == [5, 4]
    assert search({0: 0, 5: 6}, {4: 0}.get, neighbours, free, lambda node: 0) == [0, 1, 2, 3, 4]


# the route checks on planted errors

def test_planted_short_and_gap_in_a_routed_result():
    result, inputs = routed_block(SQUARE, crossing)
    assert wiring_errors(*inputs) == []
    routed = inputs[0]
    wire = max(routed["right_up"]["met2"], key=lambda b: b.height())
    routed["left_up"]["met2"].append(db.DBox(wire.right + 0.135, wire.bottom, wire.right + 0.5, wire.top))
    errors = wiring_errors(*inputs)
    assert any("met2: nets left_up and right_up are closer than 0.14 um" in e for e in errors)
    routed["left_up"]["met2"][-1] = db.DBox(wire.right, wire.bottom, wire.right + 0.5, wire.top)
    errors = wiring_errors(*inputs)
    assert any("met2: nets left_up and right_up touch (short)" in e for e in errors)
    assert "nets left_up and right_up are shorted" in errors


def test_planted_cut_too_near_another_net():
    result, inputs = routed_block(SQUARE, crossing)
    routed = inputs[0]
    cut = routed["right_up"]["via1"][0]
    for gap, flagged in ((0.17, False), (0.165, True)):
        routed["left_up"]["via1"].append(db.DBox(cut.right + gap, cut.bottom, cut.right + gap + 0.15, cut.top))
        errors = wiring_errors(*inputs)
        assert any("via1: nets left_up and right_up are closer than 0.17 um" in e for e in errors) == flagged
        routed["left_up"]["via1"].pop()


def plain_inputs(routed_met1=(), cuts=(), met1=(), met2=(), keepouts=(), pin=db.DBox(0, 0, 2, 0.3)):
    routed = {"a": {"met1": list(routed_met1) + list(met1), "met2": list(met2), "via1": list(cuts)}}
    fixed = {"met1": region([pin]), "met2": db.Region(), "via1": db.Region()}
    return routed, {"a": region([pin])}, fixed, list(keepouts), {"a": [pin]}


@pytest.mark.parametrize("top, flagged", [(1.0, False), (1.005, True)])
def test_met1_entering_a_keepout(top, flagged):
    keepout = db.DBox(5, -1, 7, top)
    wire = db.DBox(5, 1, 7, 1.3)
    errors = wiring_errors(*plain_inputs(routed_met1=[wire], keepouts=[keepout]))
    assert any("met1: net a enters a keep-out" in e for e in errors) == flagged
    pad = [db.DBox(1.8, 0, 2.4, 0.3)]
    assert not any("keep-out" in e for e in wiring_errors(*plain_inputs(routed_met1=pad, keepouts=[db.DBox(0, -1, 2.14, 1)])))
    errors = wiring_errors(*plain_inputs(routed_met1=pad, keepouts=[db.DBox(0, -1, 2.145, 1)]))
    assert any("met1: net a enters a keep-out" in e for e in errors)


@pytest.mark.parametrize("layer, enclosure, flagged", [
    ("met1", 0.055, False), ("met1", 0.05, True), ("met2", 0.055, False), ("met2", 0.05, True),
])
def test_via_enclosure(layer, enclosure, flagged):
    cut = db.DBox(3.0, 0.075, 3.15, 0.225)
    pads = {"met1": cut.enlarged(0.085, 0.085), "met2": cut.enlarged(0.085, 0.085)}
    pads[layer] = cut.enlarged(enclosure, 0.085)
    errors = wiring_errors(*plain_inputs(cuts=[cut], met1=[pads["met1"]], met2=[pads["met2"]]))
    assert any(f"lacks {layer} enclosure" in e for e in errors) == flagged


@pytest.mark.parametrize("size, flagged", [((0.15, 0.15), False), ((0.15, 0.155), True), ((0.155, 0.15), True)])
def test_via_cut_must_be_a_square(size, flagged):
    cut = db.DBox(0, 0, *size)
    errors = spacing_errors({"a": {"via1": [cut]}})
    assert any("not a 0.15 um square" in e for e in errors) == flagged


# the track pitch

@pytest.mark.parametrize("shrink, flagged", [(0, False), (5, True)])
def test_track_pitch_keeps_pads_of_two_nets_apart(shrink, flagged):
    pitch = (TRACK_PITCH - shrink) / 1000
    pad = VIA1_PAD / 1000
    for dx, dy in ((pitch, 0), (0, pitch)):
        shapes = {"a": {"met2": [db.DBox(0, 0, pad, pad)]}, "b": {"met2": [db.DBox(dx, dy, dx + pad, dy + pad)]}}
        errors = spacing_errors(shapes)
        assert (errors != []) == flagged
        if flagged:
            assert "closer than 0.14 um" in errors[0]
        cuts = {name: {"via1": [box.enlarged(-0.085, -0.085)]} for name, box in
                (("a", db.DBox(0, 0, pad, pad)), ("b", db.DBox(dx, dy, dx + pad, dy + pad)))}
        assert spacing_errors(cuts) == []


@pytest.mark.parametrize("shrink, flagged", [(0, False), (5, True)])
def test_track_clearance_keeps_a_pad_off_fixed_metal(shrink, flagged):
    centre = (TRACK_CLEARANCE - shrink) / 1000
    half = VIA1_PAD / 2000
    shapes = {None: {"met1": [db.DBox(-1, -1, 0, 1)]}, "a": {"met1": [db.DBox(centre - half, -half, centre + half, half)]}}
    assert (spacing_errors(shapes) != []) == flagged


# spacing check

def two(layer, gap, first="a", second="b", size=1.0):
    return {first: {layer: [db.DBox(0, 0, size, size)]}, second: {layer: [db.DBox(size + gap, 0, 2 * size + gap, size)]}}


@pytest.mark.parametrize("layer, space", [("met1", METAL_SPACE), ("met2", METAL_SPACE), ("via1", VIA1_SPACE)])
def test_spacing_limit(layer, space):
    size = 0.15 if layer == "via1" else 1.0
    space = space / 1000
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
