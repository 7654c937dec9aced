import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from dhora import kit
from dhora.layout import devices, passives, schematic
from dhora.layout.place import Placement, insert, keepout_box, moved, place_common_centroid, place_rows
from dhora.layout.route import route
from dhora.sizing import ref

BUILD = Path("build/gds")

ALIASES = {"ref": "bias_ref", "bias_ref": "bias_ref"}

# kit files whose subcircuits give the terminal order of each model
MODEL_FILES = (kit.FET_MODELS, kit.BJT_MODELS, passives.FIXED_RESISTORS)

# terminals that no generator draws; they reach the ring or the substrate around the device
BODY_TERMINALS = ("b", "sub")

RING_NAMES = {"p": "a p ring", "n": "an n ring"}


class BlockError(RuntimeError):
    pass


def _save_options():
    # no time stamps, so that the same source always gives the same GDS
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    return options


# floorplan items

@dataclass(frozen=True)
class Matched:
    """Units of netlist devices in one common-centroid row, a pattern letter per unit.

    units maps a letter to a netlist device whose units (the device's name followed by a
    unit letter or number, in the netlist's order) take that letter's places in turn.
    Members are reported by letter, or by device name with by_device.
    """

    group: str
    pattern: str
    units: dict[str, str]
    guard_ring: bool = True
    by_device: bool = False

    @property
    def members(self):
        return [self.units[letter] if self.by_device else letter for letter in self.units]


@dataclass(frozen=True)
class Divider:
    """A res_xhigh_po array in the order of pattern, with its own p+ ring on net; 'D' is a tied dummy."""

    group: str
    pattern: str
    units: dict[str, str]
    net: str

    @property
    def members(self):
        return list(self.units)

    @property
    def guard_ring(self):
        return True


@dataclass(frozen=True)
class Meander:
    """One netlist resistor drawn as equal segments side by side."""

    device: str
    segments: int
    orientation: str = "R0"


@dataclass(frozen=True)
class Ring:
    """A closed tap ring on net around its contents, which sit side by side with keep-outs touching."""

    name: str
    kind: str
    net: str
    contents: tuple


@dataclass(frozen=True)
class Row:
    contents: tuple
    gap: float = 0.0


@dataclass(frozen=True)
class Floorplan:
    cell: str
    rows: tuple
    substrate: str
    gap: float = 1.0
    widths: dict = field(default_factory=dict)

    def walk(self, items=None):
        for item in self.rows if items is None else items:
            if isinstance(item, tuple):
                yield from self.walk(item)
            elif isinstance(item, (Ring, Row)):
                yield item
                yield from self.walk(item.contents)
            else:
                yield item

    def groups(self):
        return {item.group: {"members": item.members, "guard_ring": item.guard_ring}
                for item in self.walk() if isinstance(item, (Matched, Divider))}


# bias_ref, rows bottom first

CORE_MIRROR = Matched("core_mirror", "FFFFFCCEABBAECCFFFFF", {"A": "MP1", "B": "MP2", "C": "MP3", "E": "MP4", "F": "MP5"})
COMPOSITE_PAIR = Matched("composite_pair", "BABABABABAB", {"A": "MN2", "B": "MN3"}, by_device=True)
DIVIDER = Divider("divider", "DTTTTTTBTBTTTTTTD", {"T": "RT", "B": "RD"}, "VSS")

BIAS_REF = Floorplan("bias_ref", substrate="VSS", rows=(
    # junctions, the core resistor turned heads up, and the divider across e2
    (Row(("Q1", "Q2", "Q3")), Ring("rb", "p", "VSS", (Meander("RB", 2, "MX"),)), DIVIDER),
    (Ring("pair", "p", "VSS", (COMPOSITE_PAIR,)),),
    # other nfets, then the mirror with MP6 and MP7 beside it, their wells merged
    (Ring("nfets", "p", "VSS", ("MN1", "MN4", "MN6", "MS1", "MS2")),
     Row((Ring("mirror", "n", "VIN", (CORE_MIRROR,)), Ring("pfets", "n", "VIN", ("MP6", "MP7"))))),
))

FLOORPLANS = {"bias_ref": BIAS_REF}
NETLISTS = {"bias_ref": ref.NETLIST}


# kit terminal order

