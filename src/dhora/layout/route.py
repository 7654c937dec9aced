import heapq
import itertools
import math
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from dhora import kit
from dhora.layout.device import GRID
from dhora.layout.drawing import DBU, STEP
from dhora.layout.route_checks import wiring_errors
from dhora.layout.rules import (METAL_HOLE_AREA, METAL_SPACE, METAL_WIDTH, TRACK_PITCH, VIA1, VIA1_END, VIA1_ENC,
                                VIA1_PAD, VIA1_PITCH, VIA1_SPACE, WIDE_METAL, WIDE_SPACE)

BUCKET = 2000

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
class Net:
    name: str
    width: int
    groups: list[list[tuple]]

    @property
    def pad(self):
        return max(VIA1_PAD, self.width)

    @property
    def inner_width(self):
        """Width of the net's met2 over a keep-out, where a wide net would cover the via spots of other pins."""
        return min(self.width, VIA1_PAD)


@dataclass
class Landing:
    group: int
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


def _um_point(box):
    return f"({(box[0] + box[2]) / 2 * DBU:.3f}, {(box[1] + box[3]) / 2 * DBU:.3f})"


def _nm_box(box, what):
    values = [box.left, box.bottom, box.right, box.top]
    units = [int(round(v / DBU)) for v in values]
    if any(abs(u * DBU - v) > 1e-6 or u % STEP for u, v in zip(units, values)):
        raise RoutingError(f"{what} {box} is off the {GRID} um grid")
    if units[0] >= units[2] or units[1] >= units[3]:
        raise RoutingError(f"{what} {box} is empty")
    return tuple(units)


