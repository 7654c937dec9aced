import math
from dataclasses import dataclass

import klayout.db as db

from dhora.layout.device import GRID, Device
from dhora.layout.rules import METAL_SPACE, TRACK_CLEARANCE, TRACK_PITCH, VIA1_PAD

# instance property that names a matched unit as "GROUP/MEMBER" (GDS PROPATTR 126)
UNIT_PROPERTY = 126

ORIENTATIONS = {
    "R0": db.DTrans.R0,
    "R180": db.DTrans.R180,
    "MX": db.DTrans.M0,
    "MY": db.DTrans.M90,
}


class PlacementError(ValueError):
    pass


def _steps(value, what):
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-6:
        raise PlacementError(f"{what} {value} um is off the {GRID} um grid")
    return steps


def _snap(steps):
    return round(steps * GRID, 6)


@dataclass
class Placement:
    """A device placed so that its keep-out's lower-left corner lands on (x, y)."""

    name: str
    device: Device
    x: float
    y: float
    orientation: str = "R0"
    group: str | None = None
    member: str | None = None

    def __post_init__(self):
        if self.orientation not in ORIENTATIONS:
            raise PlacementError(f"{self.name}: orientation {self.orientation!r} is not one of {', '.join(ORIENTATIONS)}")
        _steps(self.x, f"{self.name}: x")
        _steps(self.y, f"{self.name}: y")

    @property
    def trans(self) -> db.DTrans:
        turn = db.DTrans(ORIENTATIONS[self.orientation])
        keepout = turn * self.device.keepout
        shift = db.DVector(_snap(_steps(self.x - keepout.left, "shift")), _snap(_steps(self.y - keepout.bottom, "shift")))
        return db.DTrans(shift) * turn

    @property
    def keepout(self) -> db.DBox:
        return self.trans * self.device.keepout

    def pins(self, terminal) -> list[db.DBox]:
        if terminal not in self.device.pins:
            raise PlacementError(f"{self.name} has no terminal {terminal!r}")
        return [self.trans * box for box in self.device.pins[terminal]]

    @property
    def tag(self) -> str | None:
        return None if self.group is None else f"{self.group}/{self.member}"


def insert(top_cell, placements):
    """Instantiate every placement in top_cell; matched units carry UNIT_PROPERTY."""
    names = [p.name for p in placements]
    repeated = sorted({n for n in names if names.count(n) > 1})
    if repeated:
        raise PlacementError(f"placement names repeat: {', '.join(repeated)}")
    instances = {}
    for placement in placements:
        if placement.device.cell.layout() is not top_cell.layout():
            raise PlacementError(f"{placement.name}: device cell is in another layout")
        instance = top_cell.insert(db.DCellInstArray(placement.device.cell.cell_index(), placement.trans))
        if placement.tag is not None:
            instance.set_property(UNIT_PROPERTY, placement.tag)
        instances[placement.name] = instance
    return instances


def _pattern_rows(pattern):
    rows = [row.strip() for row in pattern.split("/")]
    if not rows or any(not row for row in rows):
        raise PlacementError(f"pattern {pattern!r} has an empty row")
    if len({len(row) for row in rows}) > 1:
        raise PlacementError(f"pattern {pattern!r} has rows of different lengths")
    for row in rows:
        bad = sorted({c for c in row if not c.isalpha()})
        if bad:
            raise PlacementError(f"pattern {pattern!r} has characters that are not unit letters: {''.join(bad)}")
    return rows


def place_common_centroid(units, pattern, pitch, origin=(0.0, 0.0), group="cc", flip_rows=False):
    """Place matched units in the order of pattern, one letter per unit.

    units maps a letter to its unit Device (all with keep-outs of one size); 'D' is a
    dummy and may be any of them. pattern lists rows bottom first, split by '/', e.g.
    'DABBAD', 'ABBA/BAAB' or 'ABAB'. pitch is (dx, dy) in um between unit keep-outs, or
    a single dx for one row. flip_rows mirrors every second row about x (MX). Each
    placement is named GROUP_LETTERk and tagged GROUP/LETTER for the centroid check.
    """
    rows = _pattern_rows(pattern)
    missing = sorted({c for row in rows for c in row} - set(units))
    if missing:
        raise PlacementError(f"pattern {pattern!r} uses letters with no unit: {', '.join(missing)}")
    if isinstance(pitch, (int, float)):
        if len(rows) > 1:
            raise PlacementError("a pattern with several rows needs pitch = (dx, dy)")
        pitch = (pitch, 0.0)
    dx, dy = (_steps(p, "pitch") for p in pitch)
    x0, y0 = (_steps(v, "origin") for v in origin)

    used = sorted({c for row in rows for c in row})
    sizes = {(round(units[c].keepout.width(), 6), round(units[c].keepout.height(), 6)) for c in used}
    if len(sizes) > 1:
        raise PlacementError(f"units of pattern {pattern!r} differ in keep-out size: {sorted(sizes)}")
    width, height = sizes.pop()
    if dx * GRID < width - 1e-6 or (len(rows) > 1 and dy * GRID < height - 1e-6):
        raise PlacementError(f"pitch {pitch} is smaller than the unit keep-out {width} x {height} um")

    counts = {}
    placements = []
    for r, row in enumerate(rows):
        orientation = "MX" if flip_rows and r % 2 else "R0"
        for c, letter in enumerate(row):
            index = counts.get(letter, 0)
            counts[letter] = index + 1
            placements.append(Placement(
                name=f"{group}_{letter}{index}", device=units[letter],
                x=_snap(x0 + c * dx), y=_snap(y0 + r * dy), orientation=orientation,
                group=group, member=letter))
    return placements


