import functools
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT_NAME = "sky130A"
PREFIX = "sky130_fd_pr__"
LIBRARY = "libs.tech/combined/sky130.lib.spice"
FET_MODELS = "libs.tech/combined/continuous/models_fet.spice"
BJT_MODELS = "libs.tech/combined/continuous/models_bjt.spice"
LAYERS = "libs.tech/klayout/tech/sky130A.lyp"

# files that every command may read; the others are checked where they are read
FILES = (LIBRARY, FET_MODELS, BJT_MODELS, LAYERS)


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    return Path(root)


def kit_dir(kit: str | None = None) -> Path:
    kit = kit or os.environ.get("PDK") or KIT_NAME
    if kit != KIT_NAME:
        raise KitError(f"kit {kit!r} is not supported; dhora targets {KIT_NAME} only")
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit folder {path} does not exist")
    return path


def kit_file(relative: str, kit: str | None = None) -> Path:
    path = kit_dir(kit) / relative
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    return path


def check(kit: str | None = None) -> Path:
    """The kit folder, once PDK_ROOT, PDK and every file of FILES have been found."""
    for relative in FILES:
        kit_file(relative, kit)
    return kit_dir(kit)


def model_library(kit: str | None = None) -> Path:
    return kit_file(LIBRARY, kit)


def _stamp(path: Path) -> tuple[int, int]:
    status = path.stat()
    return status.st_mtime_ns, status.st_size


