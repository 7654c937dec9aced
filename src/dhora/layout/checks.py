import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dhora import kit
from dhora.layout.device import GRID
from dhora.layout.devices import ring_holes
from dhora.layout.place import UNIT_PROPERTY

DUMMY = "D"
TOLERANCE = 1e-6

# A guard ring's hole may lie at most this far (um) outside the group's outermost unit on
# any side. The generators draw it under 1.5 um away; a ring farther out holds other devices.
RING_REACH = 2.0

RING_NAMES = {"p": "p+ ring in the substrate", "n": "n+ ring in n-well"}


class LayoutCheckError(RuntimeError):
    pass


@dataclass
class Finding:
    check: str
    group: str
    passed: bool
    message: str

    def __str__(self):
        return f"{'PASS' if self.passed else 'FAIL'}  {self.check:<10} {self.group}: {self.message}"


@dataclass
class Unit:
    """A tagged unit in top-cell coordinates (nm regions of the layout's dbu)."""

    member: str
    kind: str | None
    centre: db.Region
    core: db.Box


def _contour_moments(points):
    area = cx = cy = 0.0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area += cross
        cx += (x0 + x1) * cross
        cy += (y0 + y1) * cross
    return area / 2, cx / 6, cy / 6


def region_centroid(region, dbu):
    """Area-weighted centre (x, y) in um of a region's merged polygons, holes taken out."""
    area = mx = my = 0.0
    for polygon in region.merged().each():
        contours = [[(p.x, p.y) for p in polygon.each_point_hull()]]
        contours += [[(p.x, p.y) for p in polygon.each_point_hole(h)] for h in range(polygon.holes())]
        for n, points in enumerate(contours):
            a, x, y = _contour_moments(points)
            if a == 0:
                continue
            sign = 1 if n == 0 else -1
            area += sign * abs(a)
            mx += sign * x / a * abs(a)
            my += sign * y / a * abs(a)
    if area <= 0:
        raise ValueError("centroid of no area")
    return mx / area * dbu, my / area * dbu


def read_groups(source):
    """Matched groups from a JSON file or a dict: {GROUP: {"members": [...], "guard_ring": bool}}."""
    if isinstance(source, (str, Path)):
        path = Path(source)
        if not path.is_file():
            raise LayoutCheckError(f"groups file {path} does not exist")
        try:
            source = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise LayoutCheckError(f"groups file {path} is not valid JSON: {error}") from None
    if not isinstance(source, dict) or not source:
        raise LayoutCheckError("no matched groups given")
    groups = {}
    for name, spec in source.items():
        if not isinstance(spec, dict):
            raise LayoutCheckError(f"group {name}: expected an object with members and guard_ring")
        unknown = set(spec) - {"members", "guard_ring"}
        if unknown:
            raise LayoutCheckError(f"group {name}: unknown keys {', '.join(sorted(unknown))}")
        members = spec.get("members")
        if (not isinstance(members, list) or len(members) < 2 or len(set(members)) != len(members)
                or not all(isinstance(m, str) and m and m != DUMMY for m in members)):
            raise LayoutCheckError(f"group {name}: members must be two or more distinct names other than {DUMMY!r}")
        ring = spec.get("guard_ring", True)
        if not isinstance(ring, bool):
            raise LayoutCheckError(f"group {name}: guard_ring must be true or false")
        groups[name] = {"members": members, "guard_ring": ring}
    return groups