@dataclass
class Gap:
    """Routing room between two rows (or below the first and above the last), in um.

    tracks is the number of met1 tracks that the height holds. The router finds its own
    paths and does not read the gaps.
    """

    index: int
    bottom: float
    top: float
    tracks: int


@dataclass
class RowPlan:
    placements: list[Placement]
    gaps: list[Gap]
    rows: list[tuple[float, float]]


def tracks_for(width):
    """met1 tracks that one wire of this width (um) takes in a gap."""
    if width <= VIA1_PAD / 1000 + 1e-9:
        return 1
    return math.ceil((width + METAL_SPACE / 1000) / (TRACK_PITCH / 1000)) + 1


def keepout_box(item):
    """The keep-out of a Placement, or the box round the keep-outs of a list of them."""
    if isinstance(item, Placement):
        return item.keepout
    box = db.DBox()
    for placement in item:
        box += placement.keepout
    return box


def moved(placement, dx, dy):
    """A copy of placement shifted by (dx, dy) um, which must keep it on the grid."""
    return Placement(placement.name, placement.device, _snap(_steps(placement.x + dx, "x")),
                     _snap(_steps(placement.y + dy, "y")), placement.orientation, placement.group, placement.member)


def _gap_of(rows_used, count):
    low, high = min(rows_used), max(rows_used)
    if low < high:
        return (low + high + 1) // 2
    return low + 1 if low + 1 < count or count == 1 else low


def place_rows(rows, nets=None, widths=None, gap=0.5, spare=1, origin=(0.0, 0.0), align="left"):
    """Place rows of devices bottom first, with routing room between rows.

    Each row is a list of items, an item being (name, Device) or a list of Placements
    already arranged (a matched group), which is moved as one. nets maps a net to its
    (instance name, terminal) pins. Every net with two or more pins is counted in one gap
    for tracks_for(width) tracks: the middle one of the rows it joins, or next to its only
    row (above it, below the top row of several). A gap with any net gets `spare` more.
    Gap k lies below row k, and gap len(rows) above the top row. gap is the space between
    keep-outs in a row and the height of a gap that no net needs.
    """
    if align not in ("left", "center"):
        raise PlacementError(f"align must be 'left' or 'center', not {align!r}")
    if not rows or any(not row for row in rows):
        raise PlacementError("every row needs at least one device")
    nets = nets or {}
    widths = widths or {}
    gap_steps = _steps(gap, "gap")
    x0, y0 = (_steps(v, "origin") for v in origin)

    # rows at the origin, each item left to right
    laid = []
    names = {}
    for r, row in enumerate(rows):
        items = []
        for item in row:
            if isinstance(item, tuple):
                name, device = item
                placement = Placement(name, device, 0.0, 0.0)
                group = [placement]
            else:
                group = list(item)
                if not group or not all(isinstance(p, Placement) for p in group):
                    raise PlacementError(f"row {r}: an item must be (name, Device) or a list of Placements")
            for placement in group:
                if placement.name in names:
                    raise PlacementError(f"placement name {placement.name} is used twice")
                names[placement.name] = r
            items.append(group)
        laid.append(items)

    # tracks of room in each gap
    count = len(rows)
    demand = [0] * (count + 1)
    for net, pins in nets.items():
        unknown = sorted({name for name, _ in pins if name not in names})
        if unknown:
            raise PlacementError(f"net {net} names instances not in any row: {', '.join(unknown)}")
        if len(pins) < 2:
            continue
        demand[_gap_of({names[name] for name, _ in pins}, count)] += tracks_for(widths.get(net, 0.0))
    for k in range(count + 1):
        if demand[k]:
            demand[k] += spare

    # stack rows and gaps
    pitch = _steps(TRACK_PITCH / 1000, "pitch")
    clearance = _steps(TRACK_CLEARANCE / 1000, "clearance")
    placements = []
    gaps = []
    spans = []
    widths_of_rows = []
    for items in laid:
        boxes = [keepout_box(group) for group in items]
        total = sum(_steps(b.width(), "width") for b in boxes) + gap_steps * (len(boxes) - 1)
        widths_of_rows.append(total)
    widest = max(widths_of_rows)

    bottom = y0
    for k in range(count + 1):
        if demand[k]:
            first = -(-(bottom + clearance) // pitch) * pitch
            top = first + (demand[k] - 1) * pitch + clearance
        else:
            top = bottom + (gap_steps if 0 < k < count else 0)
        gaps.append(Gap(k, _snap(bottom), _snap(top), demand[k]))
        if k == count:
            break

        items = laid[k]
        boxes = [keepout_box(group) for group in items]
        height = max(_steps(b.height(), "height") for b in boxes)
        x = x0 + ((widest - widths_of_rows[k]) // 2 if align == "center" else 0)
        for group, box in zip(items, boxes):
            dx = _snap(x) - box.left
            dy = _snap(top) - box.bottom
            placements.extend(moved(p, dx, dy) for p in group)
            x += _steps(box.width(), "width") + gap_steps
        spans.append((_snap(top), _snap(top + height)))
        bottom = top + height
    return RowPlan(placements, gaps, spans)
