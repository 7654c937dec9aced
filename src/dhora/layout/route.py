import heapq
import itertools
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from dhora import kit
from dhora.layout.device import GRID

# metal 1, via1, metal 2 rules in um (sky130A_mr.drc m1.1 m1.2 m1.3ab m1.6 m1.7 via.1a via.2 via.4a via.5a m2.1 m2.2 m2.4 m2.5 m2.6 m2.7)
MET_WIDTH = 0.14
MET_SPACE = 0.14
WIDE_METAL = 3.0
WIDE_SPACE = 0.28
MET_AREA = {"met1": 0.083, "met2": 0.0676}
MET_HOLE_AREA = 0.14
VIA_SIZE = 0.15
VIA_SPACE = 0.17
VIA_ENCLOSURE = 0.055
VIA_ENCLOSURE_END = 0.085

# track grid in um
# A via pad encloses its cut by VIA_ENCLOSURE_END on all four sides, which meets via.4a, via.5a,
# m2.4 and m2.5 at once and is wider than Magic's via1 contact (0.26 um). Pads on neighbouring
# grid points of either layer then keep MET_SPACE.
VIA_PAD = round(VIA_SIZE + 2 * VIA_ENCLOSURE_END, 3)
VIA_PITCH = round(VIA_SIZE + VIA_SPACE, 3)
TRACK_PITCH = round(VIA_PAD + MET_SPACE, 3)
TRACK_CLEARANCE = round(VIA_PAD / 2 + MET_SPACE, 3)

LAYERS = {"met1": "met1", "met2": "met2", "via1": "via"}
MET1, MET2 = 0, 1


class RoutingError(RuntimeError):
    pass


@dataclass
class RouteResult:
    shapes: dict[str, dict[str, list[db.DBox]]]
    length: dict[str, float] = field(default_factory=dict)
    vias: dict[str, int] = field(default_factory=dict)
    order: list[str] = field(default_factory=list)


@dataclass
class _Landing:
    ix: int
    iy: int
    cuts: list
    met2: tuple
    met1: tuple | None


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _grow(box, d):
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)


def _tuple(box):
    return (box.left, box.bottom, box.right, box.top)


def _um_point(box, dbu):
    return f"({(box[0] + box[2]) / 2 * dbu:.3f}, {(box[1] + box[3]) / 2 * dbu:.3f})"