def kit_terminals(model):
    """Terminal names of a kit model in netlist order, e.g. ('c', 'b', 'e') for a pnp."""
    for relative in MODEL_FILES:
        found = kit.subckt_terminals(model, relative)
        if found:
            return found
    raise BlockError(f"no subcircuit {model} in the kit's model files")


# building

@dataclass
class _Body:
    placement: str
    pin: str
    kind: str
    net: str


@dataclass
class _Placed:
    """A netlist device in a placement; pins maps its terminals to drawn pins where they are not alike."""

    device: schematic.Device
    placement: str
    pins: dict | None
    body: _Body | None


def _side_by_side(groups, gap):
    """Lists of placements put left to right, keep-outs gap apart and bottoms on y = 0."""
    laid = []
    x = 0.0
    for group in groups:
        box = keepout_box(group)
        laid += [moved(p, x - box.left, -box.bottom) for p in group]
        x += box.width() + gap
    return laid


def _needed_ring(model):
    return "n" if model == devices.PFET else "p"


def _meander_pins(position, k):
    """Pins of the k-th unit of one letter at array position; units alternate ends, the first entered from above."""
    top, bottom = f"u{position}.r1", f"u{position}.r0"
    return {"r0": top, "r1": bottom} if k % 2 == 0 else {"r0": bottom, "r1": top}


