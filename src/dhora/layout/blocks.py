from pathlib import Path

import klayout.db as db

from dhora import kit
from dhora.layout import devices, passives
from dhora.layout.place import Placement, insert, place_common_centroid, place_rows
from dhora.layout.route import route
from dhora.sizing import ref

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


# bias_ref

# core mirror and its outputs, one row of equal pfet units, all centroids at the middle:
# A = MP1, B = MP2, C = MP3, E = MP4, F = MP5 (IBIAS)
MIRROR_PATTERN = "FFFFFCCEABBAECCFFFFF"
MIRROR_MEMBERS = {"A": "MP1", "B": "MP2", "C": "MP3", "E": "MP4", "F": "MP5"}

# composite pair, A = MN2 (series), B = MN3 (parallel)
COMPOSITE_PATTERN = "BABABABABAB"
COMPOSITE_MEMBERS = {"A": "MN2", "B": "MN3"}

# divider across e2, T = RT, B = RD, dummies at both ends
DIVIDER_PATTERN = "DTTTTTTBTBTTTTTTD"
DIVIDER_MEMBERS = {"T": "RT", "B": "RD"}

RB_SEGMENTS = 2


def bias_ref_groups():
    return {
        "core_mirror": {"members": list(MIRROR_MEMBERS), "guard_ring": True},
        "composite_pair": {"members": list(COMPOSITE_MEMBERS.values()), "guard_ring": True},
        "divider": {"members": list(DIVIDER_MEMBERS), "guard_ring": True},
    }


def _mos(layout, model, size):
    return devices.mos(layout, model, size.w, size.l, size.fingers)


def _counted(pattern, members, counts):
    """Refuse a pattern whose unit counts differ from the sizing."""
    for letter, member in members.items():
        if pattern.count(letter) != counts[member]:
            raise BlockError(f"pattern {pattern} has {pattern.count(letter)} units of {member}, "
                             f"the sizing {counts[member]}")


def _series(units, first, last, inner):
    """Nets of units in series from first to last: {net: [(instance, pin)]}.

    units are (instance, pin toward first, pin toward last); the inner nodes are those of ref.chain.
    """
    nets = {}
    for (instance, into, out), (a, b) in zip(units, ref.chain(first, last, len(units), inner)):
        nets.setdefault(a, []).append((instance, into))
        nets.setdefault(b, []).append((instance, out))
    return nets


def _meander(instance, prefixes):
    """Resistor units of one array joined alternately below and above, first entered from above."""
    return [(instance, prefix + ("r1" if k % 2 == 0 else "r0"), prefix + ("r0" if k % 2 == 0 else "r1"))
            for k, prefix in enumerate(prefixes)]


def _merge(*parts):
    nets = {}
    for part in parts:
        for net, pins in part.items():
            nets.setdefault(net, []).extend(pins)
    return nets


