import functools
import json
import math
import os
import re
import shutil
import sys
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from dhora import __version__, kit, ngspice
from dhora.layout.devices import FINGER_WIDTH

FORMAT = 2
DEFAULT_OUT = Path("build/lut")
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd")
UNITS = {"id": "A", "gm": "S", "gds": "S", "gmbs": "S", "vth": "V", "vdsat": "V",
         "cgg": "F", "cgs": "F", "cgd": "F"}
DERIVED = {"gm_id": "1/V", "id_w": "A/um", "gm_gds": "", "ft": "Hz", "gm_cgg": "rad/s"}
AXES = ("corner", "temp", "l", "vsb", "vds", "vgs")
LOGARITHMIC = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd")
GRID_UM = 0.005
SPAN = 1.8


class LutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sweep:
    """How one device is swept: polarity, default L grid (um), VSB values and the VGS start (V)."""

    polarity: int
    lengths: tuple[float, ...]
    vsb: tuple[float, ...]
    vgs_start: float = 0.0


VSB_THIN = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0)

# The native device conducts at VGS = 0, so its gate sweep starts 0.3 V lower to reach weak
# inversion at VSB = 0; its source can sit near the 1.8 V rail, hence the wider VSB range.
SWEEPS = {
    "nfet_01v8_lvt": Sweep(+1, (0.15, 0.16, 0.18, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.85, 1.0, 1.25, 1.5,
                                2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0), VSB_THIN),
    "pfet_01v8_lvt": Sweep(-1, (0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.85, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0,
                                8.0, 10.0, 12.0, 16.0, 20.0), VSB_THIN),
    "nfet_03v3_nvt": Sweep(+1, (0.5, 0.6, 0.7, 0.8, 0.9), tuple(round(0.2 * k, 1) for k in range(9)), -0.3),
}


@dataclass(frozen=True)
class Grid:
    vgs_step: float = 0.025
    vds_step: float = 0.05

    def points(self, step: float, what: str) -> np.ndarray:
        count = SPAN / step
        if not (step > 0 and math.isfinite(step)) or abs(count - round(count)) > 1e-9:
            raise LutError(f"{what} step {step} V does not divide the {SPAN} V sweep")
        return np.round(np.arange(round(count) + 1) * step, 9)

    def check(self) -> None:
        self.points(self.vgs_step, "VGS")
        self.points(self.vds_step, "VDS")

    @property
    def vgs(self) -> np.ndarray:
        return self.points(self.vgs_step, "VGS")

    @property
    def vds(self) -> np.ndarray:
        return self.points(self.vds_step, "VDS")


@dataclass(frozen=True)
class Plan:
    device: str
    model: str
    width: float
    sweep: Sweep
    lengths: tuple[float, ...]
    vsb: tuple[float, ...]
    cards: tuple[str, ...]

    def __post_init__(self):
        if len(self.cards) != len(self.lengths):
            raise LutError(f"{self.model}: {len(self.cards)} model cards for {len(self.lengths)} lengths")

    def instances(self, index: int):
        for l_index, length in enumerate(self.lengths):
            for b_index, vsb in enumerate(self.vsb):
                yield f"xd{index}l{l_index}b{b_index}", l_index, b_index, length, vsb


def short_name(device: str) -> str:
    return device[len(kit.PREFIX):] if device.startswith(kit.PREFIX) else device


def _numbers(values, what: str) -> tuple[float, ...]:
    if isinstance(values, str):
        values = values.split(",")
    numbers = []
    for value in values:
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise LutError(f"{what} {value!r} is not a number") from None
        if not math.isfinite(number):
            raise LutError(f"{what} {value!r} is not a finite number")
        numbers.append(number)
    if not numbers:
        raise LutError(f"the list of {what} is empty")
    if len(set(numbers)) != len(numbers):
        raise LutError(f"the list of {what} repeats a value: {', '.join(f'{n:g}' for n in numbers)}")
    return tuple(numbers)


