from pathlib import Path

import klayout.db as db

from dhora import kit
from dhora.layout import devices, passives
from dhora.layout.place import Placement, insert, place_common_centroid, place_rows
from dhora.layout.route import route

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
BUILD = Path("build/gds")

ALIASES = {"ref": "bias_ref", "bias_ref": "bias_ref"}


class BlockError(RuntimeError):
    pass


def _save_options():
    # no time stamps, so that the same source always gives the same GDS
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    return options


def _ringed(layout, name, placements, kind):
    """Close a tap ring round placements; returns the group with the ring as its last member."""
    inner = db.DBox()
    for placement in placements:
        inner += placement.keepout
    ring = devices.tap_ring(layout, inner, kind, name=f"{name}_ring")
    keepout = ring.keepout
    return placements + [Placement(f"{name}_ring", ring, keepout.left, keepout.bottom)]


def _row(placements, gap=0.0, x=0.0, y=0.0, centred=False):
    """Placements side by side at `gap` um between keep-outs, bottoms or centres aligned."""
    tallest = max(device.keepout.height() for _, device in placements)
    laid = []
    for name, device in placements:
        lift = (tallest - device.keepout.height()) / 2 if centred else 0.0
        laid.append(Placement(name, device, round(x, 3), round(y + lift, 3)))
        x += device.keepout.width() + gap
    return laid


def _mirrored_row(pairs, gap=0.0):
    """A row symmetric about its centre: pairs of (name, Device), outermost first."""
    order = [p for p, _ in pairs] + [q for _, q in reversed(pairs)]
    return _row(order, gap, centred=True)


# bias_ref

# core mirror and its outputs, one row of equal pfet units, all centroids at the middle:
# A = MP1, B = MP2, C = MP3, E = MP4, F = MP5 (IBIAS, five times the core)
MIRROR_PATTERN = "FFFFFCEABBAECFFFFF"
MIRROR_MEMBERS = {"A": "MP1", "B": "MP2", "C": "MP3", "E": "MP4", "F": "MP5"}


def bias_ref_groups():
    return {
        "core_mirror": {"members": list("ABCEF"), "guard_ring": True},
        "composite_pair": {"members": ["MN3", "MN2"], "guard_ring": True},
    }