class _Builder:
    def __init__(self, floorplan, subckt):
        self.floorplan = floorplan
        self.subckt = subckt
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(floorplan.cell)
        self.placed = []
        self.bodies = []
        self.claimed = {}
        self.drawn = {}

    # netlist devices

    def units(self, name):
        """The netlist device name, or else its units name + letter or number, in netlist order."""
        known = self.subckt.devices
        if name in known:
            found = [known[name]]
        else:
            unit = re.compile(rf"{re.escape(name)}(?:[a-z]|\d+)")
            found = [device for key, device in known.items() if unit.fullmatch(key)]
        if not found:
            raise BlockError(f"the floorplan places {name}, which netlist {self.subckt.path} does not have")
        for device in found:
            if device.name in self.claimed:
                raise BlockError(f"{device.name} is placed twice, as {self.claimed[device.name]} and as {name}")
            self.claimed[device.name] = name
        return found

    def _allowed(self, device, params, fingers=False):
        extra = sorted(set(device.params) - set(params))
        if extra:
            raise BlockError(f"{device.name} ({device.model}) has parameters {', '.join(extra)}, which are not drawn")
        missing = sorted(set(params) - set(device.params))
        if missing:
            raise BlockError(f"{device.name} ({device.model}) has no {', '.join(missing)}")
        if device.fingers > 1 and not fingers:
            raise BlockError(f"{device.name} ({device.model}) has {device.fingers} fingers; only a MOS has fingers")

    def draw(self, device, segments=1):
        """The generator's cell of a netlist device; equal devices share one."""
        model = device.model
        if model in (devices.NFET, devices.PFET):
            self._allowed(device, ("w", "l"), fingers=True)
            key = (model, device.w, device.l, device.fingers)
            make = lambda: devices.mos(self.layout, model, device.w, device.l, device.fingers)
        elif model.startswith(devices.PNP + "_"):
            self._allowed(device, ())
            key = (model,)
            make = lambda: devices.pnp(self.layout, model.removeprefix(devices.PNP + "_"))
        elif model.startswith(passives.XHIGH + "_"):
            self._allowed(device, ("l",))
            width = passives.xhigh_model_width(model)
            key = (model, device.l, segments)
            make = lambda: passives.res_series(self.layout, width, device.l, segments)
        else:
            raise BlockError(f"{device.name}: no generator draws {model}")
        if key not in self.drawn:
            try:
                self.drawn[key] = make()
            except (ValueError, kit.KitError) as error:
                raise BlockError(f"{device.name}: {error}") from None
        return self.drawn[key]

    def record(self, device, placement, pins, body):
        self.placed.append(_Placed(device, placement, pins, body))

    # floorplan items, each laid out with its lower left keep-out corner near (0, 0)

    def lay(self, item, body):
        if isinstance(item, str):
            laid = []
            for device in self.units(item):
                drawn = self.draw(device)
                self.record(device, device.name, None, body)
                laid.append([Placement(device.name, drawn, 0.0, 0.0)])
            return _side_by_side(laid, 0.0)
        if isinstance(item, Row):
            return _side_by_side([self.lay(part, body) for part in item.contents], item.gap)
        if isinstance(item, Ring):
            return self.ring(item)
        if isinstance(item, Matched):
            return self.matched(item, body)
        if isinstance(item, Meander):
            (device,) = self.units(item.device)
            drawn = self.draw(device, item.segments)
            self.record(device, device.name, None, body)
            return [Placement(device.name, drawn, 0.0, 0.0, item.orientation)]
        if isinstance(item, Divider):
            return self.divider(item)
        raise BlockError(f"floorplan item {item!r} is not a device name, Row, Ring, Matched, Meander or Divider")

    def ring(self, item):
        if item.kind not in ("p", "n"):
            raise BlockError(f"ring {item.name}: kind must be 'p' or 'n', not {item.kind!r}")
        if item.kind == "p" and item.net != self.floorplan.substrate:
            raise BlockError(f"ring {item.name}: a p+ ring sits in the substrate, {self.floorplan.substrate}, "
                             f"not on {item.net}")
        name = f"{item.name}_ring"
        body = _Body(name, "b", item.kind, item.net)
        self.bodies.append(body)
        inside = _side_by_side([self.lay(part, body) for part in item.contents], 0.0)
        ring = devices.tap_ring(self.layout, keepout_box(inside), item.kind, name=name)
        keepout = ring.keepout
        return inside + [Placement(name, ring, keepout.left, keepout.bottom)]

    def _letter_units(self, item):
        stray = sorted(set(item.pattern) - set(item.units) - ({"D"} if isinstance(item, Divider) else set()))
        if stray:
            raise BlockError(f"{item.group}: pattern {item.pattern} has letters {', '.join(stray)} with no device")
        units = {}
        for letter, name in item.units.items():
            units[letter] = self.units(name)
            if item.pattern.count(letter) != len(units[letter]):
                raise BlockError(f"{item.group}: pattern {item.pattern} has {item.pattern.count(letter)} units "
                                 f"of {name}, the netlist {len(units[letter])}")
        return units

    def matched(self, item, body):
        units = self._letter_units(item)
        cells = {}
        for letter, found in units.items():
            drawn = {id(self.draw(device)): self.draw(device) for device in found}
            if len(drawn) > 1:
                raise BlockError(f"{item.group}: units of {item.units[letter]} differ in model, w, l or fingers")
            cells[letter] = next(iter(drawn.values()))
        pitch = next(iter(cells.values())).keepout.width()
        placements = place_common_centroid(cells, item.pattern, pitch, group=item.group)
        taken = {letter: 0 for letter in units}
        for placement in placements:
            letter = placement.member
            device = units[letter][taken[letter]]
            taken[letter] += 1
            placement.name = device.name
            placement.member = item.units[letter] if item.by_device else letter
            self.record(device, device.name, None, body)
        return placements

    def divider(self, item):
        units = self._letter_units(item)
        everyone = [device for found in units.values() for device in found]
        for device in everyone:
            self._allowed(device, ("l",))
        models = sorted({device.model for device in everyone})
        if len(models) > 1:
            raise BlockError(f"{item.group}: units of {', '.join(models)} cannot share one array")
        lengths = {}
        for letter, found in units.items():
            values = sorted({device.l for device in found})
            if len(values) > 1:
                raise BlockError(f"{item.group}: units of {item.units[letter]} differ in l ({', '.join(map(str, values))})")
            lengths[letter] = values[0]
        lengths["D"] = max(lengths.values())
        try:
            drawn = passives.res_array(self.layout, passives.xhigh_model_width(models[0]), lengths, item.pattern,
                                       name=f"xres_{item.group}", tie_dummies="D" in item.pattern, group=item.group)
        except (ValueError, kit.KitError) as error:
            raise BlockError(f"{item.group}: {error}") from None

        body = _Body(item.group, "sub", "p", item.net)
        self.bodies.append(body)
        taken = {letter: 0 for letter in units}
        for position, letter in enumerate(item.pattern):
            if letter == "D":
                continue
            k = taken[letter]
            taken[letter] += 1
            self.record(units[letter][k], item.group, _meander_pins(position, k), body)
        return [Placement(item.group, drawn, 0.0, 0.0)]

    # nets

    def nets(self, placements):
        drawn = {p.name: p.device for p in placements}
        nets = {}
        for placed in self.placed:
            device = placed.device
            terminals = kit_terminals(device.model)
            if len(terminals) != len(device.nets):
                raise BlockError(f"{device.name} has {len(device.nets)} nets, but {device.model} has the terminals "
                                 f"{' '.join(terminals)}")
            for terminal, net in zip(terminals, device.nets):
                pin = terminal if placed.pins is None else placed.pins.get(terminal)
                if pin in drawn[placed.placement].pins:
                    nets.setdefault(net, []).append((placed.placement, pin))
                elif terminal in BODY_TERMINALS:
                    self._body(device, terminal, net, placed.body)
                else:
                    raise BlockError(f"{device.name}: terminal {terminal} of {device.model} is not drawn")
        for body in self.bodies:
            nets.setdefault(body.net, []).append((body.placement, body.pin))
        return nets

    def _body(self, device, terminal, net, body):
        kind = _needed_ring(device.model)
        if body is None:
            if kind == "n":
                raise BlockError(f"{device.name} ({device.model}) needs {RING_NAMES[kind]} in its well, "
                                 f"and none is around it")
            if net != self.floorplan.substrate:
                raise BlockError(f"{device.name}: {terminal} is on {net}, but it sits in the substrate, "
                                 f"{self.floorplan.substrate}")
            return
        if body.kind != kind:
            raise BlockError(f"{device.name} ({device.model}) needs {RING_NAMES[kind]}, but sits in the "
                             f"{body.kind} ring {body.placement}")
        if net != body.net:
            raise BlockError(f"{device.name}: {terminal} is on {net}, but its ring {body.placement} is on {body.net}")

    def build(self, out):
        rows = [[self.lay(item, None) for item in row] for row in self.floorplan.rows]
        unplaced = [name for name in self.subckt.devices if name not in self.claimed]
        if unplaced:
            raise BlockError(f"netlist {self.subckt.path} has devices that the floorplan does not place: "
                             f"{', '.join(unplaced)}")
        every = [p for row in rows for item in row for p in item]
        nets = self.nets(every)

        widths = dict(self.floorplan.widths)
        unknown = sorted(set(widths) - set(nets))
        if unknown:
            raise BlockError(f"floorplan {self.floorplan.cell} gives widths of nets that the netlist lacks: "
                             f"{', '.join(unknown)}")
        plan = place_rows(rows, nets=nets, widths=widths, gap=self.floorplan.gap, align="center")
        placed = {p.name: p for p in plan.placements}
        insert(self.top, plan.placements)

        pins = {}
        for net, terminals in nets.items():
            pins[net] = [box for name, terminal in terminals for box in placed[name].pins(terminal)]
        keepouts = [p.keepout for p in plan.placements if not p.name.endswith("_ring")]
        route(self.layout, self.top, pins, keepouts, widths)

        # port labels, each on the first pin of its net
        label = self.layout.layer(*kit.layer("met1.label"))
        pin_layer = self.layout.layer(*kit.layer("met1.pin"))
        for port in self.subckt.ports:
            if not pins.get(port):
                raise BlockError(f"port {port} of {self.subckt.name} has no pin in the layout")
            box = pins[port][0]
            self.top.shapes(pin_layer).insert(box)
            self.top.shapes(label).insert(db.DText(port, box.center().x, box.center().y))

        out.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(out), _save_options())
        return out


def draw(floorplan, netlist, out):
    """Lay out floorplan with the devices and nets of its cell in the netlist; returns out."""
    try:
        subckt = schematic.read_subckt(netlist, floorplan.cell)
    except schematic.SchematicError as error:
        raise BlockError(str(error)) from None
    return _Builder(floorplan, subckt).build(Path(out))


def _cell(name):
    cell = ALIASES.get(name)
    if cell is None:
        raise BlockError(f"no layout for {name!r}; known: {', '.join(sorted(ALIASES))}")
    return cell


def matched_groups(name):
    cell = _cell(name)
    return cell, FLOORPLANS[cell].groups()


def build(name, out=None, netlist=None):
    cell = _cell(name)
    return draw(FLOORPLANS[cell], netlist or NETLISTS[cell], out or BUILD / f"{cell}.gds")