def _names(values, what: str) -> tuple[str, ...]:
    if isinstance(values, str):
        values = values.split(",")
    names = tuple(str(v).strip() for v in values)
    if not names or any(not n for n in names):
        raise LutError(f"the list of {what} is empty or has an empty entry")
    if len(set(names)) != len(names):
        raise LutError(f"the list of {what} repeats a name: {', '.join(names)}")
    return names


def library_corners(library: Path) -> tuple[str, ...]:
    """Process corners of the model library: its .lib sections, without mismatch and Monte Carlo ones."""
    sections = re.findall(r"^\.lib\s+(\S+)\s*$", library.read_text(), re.MULTILINE | re.IGNORECASE)
    return tuple(s for s in sections if not s.endswith("_mm") and s != "mc")


def default_lengths(model: str, sweep: Sweep, kit_name: str | None = None) -> tuple[float, ...]:
    """The sweep's L grid, with the last drawable L below every model bin edge inside it.

    A lookup never interpolates across a bin edge, since the kit's cards do not join there
    (the native device's threshold jumps by about 0.1 V at L = 0.6 um).
    """
    bins = kit.device_bins(model, kit_name)
    least, greatest = min(sweep.lengths), max(sweep.lengths)
    below_edges = {round(edge - GRID_UM, 3) for edge, _ in bins.lengths if least < edge <= greatest}
    return tuple(sorted(set(sweep.lengths) | below_edges))


def plan(devices, corners, temps, lengths=None, vsb=None, kit_name: str | None = None):
    """Check every input against the kit before any run; returns (plans, corners, temps, library)."""
    devices = _names(devices, "devices")
    corners = _names(corners, "corners")
    temps = _numbers(temps, "temperatures")
    for device in devices:
        if short_name(device) not in SWEEPS:
            raise LutError(f"unknown device {device!r}; tables are built for {', '.join(SWEEPS)}")
    try:
        library = kit.model_library(kit_name)
        known = library_corners(library)
        plans = []
        for device in devices:
            name = short_name(device)
            sweep = SWEEPS[name]
            model = kit.device_name(name)
            width = FINGER_WIDTH[model]
            if lengths is not None:
                chosen = tuple(sorted(_numbers(lengths, "lengths")))
            else:
                chosen = default_lengths(model, sweep, kit_name)
            cards = []
            for length in chosen:
                if length <= 0 or abs(length / GRID_UM - round(length / GRID_UM)) > 1e-6:
                    raise LutError(f"{model}: L {length:g} um is not on the {GRID_UM} um layout grid")
                cards.append(kit.check_size(model, width, length, 1, kit_name).model)
            biases = tuple(sorted(_numbers(vsb, "VSB values"))) if vsb is not None else sweep.vsb
            if min(biases) < 0 or max(biases) > SPAN:
                raise LutError(f"{model}: VSB must lie from 0 to {SPAN} V")
            plans.append(Plan(name, model, width, sweep, chosen, biases, tuple(cards)))
    except kit.KitError as error:
        raise LutError(str(error)) from None
    for corner in corners:
        if corner not in known:
            raise LutError(f"corner {corner!r} is not a process corner of {library} ({', '.join(known)})")
    return plans, corners, temps, library


# deck

