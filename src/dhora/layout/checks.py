import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dhora import kit
from dhora.layout.device import GRID
from dhora.layout.devices import ring_is_closed
from dhora.layout.place import UNIT_PROPERTY

DUMMY = "D"
RING_LAYER = "tap"
UNIT_LAYERS = ("diff", "tap", "poly")
TOLERANCE = 1e-6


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
    member: str
    box: db.DBox
    core: db.DBox


def centroid(boxes):
    """Area-weighted centre (x, y) of boxes in um."""
    boxes = list(boxes)
    area = sum(box.area() for box in boxes)
    if not boxes or area <= 0:
        raise ValueError("centroid of no area")
    x = sum(box.center().x * box.area() for box in boxes) / area
    y = sum(box.center().y * box.area() for box in boxes) / area
    return x, y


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


def _core(layout, cell, trans):
    box = db.DBox()
    for name in UNIT_LAYERS:
        index = layout.find_layer(*kit.layer(name))
        if index is not None:
            box += cell.dbbox(index)
    return trans * box if not box.empty() else box


def find_units(layout, top):
    """Units tagged GROUP/MEMBER by UNIT_PROPERTY, at any depth below top, in top-cell um."""
    found = {}
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        instance = iterator.current_inst_element().inst()
        tag = instance.property(UNIT_PROPERTY)
        if tag is not None:
            parts = str(tag).split("/")
            if len(parts) != 2 or not all(parts):
                raise LayoutCheckError(f"unit tag {tag!r} is not GROUP/MEMBER")
            trans = iterator.dtrans() * iterator.inst_dtrans()
            cell = layout.cell(instance.cell_index)
            unit = Unit(parts[1], trans * cell.dbbox(), _core(layout, cell, trans))
            found.setdefault(parts[0], []).append(unit)
        iterator.next()
    return found


NO_UNIT = "no unit of this group in the layout"


def _placed_groups(gds_path, groups, top):
    """The layout, its top cell and (group, spec, units) for every group asked for."""
    groups = read_groups(groups)
    layout, top = read_layout(gds_path, top)
    units = find_units(layout, top)
    return layout, top, [(name, spec, units.get(name, [])) for name, spec in groups.items()]


def check_centroids(gds_path, groups, top=None):
    """Fails a group whose members' centroids differ by more than one grid step in x or y."""
    layout, top, found = _placed_groups(gds_path, groups, top)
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

        centres = {m: centroid(u.box for u in placed if u.member == m) for m in members}
        worst = None
        for i, first in enumerate(members):
            for second in members[i + 1:]:
                dx = centres[second][0] - centres[first][0]
                dy = centres[second][1] - centres[first][1]
                offset = max(abs(dx), abs(dy))
                if worst is None or offset > worst[0]:
                    worst = (offset, first, second, dx, dy)
        offset, first, second, dx, dy = worst
        text = (f"{first} to {second} offset ({dx * 1000:.1f}, {dy * 1000:.1f}) nm, "
                f"limit {GRID * 1000:.0f} nm in x and y")
        findings.append(Finding("centroid", name, offset <= GRID + TOLERANCE, text))
    return findings


def check_guard_rings(gds_path, groups, top=None):
    """Fails a group whose units (dummies included) are not all inside one closed loop of tap."""
    layout, top, found = _placed_groups(gds_path, groups, top)
    findings = []
    for name, spec, placed in found:
        if not spec["guard_ring"]:
            continue
        if not placed:
            findings.append(Finding("guard_ring", name, False, NO_UNIT))
            continue
        bare = sorted({u.member for u in placed if u.core.empty()})
        if bare:
            findings.append(Finding("guard_ring", name, False, f"units of {', '.join(bare)} have no {', '.join(UNIT_LAYERS)}"))
            continue
        inner = db.DBox()
        for placed_unit in placed:
            inner += placed_unit.core
        closed = ring_is_closed(top, inner, RING_LAYER)
        text = f"{len(placed)} units inside a closed {RING_LAYER} ring" if closed else f"no closed {RING_LAYER} ring around its {len(placed)} units"
        findings.append(Finding("guard_ring", name, closed, text))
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