def build_bias_ref(out=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bias_ref")

    # pfets: mirror row, start-up pull and the MP7 stack
    _counted(MIRROR_PATTERN, MIRROR_MEMBERS, ref.MIRROR)
    unit = _mos(layout, ref.PFET, ref.MIRROR_UNIT)
    mirror = place_common_centroid({letter: unit for letter in MIRROR_MEMBERS}, MIRROR_PATTERN,
                                   unit.keepout.width(), group="core_mirror")
    for placement in mirror:
        index = int(placement.name[len("core_mirror_") + 1:])
        placement.name = f"{MIRROR_MEMBERS[placement.member]}{ref.UNIT_LETTERS[index]}"
    ix = _mos(layout, ref.PFET, ref.IX_UNIT)
    stack = [(f"MP7{ref.UNIT_LETTERS[n]}", ix) for n in range(ref.MP7_UNITS)]
    right = max(p.keepout.right for p in mirror)
    pfets = mirror + _row([("MP6", _mos(layout, ref.PFET, ref.MP6))] + stack, x=right)
    pfets = _ringed(layout, "pfets", pfets, "n")

    # composite pair in its own ring
    _counted(COMPOSITE_PATTERN, COMPOSITE_MEMBERS, {"MN2": ref.MN2_UNITS, "MN3": ref.MN3_UNITS})
    composite = _mos(layout, ref.NFET, ref.COMPOSITE_UNIT)
    pair = place_common_centroid({letter: composite for letter in COMPOSITE_MEMBERS}, COMPOSITE_PATTERN,
                                 composite.keepout.width(), group="composite_pair")
    for placement in pair:
        index = int(placement.name[len("composite_pair_") + 1:])
        placement.member = COMPOSITE_MEMBERS[placement.member]
        placement.name = f"{placement.member}{ref.UNIT_LETTERS[index]}"
    pair = _ringed(layout, "pair", pair, "p")

    # other nfets: core sink, MN4 stack, start-up
    diode = _mos(layout, ref.NFET, ref.DIODE_UNIT)
    nfets = _row([("MN1", _mos(layout, ref.NFET, ref.SINK))]
                 + [(f"MN4{ref.UNIT_LETTERS[n]}", diode) for n in range(ref.MN4_UNITS)]
                 + [("MN6", _mos(layout, ref.NFET, ref.MN6)), ("MS1", _mos(layout, ref.NFET, ref.MS1))])
    nfets = _ringed(layout, "nfets", nfets, "p")

    # junctions, the core resistor turned heads up, and the divider
    if passives.xhigh_model_width(ref.RT.model) != ref.DIVIDER_W or passives.xhigh_model_width(ref.RD.model) != ref.DIVIDER_W:
        raise BlockError(f"divider units of {ref.RT.model} and {ref.RD.model} differ from {ref.DIVIDER_W} um")
    pnp = devices.pnp(layout, ref.PNP.removeprefix(devices.PNP + "_"))
    junctions = _row([(f"Q{n}", pnp) for n in (1, 2, 3)])
    resistor = passives.res_series(layout, passives.xhigh_model_width(ref.RB.model), ref.RB.l, RB_SEGMENTS, name="xres_core")
    x = max(p.keepout.right for p in junctions) + 1.0
    core = _ringed(layout, "rb", [Placement("RB", resistor, x, 0.0, "MX")], "p")
    lengths = {"D": max(ref.RT.l, ref.RD.l), "T": ref.RT.l, "B": ref.RD.l}
    _counted(DIVIDER_PATTERN, DIVIDER_MEMBERS, {"RT": ref.RT_UNITS, "RD": ref.RD_UNITS})
    divider = passives.res_array(layout, ref.DIVIDER_W, lengths, DIVIDER_PATTERN, name="xres_divider",
                                 tie_dummies=True, group="divider")
    x = max(p.keepout.right for p in core) + 1.0
    bottom = junctions + core + [Placement("RDIV", divider, x, 0.0)]

    mirror_units = [p.name for p in mirror]
    mn2_units = [f"MN2{ref.UNIT_LETTERS[n]}" for n in range(ref.MN2_UNITS)]
    mn3_units = [f"MN3{ref.UNIT_LETTERS[n]}" for n in range(ref.MN3_UNITS)]
    mn4_units = [f"MN4{ref.UNIT_LETTERS[n]}" for n in range(ref.MN4_UNITS)]
    gates = mn2_units + mn3_units + mn4_units
    positions = {letter: [f"u{n}." for n, unit_letter in enumerate(DIVIDER_PATTERN) if unit_letter == letter]
                 for letter in DIVIDER_MEMBERS}

    def drains(member):
        return [(name, "d") for name in mirror_units if name.startswith(member)]

    nets = _merge(
        {
            "VIN": [(name, "s") for name in mirror_units] + [(name, "d") for name in mn3_units]
                   + [("MP6", "s"), ("pfets_ring", "b")],
            "VSS": [("nfets_ring", "b"), ("pair_ring", "b"), ("rb_ring", "b"), ("RDIV", "sub"),
                    ("Q1", "c"), ("Q2", "c"), ("Q3", "c"), ("Q1", "b"), ("Q2", "b"), ("RB", "r1"),
                    ("MN6", "s"), ("MS1", "s")],
            "a": [(name, "g") for name in mirror_units + [p for p, _ in stack]] + drains("MP1")
                 + [("MN1", "d"), ("MS1", "d")],
            "x": drains("MP2") + [("MN1", "g"), ("Q1", "e"), ("MN6", "g")],
            "r": [("MN1", "s"), ("RB", "r0")],
            "e2": drains("MP3") + [("Q2", "e"), ("Q3", "b")],
            "V1": drains("MP4") + [("Q3", "e"), ("MP6", "g")],
            "VREF": [(name, "s") for name in mn3_units],
            "IBIAS": drains("MP5"),
            "s": [("MP6", "d"), ("MN6", "d"), ("MS1", "g")],
            "g": [(name, "g") for name in gates],
        },
        _series([(name, "s", "d") for name in mn2_units], "t", "VREF", "c"),
        _series([(name, "d", "s") for name in mn4_units], "g", "t", "h"),
        _series([(name, "d", "s") for name, _ in stack], "g", "VIN", "k"),
        _series(_meander("RDIV", positions["T"]), "e2", "t", "d"),
        _series(_meander("RDIV", positions["B"]), "t", "VSS", "b"),
    )
    widths = {}
    plan = place_rows([[bottom], [pair], [nfets, pfets]], nets=nets, widths=widths, gap=1.0, align="center")
    placed = {p.name: p for p in plan.placements}
    insert(top, plan.placements)

    pins = {}
    for net, terminals in nets.items():
        pins[net] = [box for name, terminal in terminals for box in placed[name].pins(terminal)]
    keepouts = [p.keepout for p in plan.placements if not p.name.endswith("_ring")]
    route(layout, top, pins, keepouts, widths)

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