def deck(plans: list[Plan], corner: str, temps: tuple[float, ...], library: Path, grid: Grid) -> str:
    # Every drain sits 1 nV above the swept VDS. At exactly 0 V the solver leaves a residue of
    # either sign, and BSIM4 then exchanges source and drain, so cgs and cgd at VDS = 0 would
    # depend on which other devices share the deck.
    lines = [f"* dhora lut: {', '.join(p.device for p in plans)} at {corner}",
             f".lib {library} {corner}",
             "vgs g 0 0",
             "vds ds 0 0",
             "vdo d ds 1n",
             "egp gp 0 g 0 -1",
             "edp dp 0 d 0 -1"]
    saves = ["v(g)", "v(ds)"]
    for index, item in enumerate(plans):
        gate, drain = ("gp", "dp") if item.sweep.polarity < 0 else ("g", "d")
        if item.sweep.vgs_start:
            gate = f"g{index}"
            lines.append(f"eg{index} {gate} o{index} g 0 1")
            lines.append(f"vo{index} o{index} 0 {item.sweep.vgs_start:g}")
        for name, _, _, length, vsb in item.instances(index):
            bulk = f"b{name[1:]}"
            lines.append(f"v{bulk} {bulk} 0 {-item.sweep.polarity * vsb:g}")
            lines.append(f"{name} {drain} {gate} 0 {bulk} {item.model} w={item.width:g} l={length:g}")
            saves += [f"@m.{name}.m{item.model}[{q}]" for q in QUANTITIES]
    lines.append(".control")
    for start in range(0, len(saves), 16):
        lines.append("save " + " ".join(saves[start:start + 16]))
    lines.append("set filetype=binary")
    for index, temp in enumerate(temps):
        lines += [f"option temp={temp:g}",
                  f"dc vgs 0 {SPAN:g} {grid.vgs_step:g} vds 0 {SPAN:g} {grid.vds_step:g}",
                  f"write temp{index}.raw",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path: Path, plans: list[Plan], grid: Grid) -> dict[str, dict[str, np.ndarray]]:
    """One temperature of one corner: {device: {quantity: (L, VSB, VDS, VGS)}}."""
    raw = ngspice.read_raw(path)
    vgs, vds = grid.vgs, grid.vds
    if raw.data.shape[0] != vgs.size * vds.size:
        raise LutError(f"{path}: {raw.data.shape[0]} points where the sweep has {vgs.size} x {vds.size}")
    gate = raw["v(g)"].reshape(vds.size, vgs.size)
    drain = raw["v(ds)"].reshape(vds.size, vgs.size)
    if not (np.allclose(gate, vgs[None, :], atol=1e-9) and np.allclose(drain, vds[:, None], atol=1e-9)):
        raise LutError(f"{path}: the gate and drain sweeps are not the grid's VGS (inner) and VDS (outer)")

    tables = {}
    for index, item in enumerate(plans):
        shape = (len(item.lengths), len(item.vsb), vds.size, vgs.size)
        table = {q: np.empty(shape) for q in QUANTITIES}
        for name, l_index, b_index, length, vsb in item.instances(index):
            for quantity in QUANTITIES:
                values = raw[f"@m.{name}.m{item.model}[{quantity}]"].reshape(vds.size, vgs.size)
                # ngspice gives cgs and cgd as dQg/dVs and dQg/dVd; the table keeps capacitances
                table[quantity][l_index, b_index] = -values if quantity in ("cgs", "cgd") else values
            strong = {q: table[q][l_index, b_index, -1, -1] for q in ("id", "gm", "cgg", "cgs")}
            if not all(value > 0 for value in strong.values()):
                text = ", ".join(f"{q} {v:.3g}" for q, v in strong.items())
                raise LutError(f"{path}: {item.model} L {length:g} um VSB {vsb:g} V at the greatest VGS and VDS "
                               f"has {text}; every one must be positive in the device's own polarity")
        tables[item.device] = table
    return tables


# build

def _run_corner(plans, corner, temps, library, grid, folder: Path, report: Callable[[str], None]):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    done = [0]

    def on_line(line: str) -> None:
        if line.startswith("binary raw file"):
            done[0] += 1
            report(f"{corner} {temps[done[0] - 1]:g} C")

    raws = [folder / f"temp{index}.raw" for index in range(len(temps))]
    try:
        ngspice.execute(deck(plans, corner, temps, library, grid), folder, on_line)
        sweeps = [read_sweep(path, plans, grid) for path in raws]
    except ngspice.NgspiceError as error:
        raise LutError(f"corner {corner}: {error}") from None
    finally:
        for path in raws:
            path.unlink(missing_ok=True)
    return {item.device: {q: np.stack([s[item.device][q] for s in sweeps]).astype(np.float32)
                          for q in QUANTITIES} for item in plans}


