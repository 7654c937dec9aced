import itertools

import klayout.db as db

from dhora.layout.rules import (M1_AREA, M2_AREA, METAL_HOLE_AREA, METAL_SPACE, METAL_WIDTH, VIA1, VIA1_ENC, VIA1_SPACE,
                                WIDE_METAL, WIDE_SPACE)

LAYERS = ("met1", "met2", "via1")
MET_AREA = {"met1": M1_AREA, "met2": M2_AREA}


def _um(value_nm):
    return f"{value_nm / 1000:g}"


def _region(items, dbu):
    if isinstance(items, db.Region):
        return items.merged()
    region = db.Region()
    for item in items:
        if isinstance(item, db.DBox):
            region.insert(db.Box(int(round(item.left / dbu)), int(round(item.bottom / dbu)),
                                 int(round(item.right / dbu)), int(round(item.top / dbu))))
        elif isinstance(item, tuple):
            region.insert(db.Box(*item))
        else:
            region.insert(item)
    return region.merged()


def _owner_name(owner):
    return "(fixed metal)" if owner is None else owner


def _point(box, dbu):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"


def _where(pairs, dbu):
    return _point(next(iter(pairs.each())).bbox(), dbu)


def spacing_errors(owned, dbu=0.001):
    """Shorts and spacing errors between owners, and notches or narrow metal within one owner.

    owned maps an owner (a net name, or None for metal that no net claims) to
    {layer: DBoxes in um, boxes or a Region in database units} for met1, met2 and via1.
    Pairs of unclaimed metal are not compared with each other.
    """
    scale = 0.001 / dbu
    errors = []
    rules = {"met1": (METAL_SPACE, METAL_WIDTH), "met2": (METAL_SPACE, METAL_WIDTH), "via1": (VIA1_SPACE, VIA1)}
    unknown = {layer for shapes in owned.values() for layer in shapes} - set(rules)
    if unknown:
        raise ValueError(f"unknown layers: {', '.join(sorted(unknown))}")
    half_wide = int(round(WIDE_METAL * scale / 2))
    wide_space = int(round(WIDE_SPACE * scale))
    for layer, (space_nm, width_nm) in rules.items():
        space = int(round(space_nm * scale))
        width = int(round(width_nm * scale))
        regions = {owner: _region(shapes.get(layer, []), dbu) for owner, shapes in owned.items()}
        regions = {owner: region for owner, region in regions.items() if not region.is_empty()}
        names = sorted(regions, key=lambda o: (o is None, o or ""))

        for owner in names:
            if owner is None:
                continue
            region = regions[owner]
            notches = region.space_check(space)
            if not notches.is_empty():
                errors.append(f"{layer}: net {owner} has metal closer than {_um(space_nm)} um to itself "
                              f"at {_where(notches, dbu)}")
            narrow = region.width_check(width)
            if not narrow.is_empty():
                errors.append(f"{layer}: net {owner} is narrower than {_um(width_nm)} um at {_where(narrow, dbu)}")
            if layer == "via1":
                for polygon in region.each():
                    box = polygon.bbox()
                    if not polygon.is_box() or box.width() != width or box.height() != width:
                        errors.append(f"via1: net {owner} has a cut that is not a {_um(VIA1)} um square "
                                      f"at {_point(box, dbu)}")
                continue
            least = MET_AREA[layer] * scale ** 2
            for polygon in region.each():
                place = _point(polygon.bbox(), dbu)
                if polygon.area() < least:
                    errors.append(f"{layer}: net {owner} has a piece under {MET_AREA[layer] / 1e6:g} um2 at {place}")
                for hole in range(polygon.holes()):
                    if db.Polygon(list(polygon.each_point_hole(hole))).area() < METAL_HOLE_AREA * scale ** 2:
                        errors.append(f"{layer}: net {owner} encloses a hole under {METAL_HOLE_AREA / 1e6:g} um2 "
                                      f"near {place}")

        wide = {}
        if layer != "via1":
            for owner in names:
                opened = regions[owner].sized(-half_wide + 1).sized(half_wide - 1)
                wide[owner] = regions[owner].interacting(opened) if not opened.is_empty() else db.Region()

        for first, second in itertools.combinations(names, 2):
            if first is None and second is None:
                continue
            a, b = regions[first], regions[second]
            gap = space
            if layer != "via1" and (not wide[first].is_empty() or not wide[second].is_empty()):
                gap = wide_space
            reach = a.bbox().enlarged(gap, gap)
            if not reach.overlaps(b.bbox()) and not reach.touches(b.bbox()):
                continue
            label = f"{layer}: nets {_owner_name(first)} and {_owner_name(second)}"
            touching = a.interacting(b)
            if not touching.is_empty():
                shared = touching & b
                errors.append(f"{label} touch (short) near {_point((shared if not shared.is_empty() else touching).bbox(), dbu)}")
                continue
            close = a.separation_check(b, space)
            if not close.is_empty():
                errors.append(f"{label} are closer than {_um(space_nm)} um at {_where(close, dbu)}")
                continue
            if gap != space:
                wide_close = wide[first].separation_check(b, gap) + a.separation_check(wide[second], gap)
                if not wide_close.is_empty():
                    errors.append(f"{label} are closer than {_um(WIDE_SPACE)} um to wide metal "
                                  f"at {_where(wide_close, dbu)}")
    return errors