def cut_count(size):
    """via1 cuts in a row across a pad of this size (nm)."""
    return max(1, (size - 2 * VIA1_END + VIA1_SPACE) // VIA1_PITCH)


# nets and pins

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


def read_nets(nets, widths):
    """Nets in input order, each with its width and its pins joined into groups of touching boxes (nm)."""
    if not nets:
        raise RoutingError("no nets to route")
    unknown = set(widths) - set(nets)
    if unknown:
        raise RoutingError(f"widths given for unknown nets: {', '.join(sorted(unknown))}")
    least = METAL_WIDTH * DBU
    read = []
    for name in nets:
        width = widths.get(name, least)
        units = int(round(width / DBU))
        if units < METAL_WIDTH or units % (2 * STEP):
            raise RoutingError(f"net {name}: width {width} um must be at least {least:g} um "
                               f"and a multiple of {2 * GRID} um")
        if units >= WIDE_METAL:
            raise RoutingError(f"net {name}: width {width} um reaches the wide-metal rule ({WIDE_METAL * DBU:g} um)")
        boxes = [_nm_box(box, f"pin of net {name}") for box in nets[name]]
        if not boxes:
            raise RoutingError(f"net {name} has no pins")
        read.append(Net(name, units, _join_touching(boxes)))

    for first, second in itertools.combinations(read, 2):
        for a in itertools.chain.from_iterable(first.groups):
            for b in itertools.chain.from_iterable(second.groups):
                if _touch(a, b):
                    raise RoutingError(f"pins of nets {first.name} and {second.name} touch at {_um_point(a)}")
    return read


class BoxIndex:
    """Boxes on one layer, bucketed, each with its owner (a net name, or None for fixed metal)."""

    def __init__(self, bucket=BUCKET):
        self.bucket = bucket
        self.cells = defaultdict(list)
        self.reach = 0

    def copy(self):
        other = BoxIndex(self.bucket)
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


class Obstacles:
    """The metal already drawn in the cell, with the met1 that each net owns before routing."""

    def __init__(self, layout, top_cell, nets):
        self.layers = {name: layout.layer(*kit.layer(kit_name)) for name, kit_name in LAYERS.items()}
        self.fixed = {name: db.Region(top_cell.begin_shapes_rec(layer)).merged() for name, layer in self.layers.items()}
        self.pin_metal = defaultdict(db.Region)
        self.index = {name: BoxIndex() for name in LAYERS}

        pin_owner = []
        for net in nets:
            for box in itertools.chain.from_iterable(net.groups):
                if not (db.Region(db.Box(*box)) - self.fixed["met1"]).is_empty():
                    raise RoutingError(f"net {net.name}: pin at {_um_point(box)} is not drawn on met1")
                pin_owner.append((box, net.name))
                self.index["met1"].add(box, net.name, METAL_SPACE)
                self.pin_metal[net.name].insert(db.Box(*box))

        for layer in ("met1", "met2"):
            for polygon in self.fixed[layer].each():
                owners = set()
                if layer == "met1":
                    owners = {name for box, name in pin_owner if polygon.touches(db.Box(*box))}
                if len(owners) > 1:
                    raise RoutingError(f"pins of nets {' and '.join(sorted(owners))} are already joined on met1")
                owner = owners.pop() if owners else None
                space = WIDE_SPACE if self._is_wide(polygon) else METAL_SPACE
                if owner is not None:
                    self.pin_metal[owner].insert(polygon)
                for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                    self.index[layer].add(_tuple(piece.bbox()), owner, space)
        for polygon in self.fixed["via1"].each():
            self.index["via1"].add(_tuple(polygon.bbox()), None, VIA1_SPACE)

    @staticmethod
    def _is_wide(polygon):
        return not db.Region(polygon).sized(-WIDE_METAL // 2 + 1).is_empty()

    def fresh(self):
        """Indexes of the fixed metal for one routing attempt, to which the routed metal is added."""
        return {layer: index.copy() for layer, index in self.index.items()}


class TrackGrid:
    """Tracks every TRACK_PITCH in x and y, plus a row through every pin and columns spread
    along it, and the landings (via1 spots) of every pin group on them."""

    def __init__(self, nets, keepouts, margin):
        self.keepouts = keepouts
        boxes = list(keepouts) + [box for net in nets for group in net.groups for box in group]
        left = min(b[0] for b in boxes) - margin * TRACK_PITCH
        bottom = min(b[1] for b in boxes) - margin * TRACK_PITCH
        right = max(b[2] for b in boxes) + margin * TRACK_PITCH
        top = max(b[3] for b in boxes) + margin * TRACK_PITCH
        xs = set(range(-(-left // TRACK_PITCH) * TRACK_PITCH, right + 1, TRACK_PITCH))
        ys = set(range(-(-bottom // TRACK_PITCH) * TRACK_PITCH, top + 1, TRACK_PITCH))

        plans = {}
        for net in nets:
            for number, group in enumerate(net.groups):
                for box in group:
                    plan = self._landing_plan(box)
                    if plan is None:
                        continue
                    low, high, y = plan
                    ys.add(y)
                    fit = (high - low) // TRACK_PITCH + 1
                    if fit == 1:
                        xs.add((low + high) // 2 // STEP * STEP)
                    else:
                        xs.update(low + k * (high - low) // (fit - 1) // STEP * STEP for k in range(fit))
                    plans[(net.name, number, box)] = plan
        self.xs = sorted(xs)
        self.ys = sorted(ys)
        self.column = {x: i for i, x in enumerate(self.xs)}
        self.row = {y: i for i, y in enumerate(self.ys)}

        self.landings = {}
        self.spots = BoxIndex()
        for net in nets:
            for number, group in enumerate(net.groups):
                spots = {}
                for box in group:
                    plan = plans.get((net.name, number, box))
                    if plan is None:
                        continue
                    low, high, y = plan
                    for x in self.xs:
                        if low <= x <= high and (self.column[x], self.row[y]) not in spots:
                            spots[(self.column[x], self.row[y])] = self._landing(number, box, x, y)
                if not spots:
                    raise RoutingError(f"net {net.name}: pin at {_um_point(group[0])} is too small for a via1")
                self.landings[(net.name, number)] = spots
                for landing in spots.values():
                    self.spots.add(landing.met2, net.name, METAL_SPACE)

    # landings

    @staticmethod
    def _landing_plan(box):
        low = box[0] + VIA1_END + VIA1 // 2
        high = box[2] - VIA1_END - VIA1 // 2
        if low > high:
            return None
        middle = (box[1] + box[3]) // 2 // STEP * STEP
        lowest = box[1] + VIA1_ENC + VIA1 // 2
        highest = box[3] - VIA1_ENC - VIA1 // 2
        y = min(max(middle, lowest), highest) if lowest <= highest else middle
        return low, high, y

    def _landing(self, number, box, x, y):
        """One cut under a met2 pad of VIA1_PAD, whatever the net's width, so that a wide net
        leaves the via spots of the pins beside it free."""
        half = VIA1 // 2
        pad = VIA1_PAD // 2
        met1 = None
        if box[3] - box[1] < VIA1 + 2 * VIA1_ENC or not (box[1] + VIA1_ENC + half <= y <= box[3] - VIA1_ENC - half):
            met1 = (x - pad, y - half - VIA1_ENC, x + pad, y + half + VIA1_ENC)
        return Landing(number, self.column[x], self.row[y], [(x - half, y - half, x + half, y + half)],
                       (x - pad, y - pad, x + pad, y + pad), met1)

    # shapes of one step

    def in_keepout(self, box):
        return any(_overlap(box, keepout) for keepout in self.keepouts)

    def wire(self, net, layer, a, b):
        """The wire of one step. met2 narrows to net.inner_width where its full width would
        overlap a keep-out, and on a step shorter than the least metal width, whose full
        width would leave a ledge too thin for the width rule beside narrowed metal."""
        if layer == MET1:
            half = net.width // 2
            x0, x1 = sorted((self.xs[a[1]], self.xs[b[1]]))
            y = self.ys[a[2]]
            return (x0, y - half, x1, y + half)
        y0, y1 = sorted((self.ys[a[2]], self.ys[b[2]]))
        x = self.xs[a[1]]
        box = (x - net.width // 2, y0, x + net.width // 2, y1)
        if net.width > net.inner_width and (y1 - y0 < METAL_WIDTH or self.in_keepout(box)):
            half = net.inner_width // 2
            box = (x - half, y0, x + half, y1)
        return box

    def via(self, net, ix, iy):
        """The pad and cuts of a change of layer at a grid point, as wide as the net."""
        x, y = self.xs[ix], self.ys[iy]
        pad = net.pad // 2
        box = (x - pad, y - pad, x + pad, y + pad)
        count = cut_count(2 * pad)
        offset = (count - 1) * VIA1_PITCH // 2
        half = VIA1 // 2
        cuts = []
        for i in range(count):
            for j in range(count):
                cx = x - offset + i * VIA1_PITCH
                cy = y - offset + j * VIA1_PITCH
                cuts.append((cx - half, cy - half, cx + half, cy + half))
        return box, cuts

    def neighbours(self, node, via_cost):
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
        yield (1 - layer, ix, iy), via_cost


def search(sources, finish, neighbours, free, estimate):
    """A* from sources {node: cost} to the node of least total cost at which finish(node)
    gives a cost to end there (None where it can't). neighbours(node) yields (step, cost), and
    free(node, step) is asked only of steps that would lower a cost. Returns the path as a
    list of nodes, or None."""
    counter = itertools.count()
    heap = []
    best = {}
    ended = {}
    parent = {}
    for node, cost in sources.items():
        best[node] = cost
        heapq.heappush(heap, (cost + estimate(node), cost, next(counter), node, False))

    while heap:
        _, cost, _, node, end = heapq.heappop(heap)
        if end:
            path = [node]
            while node in parent:
                node = parent[node]
                path.append(node)
            path.reverse()
            return path
        if cost > best.get(node, math.inf):
            continue
        extra = finish(node)
        if extra is not None and cost + extra < ended.get(node, math.inf):
            ended[node] = cost + extra
            heapq.heappush(heap, (cost + extra, cost + extra, next(counter), node, True))
        for step, length in neighbours(node):
            total = cost + length
            if total >= best.get(step, math.inf) or not free(node, step):
                continue
            best[step] = total
            parent[step] = node
            heapq.heappush(heap, (total + estimate(step), total, next(counter), step, False))
    return None


class Router:
    """Routes the nets one at a time, widest first, and retries with a failed net moved to the front."""

    def __init__(self, nets, obstacles, grid, via_cost):
        self.nets = {net.name: net for net in nets}
        self.names = [net.name for net in nets]
        self.obstacles = obstacles
        self.grid = grid
        self.via_cost = via_cost
        self.spot_cost = TRACK_PITCH // 2
        self.order = []
        self.index = obstacles.fresh()
        self.routed = {}
        self.step_cache = {}
        self.spot_cache = {}
        self.landing_cache = {}

    def _forget(self):
        self.step_cache.clear()
        self.spot_cache.clear()
        self.landing_cache.clear()

    # what a step may use

    def _met1_free(self, name, box):
        return not self.grid.in_keepout(box) and not self.index["met1"].blocked(box, name, METAL_SPACE)

    def _cuts_free(self, name, cuts):
        return not any(self.index["via1"].blocked(cut, name, VIA1_SPACE) for cut in cuts)

    def _step_free(self, net, a, b):
        key = (a, b) if a <= b else (b, a)
        free = self.step_cache.get(key)
        if free is None:
            if a[0] != b[0]:
                box, cuts = self.grid.via(net, a[1], a[2])
                free = (self._met1_free(net.name, box)
                        and not self.index["met2"].blocked(box, net.name, METAL_SPACE)
                        and self._cuts_free(net.name, cuts))
            elif a[0] == MET1:
                free = self._met1_free(net.name, self.grid.wire(net, MET1, a, b))
            else:
                free = not self.index["met2"].blocked(self.grid.wire(net, MET2, a, b), net.name, METAL_SPACE)
            self.step_cache[key] = free
        return free

    def _spots_covered(self, net, a, b):
        key = (a, b) if a <= b else (b, a)
        count = self.spot_cache.get(key)
        if count is None:
            box = self.grid.via(net, a[1], a[2])[0] if a[0] != b[0] else self.grid.wire(net, MET2, a, b)
            count = self.grid.spots.crowding(box, net.name, METAL_SPACE)
            self.spot_cache[key] = count
        return count

    def _landing_penalty(self, name, landing):
        return self.spot_cost * self.grid.spots.crowding(landing.met2, name, METAL_SPACE)

    def _landing_free(self, name, landing):
        key = (landing.group, landing.ix, landing.iy)
        free = self.landing_cache.get(key)
        if free is None:
            free = (not self.index["met2"].blocked(landing.met2, name, METAL_SPACE)
                    and self._cuts_free(name, landing.cuts)
                    and (landing.met1 is None or not self.index["met1"].blocked(landing.met1, name, METAL_SPACE)))
            self.landing_cache[key] = free
        return free

    # one connection

    def _connect(self, net, sources, targets):
        """The cheapest path from sources {node: (cost, landing or None)} to a free landing of targets."""
        xs, ys = self.grid.xs, self.grid.ys
        x0 = min(xs[ix] for ix, _ in targets)
        x1 = max(xs[ix] for ix, _ in targets)
        y0 = min(ys[iy] for _, iy in targets)
        y1 = max(ys[iy] for _, iy in targets)

        def estimate(node):
            x, y = xs[node[1]], ys[node[2]]
            distance = max(x0 - x, 0, x - x1) + max(y0 - y, 0, y - y1)
            return distance + self.via_cost * (2 if node[0] == MET1 else 1)

        def finish(node):
            if node[0] != MET2:
                return None
            landing = targets.get((node[1], node[2]))
            if landing is None or not self._landing_free(net.name, landing):
                return None
            return self.via_cost + self._landing_penalty(net.name, landing)

        def neighbours(node):
            for step, length in self.grid.neighbours(node, self.via_cost):
                if step[0] == MET2:
                    length += self.spot_cost * self._spots_covered(net, node, step)
                yield step, length

        path = search({node: cost for node, (cost, _) in sources.items()}, finish, neighbours,
                      lambda a, b: self._step_free(net, a, b), estimate)
        if path is None:
            return None
        return sources[path[0]][1], path, targets[(path[-1][1], path[-1][2])]

    def _route_net(self, net):
        self._forget()
        groups = net.groups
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
                for (ix, iy), landing in self.grid.landings[(net.name, done)].items():
                    node = (MET2, ix, iy)
                    if node not in sources and self._landing_free(net.name, landing):
                        sources[node] = (self.via_cost + self._landing_penalty(net.name, landing), landing)
            found = self._connect(net, sources, self.grid.landings[(net.name, number)])
            if found is None:
                return False, f"no path reaches its pin at {_um_point(groups[number][0])}"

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
                    box, cuts = self.grid.via(net, a[1], a[2])
                    added["met1"].append(box)
                    added["met2"].append(box)
                    added["via1"].extend(cuts)
                else:
                    added["met1" if a[0] == MET1 else "met2"].append(self.grid.wire(net, a[0], a, b))
            for layer, boxes in added.items():
                space = VIA1_SPACE if layer == "via1" else METAL_SPACE
                for box in boxes:
                    self.index[layer].add(box, net.name, space)
                shapes[layer].extend(boxes)
            tree.update(path)
            connected.add(number)
            self._forget()
        if not self._mend(net.name, shapes):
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
            if not any(_overlap(_grow(cut, VIA1_SPACE), other) for other in kept):
                kept.append(cut)
        shapes["via1"] = kept

        half = METAL_SPACE // 2
        pin_metal = self.obstacles.pin_metal[name]
        for layer in ("met1", "met2"):
            region = db.Region([db.Box(*b) for b in shapes[layer]])
            if layer == "met1":
                region += pin_metal
            region.merge()
            closed = region.sized(half).sized(-half)
            fill = closed - region
            for polygon in closed.each():
                for hole in range(polygon.holes()):
                    opening = db.Polygon(list(polygon.each_point_hole(hole)))
                    if opening.area() < METAL_HOLE_AREA:
                        fill.insert(opening)
            for polygon in fill.merged().each():
                for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                    box = _tuple(piece.bbox())
                    if self.index[layer].blocked(box, name, METAL_SPACE, notches=False):
                        return False
                    if layer == "met1" and self.grid.in_keepout(box) and not self._on_pin(name, box):
                        return False
                    self.index[layer].add(box, name, METAL_SPACE)
                    shapes[layer].append(box)
        return True

    def _on_pin(self, name, box):
        inside = db.Region(db.Box(*box)) - self.obstacles.pin_metal[name].sized(METAL_SPACE)
        return inside.is_empty()

    def run(self, attempts):
        order = sorted(self.names, key=lambda n: (-self.nets[n].width, self.names.index(n)))
        attempts = attempts or len(order) + 1
        tried = set()
        failure = None
        for _ in range(attempts):
            tried.add(tuple(order))
            self.index = self.obstacles.fresh()
            self.routed = {}
            failure = None
            for name in order:
                ok, detail = self._route_net(self.nets[name])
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


def route(layout, top_cell, nets, keepouts, widths=None, *, margin=3, attempts=None, via_cost=None, draw=True):
    """Wire nets on met1 (horizontal) and met2 (vertical) with via1, and draw them in top_cell.

    nets maps a net name to its pins, met1 boxes in top-cell um, each drawn on met1 in the
    cell. Touching pins of one net count as one pin. keepouts are boxes that met1 routing
    never enters, apart from metal that joins a pin of its own net. widths gives a wire
    width in um per net (default the least met1 width, below the wide-metal rule).

    A pin is landed with cuts in a row along it under a met2 pad one via pad high, and a
    wide net's met2 narrows to that pad's width over a keep-out, so that it leaves the via
    spots of the pins beside it free; it takes its full width outside. Nets are routed one
    at a time, widest first, by an A* search from the net's tree to its nearest unconnected
    pin. met2 that covers a via spot of another net's pin costs extra, so that pins stay
    reachable. A net that fails is moved to the front and all nets are routed again, up to
    `attempts` orders. Nothing is drawn unless every net is routed and the result passes
    route_checks.wiring_errors; else RoutingError names the nets.
    """
    if abs(layout.dbu - DBU) > 1e-12:
        raise RoutingError(f"layout dbu is {layout.dbu} um; the router works in {DBU} um")
    read = read_nets(nets, widths or {})
    keepout_boxes = [_nm_box(box, "keep-out") for box in keepouts]
    obstacles = Obstacles(layout, top_cell, read)
    grid = TrackGrid(read, keepout_boxes, margin)
    cost = int(round(via_cost / DBU)) if via_cost is not None else 2 * TRACK_PITCH
    router = Router(read, obstacles, grid, cost)
    router.run(attempts)

    pins = {net.name: [db.Box(*b) for group in net.groups for b in group] for net in read}
    errors = wiring_errors(router.routed, obstacles.pin_metal, obstacles.fixed, keepout_boxes, pins)
    if errors:
        raise RoutingError("routing result fails its own check: " + "; ".join(errors))

    if draw:
        layers = obstacles.layers
        for name in router.names:
            routed = router.routed.get(name)
            if not routed:
                continue
            for layer in ("met1", "met2"):
                top_cell.shapes(layers[layer]).insert(db.Region([db.Box(*b) for b in routed[layer]]).merged())
            for cut in routed["via1"]:
                top_cell.shapes(layers["via1"]).insert(db.Box(*cut))

    shapes, length, vias = {}, {}, {}
    for name in router.names:
        routed = router.routed.get(name) or {"met1": [], "met2": [], "via1": []}
        shapes[name] = {layer: [db.Box(*b).to_dtype(DBU) for b in boxes] for layer, boxes in routed.items()}
        wires = [b for layer in ("met1", "met2") for b in routed[layer]]
        length[name] = sum(max(b[2] - b[0], b[3] - b[1]) for b in wires) * DBU
        vias[name] = len(routed["via1"])
    return RouteResult(shapes, length, vias, list(router.order))