def in_parallel(tasks: list[Callable[[], object]], jobs: int) -> list:
    """Results of the tasks, up to jobs at a time; the first task to fail stops the rest."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task) for task in tasks]
        finished, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in finished if future.exception() is not None]
        if failed:
            for future in futures:
                future.cancel()
            raise failed[0].exception()
        return [future.result() for future in futures]


class _Progress:
    def __init__(self, total: int, progress: Callable[[str], None] | None):
        self.total, self.count, self.start = total, 0, time.monotonic()
        self.progress = progress
        self.lock = threading.Lock()

    def __call__(self, what: str) -> None:
        with self.lock:
            self.count += 1
            if self.progress is not None:
                self.progress(f"lut: {self.count} of {self.total} sweeps ({what}) after "
                              f"{time.monotonic() - self.start:.0f} s")


def build(devices, corners, temps, lengths=None, out=DEFAULT_OUT, jobs: int = 1, vsb=None,
          grid: Grid = Grid(), progress: Callable[[str], None] | None = None,
          kit_name: str | None = None) -> dict[str, Path]:
    """Sweep every device at every corner and temperature and write out/DEVICE.npz.

    Each corner is one ngspice process with its own folder under out/runs. A table is written
    only when every corner has run and been read, so a failed build leaves none behind.
    """
    if not isinstance(jobs, int) or isinstance(jobs, bool) or jobs < 1:
        raise LutError(f"jobs must be a whole number of at least 1, not {jobs!r}")
    plans, corners, temps, library = plan(devices, corners, temps, lengths, vsb, kit_name)
    grid.check()
    try:
        version = ngspice.version()
    except ngspice.NgspiceError as error:
        raise LutError(str(error)) from None

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    counter = _Progress(len(corners) * len(temps), progress)
    runs = [functools.partial(_run_corner, plans, corner, temps, library, grid, out / "runs" / corner, counter)
            for corner in corners]
    results = dict(zip(corners, in_parallel(runs, jobs)))

    files = []
    try:
        for item in plans:
            scratch = out / f".{item.device}.npz.partial"
            files.append((scratch, out / f"{item.device}.npz"))
            meta = {
                "format": FORMAT, "device": item.model, "polarity": "p" if item.sweep.polarity < 0 else "n",
                "width_um": item.width, "units": UNITS, "kit": str(library), "ngspice": version,
                "ngbehavior": ngspice.BEHAVIOR,
                "dhora": __version__, "generator": "dhora lut build",
                "convention": "voltages, currents and capacitances in the device's own polarity, "
                              "so a pfet's are positive like an nfet's; cgs and cgd are -dQg/dVs and -dQg/dVd",
            }
            arrays = {"corner": np.array(corners), "temp": np.array(temps), "l": np.array(item.lengths),
                      "card": np.array(item.cards), "vsb": np.array(item.vsb), "vds": grid.vds,
                      "vgs": grid.vgs + item.sweep.vgs_start, "meta": np.array(json.dumps(meta, sort_keys=True))}
            for quantity in QUANTITIES:
                arrays[quantity] = np.stack([results[c][item.device][quantity] for c in corners])
            with open(scratch, "wb") as handle:
                np.savez(handle, **arrays)
        for scratch, path in files:
            os.replace(scratch, path)
    finally:
        for scratch, _ in files:
            scratch.unlink(missing_ok=True)
    return {item.device: path for item, (_, path) in zip(plans, files)}


# tables

def _axis_weights(axis: np.ndarray, values: np.ndarray, name: str, device: str, logarithmic: bool = False):
    low, high = axis[0], axis[-1]
    tolerance = 1e-9 * max(1.0, abs(low), abs(high))
    outside = (values < low - tolerance) | (values > high + tolerance)
    if np.any(outside):
        bad = values[outside].flat[0]
        raise LutError(f"{device}: {name} {bad:g} is outside the table's {low:g} to {high:g}")
    if axis.size == 1:
        zeros = np.zeros(values.shape, dtype=int)
        return zeros, zeros, np.zeros(values.shape)
    clipped = np.clip(values, low, high)
    upper = np.clip(np.searchsorted(axis, clipped, side="right"), 1, axis.size - 1)
    lower = upper - 1
    if logarithmic:
        axis, clipped = np.log(axis), np.log(clipped)
    weight = (clipped - axis[lower]) / (axis[upper] - axis[lower])
    return lower, upper, weight


class Lut:
    """gm/ID tables of one device, as written by build()."""

    def __init__(self, path: Path, arrays: dict[str, np.ndarray], meta: dict):
        self.path = path
        self.meta = meta
        self.device = meta["device"]
        self.width = float(meta["width_um"])
        self.polarity = meta["polarity"]
        self.ngbehavior = meta.get("ngbehavior")
        self.corners = tuple(str(c) for c in arrays["corner"])
        self.temps = arrays["temp"].astype(float)
        self.lengths = arrays["l"].astype(float)
        self.cards = tuple(str(c) for c in arrays["card"])
        self.vsb = arrays["vsb"].astype(float)
        self.vds = arrays["vds"].astype(float)
        self.vgs = arrays["vgs"].astype(float)
        self.data = {q: arrays[q] for q in QUANTITIES}

    build = staticmethod(build)

    @classmethod
    def load(cls, device: str, folder: str | Path = DEFAULT_OUT) -> "Lut":
        """The table of device (a name such as nfet_01v8_lvt, or the path of an .npz file)."""
        path = Path(device) if str(device).endswith(".npz") else Path(folder) / f"{short_name(device)}.npz"
        if not path.is_file():
            raise LutError(f"no table at {path}; build it with dhora lut build")
        try:
            with np.load(path, allow_pickle=False) as archive:
                arrays = {key: archive[key] for key in archive.files}
        except Exception as error:
            raise LutError(f"{path} cannot be read as a table: {error}") from None
        missing = [key for key in AXES + QUANTITIES + ("card", "meta") if key not in arrays]
        if missing:
            raise LutError(f"{path} has no {', '.join(missing)}")
        try:
            meta = json.loads(str(arrays["meta"]))
        except json.JSONDecodeError:
            raise LutError(f"{path}: its metadata is not JSON") from None
        if meta.get("format") != FORMAT:
            raise LutError(f"{path} is of format {meta.get('format')}, this dhora reads {FORMAT}")
        for key in ("device", "width_um", "polarity", "ngbehavior"):
            if key not in meta:
                raise LutError(f"{path}: its metadata has no {key}")
        # the model card of a length on a bin edge follows the behaviour, so the cards would not match
        if meta["ngbehavior"] != ngspice.BEHAVIOR:
            raise LutError(f"{path} was swept with ngbehavior={meta['ngbehavior']}, where dhora "
                           f"runs ngspice with ngbehavior={ngspice.BEHAVIOR}; build it again")
        shape = tuple(arrays[axis].size for axis in AXES)
        for quantity in QUANTITIES:
            if arrays[quantity].shape != shape:
                raise LutError(f"{path}: {quantity} has shape {arrays[quantity].shape}, the axes give {shape}")
            if not np.all(np.isfinite(arrays[quantity])):
                raise LutError(f"{path}: {quantity} holds a value that is not finite")
        for axis in AXES[1:]:
            values = arrays[axis]
            if values.ndim != 1 or values.size == 0 or np.any(np.diff(values) <= 0):
                raise LutError(f"{path}: axis {axis} is not a rising list of values")
        if arrays["card"].shape != arrays["l"].shape:
            raise LutError(f"{path}: {arrays['card'].size} model cards for {arrays['l'].size} lengths")
        return cls(path, arrays, meta)

    def _corner(self, corner: str) -> int:
        if corner not in self.corners:
            raise LutError(f"{self.device}: corner {corner!r} is not in the table ({', '.join(self.corners)})")
        return self.corners.index(corner)

    def _base(self, quantities, corner, temp, l, vsb, vds, vgs) -> dict[str, np.ndarray]:
        index = self._corner(corner)
        points = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (temp, l, vsb, vds, vgs)))
        axes = (self.temps, self.lengths, self.vsb, self.vds, self.vgs)
        names = ("temperature", "L", "VSB", "VDS", "VGS")
        # L is interpolated on a log scale, where a current goes as 1/L
        weights = [_axis_weights(a, p, n, self.device, n == "L") for a, p, n in zip(axes, points, names)]

        lower, upper, weight = weights[1]
        cards = np.array(self.cards)
        across = (cards[lower] != cards[upper]) & (weight > 1e-9) & (weight < 1 - 1e-9)
        if np.any(across):
            length = points[1][across].flat[0]
            low, high = self.lengths[lower[across].flat[0]], self.lengths[upper[across].flat[0]]
            raise LutError(f"{self.device}: L {length:g} um lies between {low:g} and {high:g} um, which are on two "
                           f"model cards, and the table does not interpolate across a card edge")

        # VDS is interpolated linearly first, since a current goes as VDS in triode and is zero
        # at VDS = 0. The result is then interpolated in the other axes, on a log scale for
        # currents, conductances and capacitances, which change exponentially in weak inversion,
        # wherever every neighbouring value is positive.
        drain_lower, drain_upper, drain_weight = weights.pop(3)
        linear = {q: np.zeros(points[0].shape) for q in quantities}
        logarithmic = {q: np.zeros(points[0].shape) for q in quantities}
        for corner_bits in range(1 << len(weights)):
            factor = np.ones(points[0].shape)
            where = []
            for bit, (lower, upper, weight) in enumerate(weights):
                if corner_bits >> bit & 1:
                    factor = factor * weight
                    where.append(upper)
                else:
                    factor = factor * (1 - weight)
                    where.append(lower)
            if not np.any(factor):
                continue
            for quantity in quantities:
                table = self.data[quantity]
                below = table[(index, *where[:3], drain_lower, where[3])].astype(float)
                above = table[(index, *where[:3], drain_upper, where[3])].astype(float)
                values = below + drain_weight * (above - below)
                linear[quantity] += factor * values
                if quantity in LOGARITHMIC:
                    with np.errstate(divide="ignore", invalid="ignore"):
                        logarithmic[quantity] += np.where(factor > 0, factor * np.log(values), 0.0)

        result = {}
        for quantity in quantities:
            if quantity in LOGARITHMIC:
                result[quantity] = np.where(np.isfinite(logarithmic[quantity]), np.exp(logarithmic[quantity]),
                                            linear[quantity])
            else:
                result[quantity] = linear[quantity]
        return result

    def lookup(self, quantity: str, l, vgs, vds, vsb=0.0, corner: str = "tt", temp=27.0):
        """A stored or derived quantity at (L um, VGS, VDS, VSB V), interpolated in every axis.

        Derived quantities: gm_id, id_w (A/um), gm_gds, ft (Hz), gm_cgg (rad/s).
        """
        needed = self._needs(quantity)
        base = self._base(needed, corner, temp, l, vsb, vds, vgs)
        value = self._derive(quantity, base)
        return float(value) if np.ndim(value) == 0 else value

    def _needs(self, quantity: str) -> tuple[str, ...]:
        needs = {"gm_id": ("gm", "id"), "id_w": ("id",), "gm_gds": ("gm", "gds"), "ft": ("gm", "cgg"),
                 "gm_cgg": ("gm", "cgg")}
        if quantity in QUANTITIES:
            return (quantity,)
        if quantity in needs:
            return needs[quantity]
        raise LutError(f"unknown quantity {quantity!r}; the table has {', '.join(QUANTITIES + tuple(DERIVED))}")

    def _derive(self, quantity: str, base: dict[str, np.ndarray]) -> np.ndarray:
        with np.errstate(divide="ignore", invalid="ignore"):
            if quantity == "gm_id":
                return base["gm"] / base["id"]
            if quantity == "id_w":
                return base["id"] / self.width
            if quantity == "gm_gds":
                return base["gm"] / base["gds"]
            if quantity == "gm_cgg":
                return base["gm"] / base["cgg"]
            if quantity == "ft":
                return base["gm"] / base["cgg"] / (2 * math.pi)
        return base[quantity]

    def lookup_gmid(self, quantity: str, gm_id: float, l: float, vds: float, vsb: float = 0.0,
                    corner: str = "tt", temp: float = 27.0) -> float:
        """A quantity at the inversion level gm/ID (1/V) on the strong side of its peak.

        quantity is vgs, or any name that lookup() takes (id_w, gm_gds, ft, vdsat, ...). VGS is
        found between the two grid points that bracket gm/ID, on a log scale of gm/ID, and the
        quantity is then looked up at that VGS.
        """
        if not (isinstance(gm_id, (int, float)) and math.isfinite(gm_id) and gm_id > 0):
            raise LutError(f"gm/ID {gm_id!r} is not a positive number")
        if quantity != "vgs":
            self._needs(quantity)
        base = self._base(("gm", "id"), corner, temp, l, vsb, vds, self.vgs)
        with np.errstate(divide="ignore", invalid="ignore"):
            curve = base["gm"] / base["id"]
        usable = np.isfinite(curve) & (base["id"] > 0) & (curve > 0)
        where = f"{self.device} at L {l:g} um, VDS {vds:g} V, VSB {vsb:g} V, {corner}, {temp:g} C"
        if not np.any(usable):
            raise LutError(f"no gm/ID of {where}")
        peak = int(np.argmax(np.where(usable, curve, -np.inf)))
        if gm_id > curve[peak] * (1 + 1e-9):
            raise LutError(f"gm/ID {gm_id:g} is above the greatest, {curve[peak]:.4g}, of {where}")
        target = min(gm_id, curve[peak])
        for k in range(peak, self.vgs.size - 1):
            high, low = curve[k], curve[k + 1]
            if usable[k + 1] and high >= target >= low and high > low:
                fraction = math.log(high / target) / math.log(high / low)
                break
        else:
            raise LutError(f"gm/ID {gm_id:g} is below the least, {curve[-1]:.4g} at VGS {self.vgs[-1]:g} V, "
                           f"of {where}")
        vgs = float(self.vgs[k] + fraction * (self.vgs[k + 1] - self.vgs[k]))
        if quantity == "vgs":
            return vgs
        return self.lookup(quantity, l, vgs, vds, vsb, corner, temp)

    def export_mat(self, path: str | Path, corner: str = "tt", temp: float = 27.0) -> Path:
        """One corner and temperature in the gm/ID starter kit's .mat layout, which pygmid reads.

        The struct is named after the device; its 4-D arrays are indexed (L, VGS, VDS, VSB).
        """
        from scipy.io import savemat

        index = self._corner(corner)
        matches = np.flatnonzero(np.isclose(self.temps, temp))
        if matches.size != 1:
            raise LutError(f"{self.device}: the table has no temperature {temp:g} C "
                           f"({', '.join(f'{t:g}' for t in self.temps)})")
        names = {"ID": "id", "VT": "vth", "GM": "gm", "GMB": "gmbs", "GDS": "gds", "CGG": "cgg",
                 "CGS": "cgs", "CGD": "cgd", "VDSAT": "vdsat"}
        struct = {
            "INFO": f"{self.device} {corner} {temp:g} C, dhora lut build ({self.meta.get('ngspice', '')})",
            "CORNER": corner, "TEMP": float(self.temps[matches[0]]) + 273.15,
            "VGS": self.vgs.reshape(-1, 1), "VDS": self.vds.reshape(-1, 1), "VSB": self.vsb.reshape(-1, 1),
            "L": self.lengths.reshape(-1, 1), "W": self.width, "NFING": 1,
        }
        for field, quantity in names.items():
            table = self.data[quantity][index, matches[0]].astype(float)
            struct[field] = np.transpose(table, (0, 3, 2, 1))
        path = Path(path)
        savemat(path, {short_name(self.device): struct}, do_compression=True)
        return path


def terminal_progress(message: str) -> None:
    if sys.stderr.isatty():
        print(f"\r{message}\033[K", end="", file=sys.stderr, flush=True)
    else:
        print(message, file=sys.stderr, flush=True)