def connectivity_errors(layers, pins, dbu=0.001):
    """Nets in more than one piece, shorted nets and unlanded pins, on met1, via1 and met2.

    layers maps met1, met2 and via1 to all their shapes (DBoxes in um, boxes or a Region in
    database units). pins maps a net name to its met1 pin boxes (DBox in um, or Box).
    """
    missing = set(LAYERS) - set(layers)
    if missing:
        raise ValueError(f"layers missing: {', '.join(sorted(missing))}")
    met1 = list(_region(layers["met1"], dbu).each())
    met2 = list(_region(layers["met2"], dbu).each())
    cuts = list(_region(layers["via1"], dbu).each())
    parent = list(range(len(met1) + len(met2)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    errors = []
    for cut in cuts:
        box = cut.bbox()
        below = [i for i, p in enumerate(met1) if p.bbox().overlaps(box) and p.touches(box)]
        above = [len(met1) + i for i, p in enumerate(met2) if p.bbox().overlaps(box) and p.touches(box)]
        if not below or not above:
            errors.append(f"via1 at {_point(box, dbu)} does not join met1 to met2")
            continue
        for other in below[1:] + above:
            parent[find(other)] = find(below[0])

    home = {}
    for net in sorted(pins):
        roots = set()
        for pin in pins[net]:
            if isinstance(pin, db.DBox):
                pin = db.Box(int(round(pin.left / dbu)), int(round(pin.bottom / dbu)),
                             int(round(pin.right / dbu)), int(round(pin.top / dbu)))
            hits = [i for i, p in enumerate(met1) if p.touches(pin)]
            if not hits:
                errors.append(f"net {net}: pin at {_point(pin, dbu)} has no met1")
                continue
            roots.update(find(i) for i in hits)
        if len(roots) > 1:
            errors.append(f"net {net} is in {len(roots)} pieces")
        for root in roots:
            if root in home and home[root] != net:
                errors.append(f"nets {home[root]} and {net} are shorted")
            home.setdefault(root, net)
    return errors


def wiring_errors(routed, pin_metal, fixed, keepouts, pins, dbu=0.001):
    """Every error of a routing result before it is drawn, as one list of messages.

    routed maps a net to {layer: boxes in database units} that the router adds, pin_metal a
    net to the Region of met1 that it owned before routing (its pins and metal touching
    them), fixed a layer to the Region of metal already in the cell, keepouts is a list of
    boxes and pins maps a net to its pin boxes. Beyond spacing_errors and
    connectivity_errors, routed met1 must stay out of every keep-out, except within the
    metal spacing of its own pins, and every via1 cut needs VIA1_ENC of both metals.
    """
    scale = 0.001 / dbu
    empty = {layer: [] for layer in LAYERS}
    owned = {}
    for name in pins:
        shapes = routed.get(name) or empty
        owned[name] = {
            "met1": _region(shapes["met1"], dbu) + pin_metal.get(name, db.Region()),
            "met2": _region(shapes["met2"], dbu),
            "via1": _region(shapes["via1"], dbu),
        }
    claimed = db.Region()
    for region in pin_metal.values():
        claimed += region
    owned[None] = {
        "met1": fixed["met1"] - claimed,
        "met2": fixed["met2"].dup(),
        "via1": fixed["via1"].dup(),
    }
    errors = spacing_errors(owned, dbu)
    every = {layer: sum((shapes[layer] for shapes in owned.values()), db.Region()) for layer in LAYERS}
    errors += connectivity_errors(every, pins, dbu)

    keepout_region = _region(list(keepouts), dbu)
    space = int(round(METAL_SPACE * scale))
    enclosure = int(round(VIA1_ENC * scale))
    for name in pins:
        shapes = routed.get(name)
        if not shapes:
            continue
        wires = _region(shapes["met1"], dbu) - pin_metal.get(name, db.Region()).sized(space)
        inside = wires & keepout_region
        if not inside.is_empty():
            errors.append(f"met1: net {name} enters a keep-out at {_point(inside.bbox(), dbu)}")
        for cut in _region(shapes["via1"], dbu).each():
            grown = db.Region(cut.bbox().enlarged(enclosure, enclosure))
            for layer in ("met1", "met2"):
                if not (grown - owned[name][layer]).is_empty():
                    errors.append(f"via1: net {name} cut at {_point(cut.bbox(), dbu)} lacks {layer} enclosure")
    return errors