class _Index:
    """Boxes on one layer, bucketed, each with its owner (a net name, or None for fixed metal)."""

    def __init__(self, bucket):
        self.bucket = bucket
        self.cells = defaultdict(list)
        self.reach = 0

    def copy(self):
        other = _Index(self.bucket)
        other.cells = defaultdict(list, {key: list(items) for key, items in self.cells.items()})
        other.reach = self.reach
        return other

    def _keys(self, box):
        size = self.bucket
        for bx in range(box[0] // size, box[2] // size + 1):
            for by in range(box[1] // size, box[3] // size + 1):
                yield bx, by

    def add(self, box, owner, space):
        self.reach = max(self.reach, space)
        for key in self._keys(box):
            self.cells[key].append((box, owner, space))

    def blocked(self, box, owner, space, notches=True):
        """True where box would short to or come within spacing of another owner, or, with
        notches, sit within spacing of its own net's metal without touching it."""
        reach = max(space, self.reach)
        for key in self._keys(_grow(box, reach)):
            for other, other_owner, other_space in self.cells.get(key, ()):
                gap = max(space, other_space)
                if not _overlap(_grow(box, gap), other):
                    continue
                if owner is None or other_owner != owner:
                    return True
                if notches and not _touch(box, other):
                    return True
        return False


    def crowding(self, box, owner, space):
        """How many boxes of other owners lie within spacing of box."""
        found = set()
        reach = max(space, self.reach)
        for key in self._keys(_grow(box, reach)):
            for other, other_owner, other_space in self.cells.get(key, ()):
                if other_owner != owner and _overlap(_grow(box, max(space, other_space)), other):
                    found.add(other)
        return len(found)


class _Router:
    def __init__(self, layout, top_cell, nets, keepouts, widths, margin, via_cost):
        self.layout = layout
        self.top = top_cell
        self.dbu = layout.dbu
        self.grid = self._units(GRID)
        if abs(self.grid * self.dbu - GRID) > 1e-9:
            raise RoutingError(f"database unit {self.dbu} does not divide the {GRID} um grid")
        self.layers = {name: layout.layer(*kit.layer(kit_name)) for name, kit_name in LAYERS.items()}

        self.pitch = self._units(TRACK_PITCH)
        self.space = self._units(MET_SPACE)
        self.wide_space = self._units(WIDE_SPACE)
        self.via_space = self._units(VIA_SPACE)
        self.cut = self._units(VIA_SIZE)
        self.enclosure = self._units(VIA_ENCLOSURE)
        self.enclosure_end = self._units(VIA_ENCLOSURE_END)
        self.via_pitch = self._units(VIA_PITCH)
        self.via_cost = self._units(via_cost if via_cost is not None else 2 * TRACK_PITCH)
        self.spot_cost = self.pitch // 2
        self.hole_area = int(round(MET_HOLE_AREA / self.dbu ** 2))

        self._read_nets(nets, widths)
        self.keepouts = [self._box(box, "keep-out") for box in keepouts]
        self._read_existing()
        self._build_grid(margin)

    def _units(self, value):
        return int(round(value / self.dbu))

    def _box(self, box, what):
        values = [box.left, box.bottom, box.right, box.top]
        units = [self._units(v) for v in values]
        if any(abs(u * self.dbu - v) > 1e-6 or u % self.grid for u, v in zip(units, values)):
            raise RoutingError(f"{what} {box} is off the {GRID} um grid")
        if units[0] >= units[2] or units[1] >= units[3]:
            raise RoutingError(f"{what} {box} is empty")
        return tuple(units)

    # nets and pins

    def _read_nets(self, nets, widths):
        if not nets:
            raise RoutingError("no nets to route")
        unknown = set(widths) - set(nets)
        if unknown:
            raise RoutingError(f"widths given for unknown nets: {', '.join(sorted(unknown))}")
        self.names = list(nets)
        self.width = {}
        self.groups = {}
        for name in self.names:
            width = widths.get(name, MET_WIDTH)
            units = self._units(width)
            if units < self._units(MET_WIDTH) or units % (2 * self.grid):
                raise RoutingError(f"net {name}: width {width} um must be at least {MET_WIDTH} um and a multiple of {2 * GRID} um")
            if width >= WIDE_METAL:
                raise RoutingError(f"net {name}: width {width} um reaches the wide-metal rule ({WIDE_METAL} um)")
            self.width[name] = units
            boxes = [self._box(box, f"pin of net {name}") for box in nets[name]]
            if not boxes:
                raise RoutingError(f"net {name} has no pins")
            self.groups[name] = self._join_touching(boxes)

        for first, second in itertools.combinations(self.names, 2):
            for a in itertools.chain.from_iterable(self.groups[first]):
                for b in itertools.chain.from_iterable(self.groups[second]):
                    if _touch(a, b):
                        raise RoutingError(f"pins of nets {first} and {second} touch at {_um_point(a, self.dbu)}")

    @staticmethod
    def _join_touching(boxes):
        parent = list(range(len(boxes)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        for i, j in itertools.combinations(range(len(boxes)), 2):
            if _touch(boxes[i], boxes[j]):
                parent[find(i)] = find(j)
        groups = defaultdict(list)
        for i, box in enumerate(boxes):
            groups[find(i)].append(box)
        return [groups[key] for key in sorted(groups)]

    # metal already in the cell

    def _flat(self, layer):
        region = db.Region(self.top.begin_shapes_rec(self.layers[layer]))
        return region.merged()

    def _read_existing(self):
        self.existing = {name: self._flat(name) for name in LAYERS}
        self.owned_met1 = defaultdict(db.Region)
        self.base = {name: _Index(self._units(2.0)) for name in LAYERS}

        pin_owner = []
        for name in self.names:
            for box in itertools.chain.from_iterable(self.groups[name]):
                if not (db.Region(db.Box(*box)) - self.existing["met1"]).is_empty():
                    raise RoutingError(f"net {name}: pin at {_um_point(box, self.dbu)} is not drawn on met1")
                pin_owner.append((box, name))
                self.base["met1"].add(box, name, self.space)
                self.owned_met1[name].insert(db.Box(*box))

        for layer in ("met1", "met2"):
            for polygon in self.existing[layer].each():
                owners = set()
                if layer == "met1":
                    owners = {name for box, name in pin_owner if polygon.touches(db.Box(*box))}
                if len(owners) > 1:
                    raise RoutingError(f"pins of nets {' and '.join(sorted(owners))} are already joined on met1")
                owner = owners.pop() if owners else None
                space = self.wide_space if self._is_wide(polygon) else self.space
                if owner is not None:
                    self.owned_met1[owner].insert(polygon)
                for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                    self.base[layer].add(_tuple(piece.bbox()), owner, space)
        for polygon in self.existing["via1"].each():
            self.base["via1"].add(_tuple(polygon.bbox()), None, self.via_space)

    def _is_wide(self, polygon):
        half = self._units(WIDE_METAL / 2)
        return not db.Region(polygon).sized(-half + 1).is_empty()

    # grid

    def _build_grid(self, margin):
        boxes = list(self.keepouts) + [box for name in self.names for group in self.groups[name] for box in group]
        left = min(b[0] for b in boxes) - margin * self.pitch
        bottom = min(b[1] for b in boxes) - margin * self.pitch
        right = max(b[2] for b in boxes) + margin * self.pitch
        top = max(b[3] for b in boxes) + margin * self.pitch
        xs = set(range(-(-left // self.pitch) * self.pitch, right + 1, self.pitch))
        ys = set(range(-(-bottom // self.pitch) * self.pitch, top + 1, self.pitch))

        plans = {}
        for name in self.names:
            for number, group in enumerate(self.groups[name]):
                for box in group:
                    plan = self._landing_plan(name, box)
                    if plan is None:
                        continue
                    low, high, y = plan
                    ys.add(y)
                    fit = (high - low) // self.pitch + 1
                    if fit == 1:
                        xs.add((low + high) // 2 // self.grid * self.grid)
                    else:
                        xs.update(low + k * (high - low) // (fit - 1) // self.grid * self.grid for k in range(fit))
                    plans[(name, number, box)] = plan
        self.xs = sorted(xs)
        self.ys = sorted(ys)
        self.column = {x: i for i, x in enumerate(self.xs)}
        self.row = {y: i for i, y in enumerate(self.ys)}

        self.landings = {}
        self.spots = _Index(self._units(2.0))
        for name in self.names:
            for number, group in enumerate(self.groups[name]):
                spots = {}
                for box in group:
                    plan = plans.get((name, number, box))
                    if plan is None:
                        continue
                    low, high, y = plan
                    for x in self.xs:
                        if low <= x <= high and (self.column[x], self.row[y]) not in spots:
                            spots[(self.column[x], self.row[y])] = self._landing(name, box, x, y)
                if not spots:
                    raise RoutingError(f"net {name}: pin at {_um_point(group[0], self.dbu)} is too small for a via1")
                self.landings[(name, number)] = spots
                for landing in spots.values():
                    self.spots.add(landing.met2, name, self.space)

    def _pad(self, name):
        return max(self._units(VIA_PAD), self.width[name])

    def _cut_count(self, size):
        return max(1, (size - 2 * self.enclosure_end + self.via_space) // self.via_pitch)

    def _landing_columns(self, name, box):
        return max(1, min(self._cut_count(self._pad(name)), self._cut_count(box[2] - box[0])))

    def _landing_plan(self, name, box):
        columns = self._landing_columns(name, box)
        span = columns * self.cut + (columns - 1) * self.via_space
        low = box[0] + self.enclosure_end + span // 2
        high = box[2] - self.enclosure_end - span // 2
        if low > high:
            return None
        middle = (box[1] + box[3]) // 2 // self.grid * self.grid
        lowest = box[1] + self.enclosure + self.cut // 2
        highest = box[3] - self.enclosure - self.cut // 2
        y = min(max(middle, lowest), highest) if lowest <= highest else middle
        return low, high, y

    def _landing(self, name, box, x, y):
        pad = self._pad(name) // 2
        columns = self._landing_columns(name, box)
        first = x - (columns - 1) * self.via_pitch // 2
        half = self.cut // 2
        cuts = [(first + k * self.via_pitch - half, y - half, first + k * self.via_pitch + half, y + half) for k in range(columns)]
        span = cuts[-1][2] - cuts[0][0]
        met1 = None
        if box[3] - box[1] < self.cut + 2 * self.enclosure or not (box[1] + self.enclosure + half <= y <= box[3] - self.enclosure - half):
            reach = span // 2 + self.enclosure_end
            met1 = (x - reach, y - half - self.enclosure, x + reach, y + half + self.enclosure)
        return _Landing(self.column[x], self.row[y], cuts, (x - pad, y - pad, x + pad, y + pad), met1)

    # shapes of one step

    def _wire(self, name, layer, a, b):
        half = self.width[name] // 2
        if layer == MET1:
            x0, x1 = sorted((self.xs[a[1]], self.xs[b[1]]))
            y = self.ys[a[2]]
            return (x0, y - half, x1, y + half)
        y0, y1 = sorted((self.ys[a[2]], self.ys[b[2]]))
        x = self.xs[a[1]]
        return (x - half, y0, x + half, y1)

    def _via(self, name, ix, iy):
        x, y = self.xs[ix], self.ys[iy]
        pad = self._pad(name) // 2
        box = (x - pad, y - pad, x + pad, y + pad)
        count = self._cut_count(2 * pad)
        offset = (count - 1) * self.via_pitch // 2
        half = self.cut // 2
        cuts = []
        for i in range(count):
            for j in range(count):
                cx = x - offset + i * self.via_pitch
                cy = y - offset + j * self.via_pitch
                cuts.append((cx - half, cy - half, cx + half, cy + half))
        return box, cuts

    def _met1_free(self, name, box):
        if any(_overlap(box, keepout) for keepout in self.keepouts):
            return False
        return not self.index["met1"].blocked(box, name, self.space)

    def _cuts_free(self, name, cuts):
        return not any(self.index["via1"].blocked(cut, name, self.via_space) for cut in cuts)

    def _step_free(self, name, a, b):
        key = (a, b) if a <= b else (b, a)
        cached = self.cache.get(key)
        if cached is not None:
            return cached
        if a[0] != b[0]:
            box, cuts = self._via(name, a[1], a[2])
            free = (self._met1_free(name, box)
                    and not self.index["met2"].blocked(box, name, self.space)
                    and self._cuts_free(name, cuts))
        elif a[0] == MET1:
            free = self._met1_free(name, self._wire(name, MET1, a, b))
        else:
            free = not self.index["met2"].blocked(self._wire(name, MET2, a, b), name, self.space)
        self.cache[key] = free
        return free

    def _covers_spot(self, name, a, b):
        key = ("spot", a, b) if a <= b else ("spot", b, a)
        cached = self.cache.get(key)
        if cached is None:
            if a[0] != b[0]:
                box = self._via(name, a[1], a[2])[0]
            else:
                box = self._wire(name, MET2, a, b)
            cached = self.spots.crowding(box, name, self.space)
            self.cache[key] = cached
        return cached

    def _landing_penalty(self, name, landing):
        return self.spot_cost * self.spots.crowding(landing.met2, name, self.space)

    def _landing_free(self, name, landing):
        key = ("landing", id(landing))
        cached = self.cache.get(key)
        if cached is None:
            cached = (not self.index["met2"].blocked(landing.met2, name, self.space)
                      and self._cuts_free(name, landing.cuts)
                      and (landing.met1 is None or not self.index["met1"].blocked(landing.met1, name, self.space)))
            self.cache[key] = cached
        return cached

    # search

    def _neighbours(self, node):
        layer, ix, iy = node
        if layer == MET1:
            if ix > 0:
                yield (MET1, ix - 1, iy), self.xs[ix] - self.xs[ix - 1]
            if ix + 1 < len(self.xs):
                yield (MET1, ix + 1, iy), self.xs[ix + 1] - self.xs[ix]
        else:
            if iy > 0:
                yield (MET2, ix, iy - 1), self.ys[iy] - self.ys[iy - 1]
            if iy + 1 < len(self.ys):
                yield (MET2, ix, iy + 1), self.ys[iy + 1] - self.ys[iy]
        yield (1 - layer, ix, iy), self.via_cost

    def _connect(self, name, sources, targets):
        """A* from sources {node: (cost, start landing or None)} to any landing in targets."""
        x0 = min(self.xs[ix] for ix, _ in targets)
        x1 = max(self.xs[ix] for ix, _ in targets)
        y0 = min(self.ys[iy] for _, iy in targets)
        y1 = max(self.ys[iy] for _, iy in targets)

        def estimate(node):
            x, y = self.xs[node[1]], self.ys[node[2]]
            distance = max(x0 - x, 0, x - x1) + max(y0 - y, 0, y - y1)
            return distance + self.via_cost * (2 if node[0] == MET1 else 1)

        counter = itertools.count()
        heap = []
        best = {}
        parent = {}
        for node, (cost, start) in sources.items():
            best[node] = cost
            parent[node] = start
            heapq.heappush(heap, (cost + estimate(node), cost, next(counter), node))

        while heap:
            _, cost, _, node = heapq.heappop(heap)
            if node[0] == "sink":
                return self._trace(node, parent)
            if cost > best.get(node, float("inf")):
                continue
            if node[0] == MET2:
                landing = targets.get((node[1], node[2]))
                if landing is not None and self._landing_free(name, landing):
                    sink = ("sink", node[1], node[2])
                    total = cost + self.via_cost + self._landing_penalty(name, landing)
                    if total < best.get(sink, float("inf")):
                        best[sink] = total
                        parent[sink] = (node, landing)
                        heapq.heappush(heap, (total, total, next(counter), sink))
            for step, length in self._neighbours(node):
                total = cost + length
                if step[0] == MET2:
                    total += self.spot_cost * self._covers_spot(name, node, step)
                if total >= best.get(step, float("inf")):
                    continue
                if not self._step_free(name, node, step):
                    continue
                best[step] = total
                parent[step] = node
                heapq.heappush(heap, (total + estimate(step), total, next(counter), step))
        return None

    @staticmethod
    def _trace(sink, parent):
        node, end = parent[sink]
        path = [node]
        while isinstance(parent[node], tuple):
            node = parent[node]
            path.append(node)
        start = parent[node]
        path.reverse()
        return start, path, end

    # one net

    def _route_net(self, name):
        self.cache = {}
        groups = self.groups[name]
        if len(groups) < 2:
            return True, None
        connected = {0}
        tree = set()
        shapes = {"met1": [], "met2": [], "via1": []}

        def centre(number):
            boxes = groups[number]
            return (sum(b[0] + b[2] for b in boxes) / len(boxes) / 2, sum(b[1] + b[3] for b in boxes) / len(boxes) / 2)

        while len(connected) < len(groups):
            anchor = [centre(n) for n in connected]
            waiting = sorted(set(range(len(groups))) - connected,
                             key=lambda n: (min(abs(centre(n)[0] - a[0]) + abs(centre(n)[1] - a[1]) for a in anchor), n))
            number = waiting[0]

            sources = {node: (0, None) for node in sorted(tree)}
            for done in sorted(connected):
                for (ix, iy), landing in self.landings[(name, done)].items():
                    node = (MET2, ix, iy)
                    if node not in sources and self._landing_free(name, landing):
                        sources[node] = (self.via_cost + self._landing_penalty(name, landing), landing)
            found = self._connect(name, sources, self.landings[(name, number)])
            if found is None:
                return False, f"no path reaches its pin at {_um_point(groups[number][0], self.dbu)}"

            start, path, end = found
            added = {"met1": [], "met2": [], "via1": []}
            for landing in (start, end):
                if landing is None:
                    continue
                added["met2"].append(landing.met2)
                added["via1"].extend(landing.cuts)
                if landing.met1 is not None:
                    added["met1"].append(landing.met1)
            for a, b in zip(path, path[1:]):
                if a[0] != b[0]:
                    box, cuts = self._via(name, a[1], a[2])
                    added["met1"].append(box)
                    added["met2"].append(box)
                    added["via1"].extend(cuts)
                else:
                    added["met1" if a[0] == MET1 else "met2"].append(self._wire(name, a[0], a, b))
            for layer, boxes in added.items():
                space = self.via_space if layer == "via1" else self.space
                for box in boxes:
                    self.index[layer].add(box, name, space)
                shapes[layer].extend(boxes)
            tree.update(path)
            connected.add(number)
            self.cache = {}
        if not self._mend(name, shapes):
            return False, "closing a gap within the net would come too near another net"
        return True, shapes

    def _mend(self, name, shapes):
        """Close gaps under spacing within the net and drop via cuts that crowd one another.

        Vias on nearby off-grid columns and rows can leave pads of one net a little apart,
        which the metal spacing rule refuses, so every such gap is closed with metal of the
        net (grown and shrunk by half the spacing). A loop of the net that leaves a hole under
        the least hole area is filled too.
        A cut closer than via spacing to another cut of the net sits on pads that overlap
        that cut's pads, so it is dropped. A fill that comes near another net fails the net.
        """
        kept = []
        for cut in shapes["via1"]:
            if not any(_overlap(_grow(cut, self.via_space), other) for other in kept):
                kept.append(cut)
        shapes["via1"] = kept

        half = self.space // 2
        for layer in ("met1", "met2"):
            region = db.Region([db.Box(*b) for b in shapes[layer]])
            if layer == "met1":
                region += self.owned_met1[name]
            region.merge()
            closed = region.sized(half).sized(-half)
            fill = closed - region
            for polygon in closed.each():
                for hole in range(polygon.holes()):
                    opening = db.Polygon(list(polygon.each_point_hole(hole)))
                    if opening.area() < self.hole_area:
                        fill.insert(opening)
            for polygon in fill.merged().each():
                for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                    box = _tuple(piece.bbox())
                    if self.index[layer].blocked(box, name, self.space, notches=False):
                        return False
                    if layer == "met1" and any(_overlap(box, k) for k in self.keepouts) and not self._on_pin(name, box):
                        return False
                    self.index[layer].add(box, name, self.space)
                    shapes[layer].append(box)
        return True

    def _on_pin(self, name, box):
        inside = db.Region(db.Box(*box)) - self.owned_met1[name].sized(self.space)
        return inside.is_empty()

    def run(self, attempts):
        order = sorted(self.names, key=lambda n: (-self.width[n], self.names.index(n)))
        attempts = attempts or len(order) + 1
        tried = set()
        failure = None
        for _ in range(attempts):
            tried.add(tuple(order))
            self.index = {layer: index.copy() for layer, index in self.base.items()}
            self.routed = {}
            failure = None
            for name in order:
                ok, detail = self._route_net(name)
                if not ok:
                    failure = (name, detail, [n for n in order if n in self.routed])
                    break
                self.routed[name] = detail
            if failure is None:
                self.order = order
                return
            order = [failure[0]] + [n for n in order if n != failure[0]]
            if tuple(order) in tried:
                break
        name, reason, before = failure
        blockers = ", ".join(before) if before else "none"
        raise RoutingError(f"net {name} cannot be routed: {reason} (nets routed before it: {blockers})")

    # proof of the result

    def validate(self):
        owned = {}
        for name in self.names:
            routed = self.routed.get(name) or {"met1": [], "met2": [], "via1": []}
            owned[name] = {
                "met1": db.Region([db.Box(*b) for b in routed["met1"]]) + self.owned_met1[name],
                "met2": db.Region([db.Box(*b) for b in routed["met2"]]),
                "via1": db.Region([db.Box(*b) for b in routed["via1"]]),
            }
        claimed = db.Region()
        for name in self.names:
            claimed += self.owned_met1[name]
        owned[None] = {
            "met1": self.existing["met1"] - claimed,
            "met2": self.existing["met2"].dup(),
            "via1": self.existing["via1"].dup(),
        }
        errors = spacing_errors(owned, self.dbu)

        pins = {name: [db.Box(*b) for group in self.groups[name] for b in group] for name in self.names}
        errors += connectivity_errors({layer: sum((owned[o][layer] for o in owned), db.Region()) for layer in LAYERS},
                                      pins, self.dbu)

        keepouts = db.Region([db.Box(*b) for b in self.keepouts])
        enclosure = self.enclosure
        for name in self.names:
            routed = self.routed.get(name)
            if not routed:
                continue
            wires = db.Region([db.Box(*b) for b in routed["met1"]]) - self.owned_met1[name].sized(self.space)
            inside = wires & keepouts
            if not inside.is_empty():
                errors.append(f"met1: net {name} enters a keep-out at {_um_point(_tuple(inside.bbox()), self.dbu)}")
            for cut in routed["via1"]:
                grown = db.Region(db.Box(*_grow(cut, enclosure)))
                for layer in ("met1", "met2"):
                    if not (grown - owned[name][layer]).is_empty():
                        errors.append(f"via1: net {name} cut at {_um_point(cut, self.dbu)} lacks {layer} enclosure")
        if errors:
            raise RoutingError("routing result fails its own check: " + "; ".join(errors))

    def result(self):
        shapes, length, vias = {}, {}, {}
        for name in self.names:
            routed = self.routed.get(name) or {"met1": [], "met2": [], "via1": []}
            shapes[name] = {layer: [db.Box(*b).to_dtype(self.dbu) for b in boxes] for layer, boxes in routed.items()}
            wires = [b for layer in ("met1", "met2") for b in routed[layer]]
            length[name] = sum(max(b[2] - b[0], b[3] - b[1]) for b in wires) * self.dbu
            vias[name] = len(routed["via1"])
        return RouteResult(shapes, length, vias, list(self.order))

    def draw(self):
        for name in self.names:
            routed = self.routed.get(name)
            if not routed:
                continue
            for layer in ("met1", "met2"):
                region = db.Region([db.Box(*b) for b in routed[layer]]).merged()
                self.top.shapes(self.layers[layer]).insert(region)
            for cut in routed["via1"]:
                self.top.shapes(self.layers["via1"]).insert(db.Box(*cut))


def route(layout, top_cell, nets, keepouts, widths=None, *, margin=3, attempts=None, via_cost=None, draw=True):
    """Wire nets on met1 (horizontal) and met2 (vertical) with via1, and draw them in top_cell.

    nets maps a net name to its pins, met1 boxes in top-cell um, each drawn on met1 in the
    cell. Touching pins of one net count as one pin. keepouts are boxes that met1 routing
    never enters, apart from metal that joins a pin of its own net. widths gives a wire
    width in um per net (default MET_WIDTH, below WIDE_METAL).

    The grid has a track every TRACK_PITCH in x and y, plus a row through every pin and
    columns spread along every pin, so each pin can take as many vias as fit on it. Nets
    are routed one at a time, widest first, by an A* search from the net's tree to its
    nearest unconnected pin. met2 that covers a via spot of another net's pin costs extra,
    so that pins stay reachable. A net that fails is moved to the front and all nets are
    routed again, up to `attempts` orders. Nothing is drawn unless every net is routed
    and the result passes spacing_errors and connectivity_errors; else RoutingError names
    the nets.
    """
    router = _Router(layout, top_cell, nets, keepouts, widths or {}, margin, via_cost)
    router.run(attempts)
    router.validate()
    if draw:
        router.draw()
    return router.result()


# geometric checks of a result

def _region(items, dbu):
    if isinstance(items, db.Region):
        return items.merged()
    region = db.Region()
    for item in items:
        if isinstance(item, db.DBox):
            region.insert(db.Box(int(round(item.left / dbu)), int(round(item.bottom / dbu)),
                                 int(round(item.right / dbu)), int(round(item.top / dbu))))
        else:
            region.insert(item)
    return region.merged()


def _owner_name(owner):
    return "(fixed metal)" if owner is None else owner


def _where(pairs, dbu):
    first = next(iter(pairs.each()))
    box = first.bbox()
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"


def spacing_errors(owned, dbu=0.001):
    """Shorts and spacing errors between owners, and notches or narrow metal within one owner.

    owned maps an owner (a net name, or None for metal that no net claims) to
    {layer: DBoxes in um or a Region in database units} for met1, met2 and via1. Pairs of
    unclaimed metal are not compared with each other.
    """
    errors = []
    rules = {"met1": (MET_SPACE, MET_WIDTH), "met2": (MET_SPACE, MET_WIDTH), "via1": (VIA_SPACE, VIA_SIZE)}
    unknown = {layer for shapes in owned.values() for layer in shapes} - set(rules)
    if unknown:
        raise ValueError(f"unknown layers: {', '.join(sorted(unknown))}")
    half_wide = int(round(WIDE_METAL / 2 / dbu))
    for layer, (space_um, width_um) in rules.items():
        space = int(round(space_um / dbu))
        wide_space = int(round(WIDE_SPACE / dbu))
        width = int(round(width_um / dbu))
        regions = {owner: _region(shapes.get(layer, []), dbu) for owner, shapes in owned.items()}
        regions = {owner: region for owner, region in regions.items() if not region.is_empty()}
        names = sorted(regions, key=lambda o: (o is None, o or ""))

        for owner in names:
            if owner is None:
                continue
            region = regions[owner]
            notches = region.space_check(space)
            if not notches.is_empty():
                errors.append(f"{layer}: net {owner} has metal closer than {space_um} um to itself at {_where(notches, dbu)}")
            narrow = region.width_check(width)
            if not narrow.is_empty():
                errors.append(f"{layer}: net {owner} is narrower than {width_um} um at {_where(narrow, dbu)}")
            if layer != "via1":
                for polygon in region.each():
                    centre = polygon.bbox().center()
                    place = f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"
                    if polygon.area() * dbu ** 2 < MET_AREA[layer] - 1e-9:
                        errors.append(f"{layer}: net {owner} has a piece under {MET_AREA[layer]} um2 at {place}")
                    for hole in range(polygon.holes()):
                        if db.Polygon(list(polygon.each_point_hole(hole))).area() * dbu ** 2 < MET_HOLE_AREA - 1e-9:
                            errors.append(f"{layer}: net {owner} encloses a hole under {MET_HOLE_AREA} um2 near {place}")
            if layer == "via1":
                for polygon in region.each():
                    box = polygon.bbox()
                    if not polygon.is_box() or box.width() != width or box.height() != width:
                        errors.append(f"via1: net {owner} has a cut that is not a {VIA_SIZE} um square "
                                      f"at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})")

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
            if not a.bbox().enlarged(gap, gap).overlaps(b.bbox()) and not a.bbox().enlarged(gap, gap).touches(b.bbox()):
                continue
            label = f"{layer}: nets {_owner_name(first)} and {_owner_name(second)}"
            touching = a.interacting(b)
            if not touching.is_empty():
                box = (touching & b).bbox() if not (touching & b).is_empty() else touching.bbox()
                errors.append(f"{label} touch (short) near ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})")
                continue
            close = a.separation_check(b, space)
            if not close.is_empty():
                errors.append(f"{label} are closer than {space_um} um at {_where(close, dbu)}")
                continue
            if gap != space:
                wide_close = (wide[first].separation_check(b, gap) + a.separation_check(wide[second], gap))
                if not wide_close.is_empty():
                    errors.append(f"{label} are closer than {WIDE_SPACE} um to wide metal at {_where(wide_close, dbu)}")
    return errors


def connectivity_errors(layers, pins, dbu=0.001):
    """Nets in more than one piece, shorted nets and unlanded pins, on met1, via1 and met2.

    layers maps met1, met2 and via1 to all their shapes (DBoxes in um or a Region in
    database units). pins maps a net name to its met1 pin boxes (DBox in um or Box).
    """
    missing = {"met1", "met2", "via1"} - set(layers)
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
            errors.append(f"via1 at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) does not join met1 to met2")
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
                errors.append(f"net {net}: pin at ({pin.center().x * dbu:.3f}, {pin.center().y * dbu:.3f}) has no met1")
                continue
            roots.update(find(i) for i in hits)
        if len(roots) > 1:
            errors.append(f"net {net} is in {len(roots)} pieces")
        for root in roots:
            if root in home and home[root] != net:
                errors.append(f"nets {home[root]} and {net} are shorted")
            home.setdefault(root, net)
    return errors