def read_layout(gds_path, top=None):
    path = Path(gds_path)
    if not path.is_file():
        raise LayoutCheckError(f"layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"layout {path} cannot be read: {error}") from None
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutCheckError(f"layout {path} has no cell {top}")
        top = cell
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutCheckError(f"layout {path} has {len(tops)} top cells; name the one to check")
        top = tops[0]
    if top.bbox().empty():
        raise LayoutCheckError(f"layout {path} is empty")
    return layout, top


class _Layers:
    """Regions of the layers the check reads, flattened under one cell."""

    NAMES = ("diff", "tap", "poly", "poly.res", "capm", "nwell", "psdm", "nsdm")
    UNIT = ("diff", "tap", "poly", "poly.res", "capm")

    def __init__(self, layout):
        self.index = {name: layout.find_layer(*kit.layer(name)) for name in self.NAMES}

    def region(self, cell, name, trans=None):
        index = self.index[name]
        if index is None:
            return db.Region()
        region = db.Region(cell.begin_shapes_rec(index))
        return region.transformed(trans) if trans is not None else region


def _unit(layers, top_nwell, member, cell, trans):
    """A unit's kind and the region its centroid is taken from: top plate, resistor body or gate."""
    shapes = {name: layers.region(cell, name, trans) for name in layers.UNIT}
    plate = shapes["capm"]
    body = shapes["poly.res"]
    gate = shapes["poly"] & shapes["diff"]
    core = db.Box()
    for name in ("diff", "tap", "poly", "capm"):
        core += shapes[name].bbox()
    if not plate.is_empty():
        return Unit(member, "mim", plate.merged(), core)
    if not body.is_empty():
        return Unit(member, "resistor", body.merged(), core)
    if not gate.is_empty():
        if (gate - top_nwell).is_empty():
            return Unit(member, "pfet", gate.merged(), core)
        if (gate & top_nwell).is_empty():
            return Unit(member, "nfet", gate.merged(), core)
        return Unit(member, "mos partly in n-well", gate.merged(), core)
    return Unit(member, None, db.Region(), core)


def find_units(layout, top):
    """Units tagged GROUP/MEMBER by UNIT_PROPERTY, at any depth below top: {group: [Unit]}."""
    layers = _Layers(layout)
    top_nwell = layers.region(top, "nwell").merged()
    found = {}
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        instance = iterator.current_inst_element().inst()
        tag = instance.property(UNIT_PROPERTY)
        if tag is not None:
            parts = str(tag).split("/")
            if len(parts) != 2 or not all(part.strip() == part and part for part in parts):
                raise LayoutCheckError(f"unit tag {tag!r} is not GROUP/MEMBER")
            trans = iterator.trans() * iterator.inst_trans()
            unit = _unit(layers, top_nwell, parts[1], layout.cell(instance.cell_index), trans)
            found.setdefault(parts[0], []).append(unit)
        iterator.next()
    return found


NO_UNIT = "no unit of this group in the layout"


def _placed_groups(gds_path, groups, top):
    """The layout, its top cell, every tagged unit and (group, spec, units) for every group asked for."""
    groups = read_groups(groups)
    layout, top = read_layout(gds_path, top)
    units = find_units(layout, top)
    return layout, top, units, [(name, spec, units.get(name, [])) for name, spec in groups.items()]


def _bare(placed):
    return sorted({u.member for u in placed if u.kind is None})


def check_centroids(gds_path, groups, top=None):
    """Fails a group whose members' centroids lie more than one grid step apart.

    A MOS unit's centroid is its gate's (poly over diffusion), a resistor unit's its body's
    (poly.res) and a MIM unit's its top plate's (capm). The limit applies to the distance
    between two members' centroids, so a diagonal offset counts in full. A group whose units
    are tagged in the layout but not asked for fails too.
    """
    layout, top, units, found = _placed_groups(gds_path, groups, top)
    dbu = layout.dbu
    findings = []
    for name, spec, placed in found:
        members = spec["members"]
        if not placed:
            findings.append(Finding("centroid", name, False, NO_UNIT))
            continue
        strangers = sorted({u.member for u in placed} - set(members) - {DUMMY})
        if strangers:
            findings.append(Finding("centroid", name, False, f"units tagged with unlisted members {', '.join(strangers)}"))
            continue
        empty = [m for m in members if not any(u.member == m for u in placed)]
        if empty:
            findings.append(Finding("centroid", name, False, f"member {', '.join(empty)} has no unit"))
            continue
        bare = _bare(placed)
        if bare:
            findings.append(Finding("centroid", name, False,
                                    f"units of {', '.join(bare)} have no gate, resistor body or top plate"))
            continue

        centres = {}
        for member in members:
            region = db.Region()
            for unit in placed:
                if unit.member == member:
                    region += unit.centre
            centres[member] = region_centroid(region, dbu)
        worst = None
        for i, first in enumerate(members):
            for second in members[i + 1:]:
                dx = centres[second][0] - centres[first][0]
                dy = centres[second][1] - centres[first][1]
                offset = math.hypot(dx, dy)
                if worst is None or offset > worst[0]:
                    worst = (offset, first, second, dx, dy)
        offset, first, second, dx, dy = worst
        text = (f"{first} to {second} offset ({dx * 1000:.1f}, {dy * 1000:.1f}) nm, "
                f"{offset * 1000:.1f} nm apart, limit {GRID * 1000:.0f} nm")
        findings.append(Finding("centroid", name, offset <= GRID + TOLERANCE, text))

    for name in sorted(set(units) - {name for name, _, _ in found}):
        findings.append(Finding("centroid", name, False,
                                f"{len(units[name])} units are tagged with this group, which is not checked"))
    return findings


def _needed_ring(placed):
    """'p' or 'n', the ring the group's units need, or an error text."""
    kinds = {u.kind for u in placed}
    odd = sorted(k for k in kinds if k not in ("nfet", "pfet", "resistor", "mim"))
    if odd:
        return None, f"units are {', '.join(odd)}"
    if "pfet" in kinds and len(kinds) > 1:
        return None, f"pfet units mixed with {', '.join(sorted(kinds - {'pfet'}))} units need rings of two types"
    return ("n" if kinds == {"pfet"} else "p"), None


def _rings(layers, top):
    tap = layers.region(top, "tap").merged()
    nwell = layers.region(top, "nwell").merged()
    return {
        "p": ((tap & layers.region(top, "psdm")) - nwell).merged(),
        "n": (tap & layers.region(top, "nsdm") & nwell).merged(),
    }


def _nearest_ring(ring, inner):
    """Gaps (left, bottom, right, top) in dbu from inner to the nearest hole of ring holding it."""
    best = None
    for space in ring_holes(ring, db.Region(inner)):
        box = space.bbox()
        gaps = (inner.left - box.left, inner.bottom - box.bottom, box.right - inner.right, box.top - inner.top)
        if best is None or max(gaps) < max(best):
            best = gaps
    return best


def check_guard_rings(gds_path, groups, top=None):
    """Fails a group whose units are not inside a closed tap ring of the type they need, near them.

    nfet, resistor and MIM units need a p+ tap ring outside n-well, pfet units an n+ tap ring
    in n-well. The ring's hole must hold every unit of the group, dummies included, and lie
    within RING_REACH of their outermost diffusion, tap, poly or top plate on every side.
    """
    layout, top, _, found = _placed_groups(gds_path, groups, top)
    layers = _Layers(layout)
    rings = None
    findings = []
    for name, spec, placed in found:
        if not spec["guard_ring"]:
            continue
        if not placed:
            findings.append(Finding("guard_ring", name, False, NO_UNIT))
            continue
        bare = _bare(placed)
        if bare:
            findings.append(Finding("guard_ring", name, False,
                                    f"units of {', '.join(bare)} have no gate, resistor body or top plate"))
            continue
        kind, error = _needed_ring(placed)
        if error:
            findings.append(Finding("guard_ring", name, False, error))
            continue
        if rings is None:
            rings = _rings(layers, top)
        inner = db.Box()
        for unit in placed:
            inner += unit.core
        gaps = _nearest_ring(rings[kind], inner)
        if gaps is None:
            other = "n" if kind == "p" else "p"
            text = f"no closed {RING_NAMES[kind]} around its {len(placed)} units"
            if _nearest_ring(rings[other], inner) is not None:
                text += f" (an {RING_NAMES[other]} is there)" if other == "n" else f" (a {RING_NAMES[other]} is there)"
            findings.append(Finding("guard_ring", name, False, text))
            continue
        sides = dict(zip(("left", "bottom", "right", "top"), gaps))
        side = max(sides, key=sides.get)
        far = sides[side] * layout.dbu
        text = (f"{len(placed)} units inside a closed {RING_NAMES[kind]}, {far:.2f} um away at most ({side}), "
                f"limit {RING_REACH:g} um")
        findings.append(Finding("guard_ring", name, far <= RING_REACH + TOLERANCE, text))
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dhora.layout.checks",
                                     description="Centroid and guard ring check of matched groups in a GDS.")
    parser.add_argument("gds")
    parser.add_argument("groups", help="JSON: {GROUP: {\"members\": [...], \"guard_ring\": true}}")
    parser.add_argument("--top", help="cell to check, where the GDS has more than one top cell")
    args = parser.parse_args(argv)
    return report(args.gds, args.groups, args.top)


def report(gds, groups, top=None):
    """Print every finding; 0 when all pass, 1 on a failed finding, 2 when the check cannot run."""
    try:
        findings = check_centroids(gds, groups, top) + check_guard_rings(gds, groups, top)
    except LayoutCheckError as error:
        print(f"ERROR {error}")
        return 2
    for finding in findings:
        print(finding)
    failed = sum(not f.passed for f in findings)
    if not findings:
        print("ERROR nothing was checked")
        return 2
    print(f"layout check: {len(findings) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