def build_bias_ref(out=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bias_ref")

    # pfet mirror row
    unit = devices.mos(layout, PFET, 1.0, 4.0, 1, name="pfet_w1_l4")
    mirror = place_common_centroid({letter: unit for letter in MIRROR_MEMBERS}, MIRROR_PATTERN,
                                   unit.keepout.width(), group="core_mirror")
    for placement in mirror:
        index = int(placement.name[len("core_mirror_") + 1:])
        placement.name = f"{MIRROR_MEMBERS[placement.member]}{'abcdefghij'[index]}"
    startup_pull = devices.mos(layout, PFET, 0.42, 20.0, 1, name="pfet_w0p42_l20")
    right = max(p.keepout.right for p in mirror)
    pfets = mirror + [Placement("MP6", startup_pull, right, 0.0)]
    pfets = _ringed(layout, "pfets", pfets, "n")

    # nfets: core sink, composite pair in MN3 MN2 MN2 MN3 order, start-up
    sink = devices.mos(layout, NFET, 5.0, 1.0, 4, name="nfet_w5_l1_f4")
    upper = devices.mos(layout, NFET, 1.5, 1.0, 1, name="nfet_w1p5_l1")
    lower = devices.mos(layout, NFET, 0.42, 10.5, 1, name="nfet_w0p42_l10p5")
    detect = devices.mos(layout, NFET, 4.0, 1.0, 1, name="nfet_w4_l1")
    inject = devices.mos(layout, NFET, 0.42, 1.0, 1, name="nfet_w0p42_l1")
    pair = _mirrored_row([(("MN3a", upper), ("MN3b", upper)), (("MN2a", lower), ("MN2b", lower))])
    for placement in pair:
        placement.group, placement.member = "composite_pair", placement.name[:3]
    offset = sink.keepout.width()
    pair = [Placement(p.name, p.device, round(p.x + offset, 3), p.y, p.orientation, p.group, p.member) for p in pair]
    x = max(p.keepout.right for p in pair)
    nfets = [Placement("MN1", sink, 0.0, 0.0)] + pair
    nfets += _row([("MN6", detect), ("MS1", inject)], x=x)
    nfets = _ringed(layout, "nfets", nfets, "p")

    # junctions and the core resistor
    junctions = [(f"Q{n}", devices.pnp(layout, "W3p40L3p40", name="pnp_w3p40")) for n in (1, 2, 3)]
    resistor = passives.res_series(layout, 0.35, 35.0, 2, name="xres_core")
    bottom = _row(junctions)
    resistor_group = _ringed(layout, "rb", [Placement("RB", resistor, max(p.keepout.right for p in bottom) + 1.0, 0.0)], "p")
    bottom = bottom + resistor_group

    nets = {
        "VIN": [(f"MP{m}{s}", "s") for m, n in (("1", 2), ("2", 2), ("3", 2), ("4", 2), ("5", 10)) for s in "abcdefghij"[:n]]
               + [("MP6", "s"), ("MN3a", "d"), ("MN3b", "d"), ("pfets_ring", "b")],
        "VSS": [("nfets_ring", "b"), ("rb_ring", "b"), ("Q1", "c"), ("Q2", "c"), ("Q3", "c"), ("Q1", "b"), ("Q2", "b"),
                ("RB", "r1")]
               + [(name, "s") for name in ("MN2a", "MN2b", "MN6", "MS1")],
        "a": [(f"MP{m}{s}", "g") for m, n in (("1", 2), ("2", 2), ("3", 2), ("4", 2), ("5", 10)) for s in "abcdefghij"[:n]]
             + [("MP1a", "d"), ("MP1b", "d"), ("MN1", "d"), ("MS1", "d")],
        "x": [("MP2a", "d"), ("MP2b", "d"), ("MN1", "g"), ("Q1", "e"), ("MN6", "g")],
        "r": [("MN1", "s"), ("RB", "r0")],
        "e2": [("MP3a", "d"), ("MP3b", "d"), ("Q2", "e"), ("Q3", "b"), ("MN3a", "g"), ("MN3b", "g"),
               ("MN2a", "g"), ("MN2b", "g")],
        "V1": [("MP4a", "d"), ("MP4b", "d"), ("Q3", "e"), ("MP6", "g")],
        "VREF": [("MN3a", "s"), ("MN3b", "s"), ("MN2a", "d"), ("MN2b", "d")],
        "IBIAS": [(f"MP5{s}", "d") for s in "abcdefghij"],
        "s": [("MP6", "d"), ("MN6", "d"), ("MS1", "g")],
    }
    widths = {}
    plan = place_rows([[bottom], [nfets], [pfets]], nets=nets, widths=widths, gap=1.0, align="center")
    placed = {p.name: p for p in plan.placements}
    insert(top, plan.placements)

    pins = {}
    for net, terminals in nets.items():
        pins[net] = [box for name, terminal in terminals for box in placed[name].pins(terminal)]
    keepouts = [p.keepout for p in plan.placements if not p.name.endswith("_ring")]
    result = route(layout, top, pins, keepouts, widths)

    # port labels
    label = layout.layer(*kit.layer("met1.label"))
    pin_layer = layout.layer(*kit.layer("met1.pin"))
    for port in ("VIN", "VREF", "V1", "IBIAS", "VSS"):
        box = pins[port][0]
        top.shapes(pin_layer).insert(box)
        top.shapes(label).insert(db.DText(port, box.center().x, box.center().y))

    out = Path(out or BUILD / "bias_ref.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out), _save_options())
    return out


BUILDERS = {"bias_ref": build_bias_ref}
GROUPS = {"bias_ref": bias_ref_groups}


def _cell(name):
    cell = ALIASES.get(name)
    if cell is None:
        raise BlockError(f"no layout for {name!r}; known: {', '.join(sorted(ALIASES))}")
    return cell


def matched_groups(name):
    cell = _cell(name)
    return cell, GROUPS[cell]()


def build(name, out=None):
    return BUILDERS[_cell(name)](out)