@functools.lru_cache(maxsize=8)
def _layers(path: Path, stamp: tuple[int, int]) -> dict[str, tuple[int, int]]:
    layers = {}
    # bytes that are not text read as replacement characters, so a garbled file finds no layer
    text = path.read_text(errors="replace")
    for name, layer, datatype in re.findall(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", text):
        layers.setdefault(name, (int(layer), int(datatype)))
    if not layers:
        raise KitError(f"{path}: no layer found, so it is not the kit's KLayout layer properties")
    return layers


def layer_map(kit: str | None = None) -> dict[str, tuple[int, int]]:
    """Every kit layer, as {'met1.drawing': (68, 20), ...}, read again whenever the file changes."""
    path = kit_file(LAYERS, kit)
    return _layers(path, _stamp(path))


def layer(name: str, kit: str | None = None) -> tuple[int, int]:
    """GDS layer and datatype of a kit layer such as 'met1.drawing' or 'met1' (drawing)."""
    layers = layer_map(kit)
    # a few layers, such as urpm, have no purpose in the kit's layer map
    for key in (name,) if "." in name else (f"{name}.drawing", name):
        if key in layers:
            return layers[key]
    raise KitError(f"layer {name!r} is not in the kit's layer map")


def device_name(name: str) -> str:
    return name if name.startswith(PREFIX) else PREFIX + name


# model bins

def _picometres(value_um: float) -> int:
    return round(value_um * 1e6)


@dataclass(frozen=True)
class Bin:
    """One binned model card. Sizes are in um, the unit of the kit's instances.

    A bin holds l_min <= L < l_max and w_min <= W < w_max, which is how ngspice picks
    the card. Edges are compared on a 1 pm grid so that 0.42 um meets a card edge
    written as 4.2E-7.
    """

    model: str
    l_min: float
    l_max: float
    w_min: float
    w_max: float

    def holds(self, w: float, l: float) -> bool:
        length, width = _picometres(l), _picometres(w)
        return (_picometres(self.l_min) <= length < _picometres(self.l_max)
                and _picometres(self.w_min) <= width < _picometres(self.w_max))


@dataclass(frozen=True)
class DeviceBins:
    device: str
    bins: tuple[Bin, ...]

    @property
    def l_least(self) -> float:
        return min(b.l_min for b in self.bins)

    @property
    def l_greatest(self) -> float:
        return max(b.l_max for b in self.bins)

    @property
    def w_least(self) -> float:
        return min(b.w_min for b in self.bins)

    @property
    def w_greatest(self) -> float:
        return max(b.w_max for b in self.bins)

    @property
    def lengths(self) -> tuple[tuple[float, float], ...]:
        return tuple(sorted({(b.l_min, b.l_max) for b in self.bins}))

    @property
    def widths(self) -> tuple[tuple[float, float], ...]:
        return tuple(sorted({(b.w_min, b.w_max) for b in self.bins}))

    def find(self, w: float, l: float) -> Bin | None:
        return next((b for b in self.bins if b.holds(w, l)), None)


def _cards(text: str) -> list[str]:
    cards: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


_EDGE = re.compile(r"(?<![\w])(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", re.IGNORECASE)


def _edge(path: Path, model: str, values: dict[str, str], key: str) -> float:
    if key not in values:
        raise KitError(f"{path}: model card {model} has no {key}")
    try:
        value = round(float(values[key]) * 1e12) / 1e6
    except (ValueError, OverflowError):
        raise KitError(f"{path}: model card {model} has {key} = {values[key]!r}, not a number") from None
    if not math.isfinite(value) or value < 0:
        raise KitError(f"{path}: model card {model} has {key} = {values[key]!r}")
    return value


@functools.lru_cache(maxsize=8)
def _fet_bins(path: Path, stamp: tuple[int, int]) -> dict[str, tuple[Bin, ...]]:
    subckt = None
    found: dict[str, list[Bin]] = {}
    for card in _cards(path.read_text()):
        words = card.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            subckt = words[1]
        elif keyword == ".ends":
            subckt = None
        elif keyword == ".model" and subckt and len(words) > 1:
            values = {key.lower(): value for key, value in _EDGE.findall(card)}
            if not values:
                continue
            model = words[1]
            edges = [_edge(path, model, values, key) for key in ("lmin", "lmax", "wmin", "wmax")]
            if edges[0] >= edges[1] or edges[2] >= edges[3]:
                raise KitError(f"{path}: model card {model} has an empty bin")
            found.setdefault(subckt, []).append(Bin(model, *edges))
    return {name: tuple(bins) for name, bins in found.items()}


def device_bins(device: str, kit: str | None = None) -> DeviceBins:
    name = device_name(device)
    path = kit_file(FET_MODELS, kit)
    bins = _fet_bins(path, _stamp(path)).get(name)
    if not bins:
        raise KitError(f"{name} has no binned model cards in {path}")
    return DeviceBins(name, bins)


def check_size(device: str, w: float, l: float, fingers: int = 1, kit: str | None = None) -> Bin:
    """Model bin of a device of total width w and length l (um) drawn as fingers fingers.

    ngspice bins on the width of one finger, so that is the width checked.
    """
    bins = device_bins(device, kit)
    if fingers < 1 or not all(math.isfinite(v) and v > 0 for v in (w, l)):
        raise KitError(f"{bins.device}: W {w} um, L {l} um, {fingers} fingers is not a device size")
    finger = w / fingers
    found = bins.find(finger, l)
    if found is None:
        raise KitError(
            f"{bins.device}: W {finger:g} um (one finger), L {l:g} um is in no model bin; "
            f"the kit has L from {bins.l_least:g} to below {bins.l_greatest:g} um "
            f"and W from {bins.w_least:g} to below {bins.w_greatest:g} um")
    return found


# fixed-layout devices

_FIXED = re.compile(r"_(W(\d+)p(\d+)L(\d+)p(\d+))$")


@functools.lru_cache(maxsize=8)
def _subckts(path: Path, stamp: tuple[int, int]) -> dict[str, tuple[str, ...]]:
    """Terminals of every subcircuit of a model file, by its name as written."""
    found = {}
    for name, rest in re.findall(r"^\s*\.subckt\s+(\S+)(.*)$", path.read_text(), re.IGNORECASE | re.MULTILINE):
        found.setdefault(name, tuple(word for word in rest.split() if "=" not in word))
    return found


def subckt_terminals(model: str, relative: str, kit: str | None = None) -> tuple[str, ...] | None:
    """Terminal names of a kit subcircuit in netlist order, from the model file at relative, or None."""
    path = kit_file(relative, kit)
    for name, terminals in _subckts(path, _stamp(path)).items():
        if name.lower() == model.lower():
            return terminals
    return None


def fixed_sizes(device: str, kit: str | None = None) -> dict[str, tuple[float, float]]:
    """Drawn sizes of a fixed-layout device such as pnp_05v5, as {'W3p40L3p40': (3.4, 3.4)}."""
    name = device_name(device)
    path = kit_file(BJT_MODELS, kit)
    sizes = {}
    for subckt in _subckts(path, _stamp(path)):
        match = _FIXED.search(subckt)
        if match and subckt[:match.start()] == name:
            tag, w_int, w_frac, l_int, l_frac = match.groups()
            sizes[tag] = (float(f"{w_int}.{w_frac}"), float(f"{l_int}.{l_frac}"))
    if not sizes:
        raise KitError(f"{name} has no fixed-size subcircuit in {path}")
    return dict(sorted(sizes.items()))
