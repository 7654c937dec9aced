import functools
import math
import re

import klayout.db as db

from dhora import kit
from dhora.layout.device import GRID, Device
from dhora.layout.devices import KEEPOUT, tap_ring
from dhora.layout.drawing import BAR, DBU, STEP, Drawing, at_least, fit_row, tag, um
from dhora.layout.drawing import nm as grid_nm
from dhora.layout.place import UNIT_PROPERTY
from dhora.layout.rules import (BODY_MIN, CAPM_M3_ENC, CAPM_M3_SPACE, CAPM_SPACE, CAPM_VIA2_SPACE, CAPM_VIA3_ENC,
                                HEAD_CUT, HEAD_CUT_LENGTH, HEAD_CUT_SPACE, IMPLANT_ENC, LI_LICON_END, LICON_POLY_END,
                                M1_MCON_END, MCON, MCON_SPACE, METAL_SPACE, PLATE_SPACE, POLY_SPACE, RES_DIFF_SPACE,
                                RES_NPC_ENC, RES_PSDM_ENC, RES_URPM_ENC, URPM_SPACE, URPM_WIDTH, VIA1, VIA1_PITCH, VIA2,
                                VIA2_END, VIA2_SPACE, VIA3, VIA3_END, VIA3_SPACE)

XHIGH = "sky130_fd_pr__res_xhigh_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RES_MODELS = "libs.tech/combined/continuous/models_resistors.spice"
RES_PARAMETERS = "libs.tech/combined/continuous/parameters_res_nom.spice"
FET_PARAMETERS = "libs.tech/combined/continuous/parameters_fet_tt.spice"
FIXED_RESISTORS = "libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"
PCELLS = "libs.tech/magic/sky130A.tcl"

# precision resistor heads and via stacks
HEAD = HEAD_CUT_LENGTH + LICON_POLY_END
VIA_STACK_PAD = max(VIA3 + 2 * VIA3_END, VIA2 + 2 * VIA2_END, BAR)
VIA_STACK_PITCH = max(VIA3 + VIA3_SPACE, VIA2 + VIA2_SPACE, VIA1_PITCH)

# keep-out margins, half the spacing of the layer at the cell edge
RES_MARGIN = URPM_SPACE // 2
MIM_MARGIN = PLATE_SPACE // 2

UNIT_SPACE = 1000

assert CAPM_M3_SPACE - CAPM_M3_ENC >= PLATE_SPACE
assert RES_URPM_ENC + RES_MARGIN + KEEPOUT + IMPLANT_ENC >= RES_DIFF_SPACE


class PassiveError(ValueError):
    pass


# kit facts

@functools.lru_cache(maxsize=16)
def _read(path, stamp: tuple[int, int]) -> str:
    return path.read_text()


def _kit_text(relative: str):
    path = kit.kit_file(relative)
    status = path.stat()
    return path, _read(path, (status.st_mtime_ns, status.st_size))


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def xhigh_widths() -> dict[float, str]:
    """Widths (um) of the fixed-width res_xhigh_po subcircuits in the kit, with their names."""
    path, text = _kit_text(FIXED_RESISTORS)
    names = re.findall(rf"^\s*\.subckt\s+({XHIGH}_(\d+)p(\d+))\s", text, re.IGNORECASE | re.MULTILINE)
    if not names:
        raise kit.KitError(f"{path} has no {XHIGH}_<w> subcircuit")
    return {float(f"{whole}.{fraction}"): name for name, whole, fraction in names}


def _corner_value(relative: str, name: str) -> float:
    path, text = _kit_text(relative)
    match = re.search(rf"\b{name}\s*=\s*\{{\s*({_NUMBER})\s*\+\s*corner_factor\s*\*\s*({_NUMBER})\s*\}}", text)
    if not match:
        raise kit.KitError(f"{path}: no value of {name} in the form {{a+corner_factor*b}}")
    return float(match.group(1)) + float(match.group(2))


def xhigh_model() -> dict[str, float]:
    """Constants of the res_xhigh_po model at tt, read from the kit's continuous models."""
    path, text = _kit_text(RES_MODELS)
    block = re.search(rf"^\.subckt\s+{XHIGH}\s.*?^\.ends\s+{XHIGH}\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise kit.KitError(f"{path} has no subcircuit {XHIGH}")
    body = re.sub(r"\s+", "", block.group(0))
    n = f"({_NUMBER})"
    forms = {
        "leff": rf"leff={{l-{n}}}",
        "weff": rf"weff={{w-{n}\+2\*sw_polycd}}",
        "rhead": rf"rhead0={{{n}/\(weff-{n}\*max\({n}-w,0\)\+{n}\)}}",
        "rbody": rf"rbody0={{sw_{XHIGH}_rs\*leff/\(weff-{n}\*max\({n}-w,0\)\)}}",
    }
    found = {}
    for key, form in forms.items():
        match = re.search(form, body)
        if not match:
            raise kit.KitError(f"{path}: {XHIGH} no longer has the {key} equation in the form this code reads")
        found[key] = [float(value) for value in match.groups()]
    if found["rhead"][1:3] != found["rbody"]:
        raise kit.KitError(f"{path}: {XHIGH} narrows its head and body by different terms")
    return {
        "dl": found["leff"][0],
        "dw": found["weff"][0],
        "head": found["rhead"][0],
        "crowding": found["rhead"][1],
        "crowding_width": found["rhead"][2],
        "head_width": found["rhead"][3],
        "rs": _corner_value(RES_PARAMETERS, f"sw_{XHIGH}_rs"),
        "head_factor": _corner_value(RES_PARAMETERS, "sw_poly_head_res"),
        "polycd": _corner_value(FET_PARAMETERS, "sw_polycd"),
    }


def xhigh_resistance(w: float, l: float) -> float:
    """Resistance (Ohm) of one res_xhigh_po of width w and body length l (um), tt, no bias.

    The model's equations: the body is rs * (l - dl) / weff with weff = w - dw + 2 * sw_polycd,
    less a crowding term below 0.69 um, and each of the two heads is 188.2 / (weff + 1.41).
    """
    _xhigh_width(w)
    if not isinstance(l, (int, float)) or not (math.isfinite(l) and l > 0):
        raise PassiveError(f"{XHIGH}: body length {l!r} um must be a positive number")
    m = xhigh_model()
    weff = w - m["dw"] + 2 * m["polycd"] - m["crowding"] * max(m["crowding_width"] - w, 0.0)
    body = m["rs"] * (l - m["dl"]) / weff
    head = m["head_factor"] * m["head"] / (weff + m["head_width"])
    return body + 2 * head


def unit_length(w: float, resistance: float) -> float:
    """Body length (um, on the layout grid) of a res_xhigh_po unit of width w closest to resistance."""
    _xhigh_width(w)
    if not isinstance(resistance, (int, float)) or not (math.isfinite(resistance) and resistance > 0):
        raise PassiveError(f"{XHIGH}: resistance {resistance!r} Ohm must be a positive number")
    per_um = xhigh_resistance(w, 2.0) - xhigh_resistance(w, 1.0)
    exact = 1.0 + (resistance - xhigh_resistance(w, 1.0)) / per_um
    if exact <= 0:
        raise PassiveError(f"{XHIGH}: {resistance} Ohm is below the heads' resistance at width {w} um")
    steps = math.floor(exact / GRID)
    lengths = [round(s * GRID, 6) for s in (steps, steps + 1) if s > 0]
    best = min(lengths, key=lambda l: abs(xhigh_resistance(w, l) - resistance))
    _xhigh_length(w, best)
    return best


def pcell_defaults(device: str) -> dict[str, str]:
    """Parameter defaults of a kit PCell, as written in sky130A.tcl."""
    path, text = _kit_text(PCELLS)
    match = re.search(rf"proc sky130::{device}_defaults \{{\}} \{{\s*return \{{(.*?)\}}\s*\}}", text, re.DOTALL)
    if not match:
        raise kit.KitError(f"{path} has no defaults for {device}")
    words = re.findall(r"\{[^}]*\}|[^\s\\]+", match.group(1))
    if len(words) % 2:
        raise kit.KitError(f"{path}: the defaults of {device} do not pair up")
    return dict(zip(words[::2], words[1::2]))


def _pcell_number(device: str, key: str) -> float:
    defaults = pcell_defaults(device)
    try:
        return float(defaults[key])
    except (KeyError, ValueError):
        raise kit.KitError(f"{PCELLS}: {device} has no number for {key}") from None


def mim_limits() -> tuple[float, float, float, float]:
    """Least and greatest W and L (um) of one cap_mim_m3_1, from the kit's PCell.

    The model files give no range for this device.
    """
    return tuple(_pcell_number(MIM, key) for key in ("wmin", "wmax", "lmin", "lmax"))


# checks of sizes

_nm = functools.partial(grid_nm, error=PassiveError)


def xhigh_model_width(model: str) -> float:
    """Width (um) of a fixed-width res_xhigh_po subcircuit of the kit, from its name."""
    for width, name in xhigh_widths().items():
        if name == model:
            return width
    raise PassiveError(f"{model!r} is not a fixed-width {XHIGH} of the kit")


def _xhigh_width(w: float) -> str:
    widths = xhigh_widths()
    for width, name in widths.items():
        if isinstance(w, (int, float)) and abs(w - width) < 1e-9:
            return name
    listed = ", ".join(f"{width:g}" for width in sorted(widths))
    raise PassiveError(f"{XHIGH} comes in the widths {listed} um only, not {w!r}")


def _xhigh_length(w: float, l: float) -> int:
    name = _xhigh_width(w)
    length = _nm(l, f"{name} body length")
    least = max(_pcell_number(name, "lmin"), (BODY_MIN + 2 * LICON_POLY_END) * DBU)
    if length < round(least / DBU):
        raise PassiveError(f"{name}: body length {l} um is below the least of {least:g} um")
    return length


# res_xhigh_po

def _resistor(drawing: Drawing, left: int, width: int, length: int, bottom: int = 0) -> tuple[db.Box, db.Box]:
    """One vertical resistor, body from y = bottom to bottom + length; returns the li1 boxes of its heads.

    Each head's contact slots start at the body's edge, where Magic ends the poly.res marker,
    so that Magic extracts the body length as l.
    """
    top = bottom + length
    drawing.box("poly", db.Box(left, bottom - HEAD, left + width, top + HEAD))
    drawing.box("poly.res", db.Box(left, bottom, left + width, top))
    heads = []
    for cut_bottom in (bottom - HEAD_CUT_LENGTH, top):
        for x in fit_row(left + LICON_POLY_END, left + width - LICON_POLY_END, HEAD_CUT, HEAD_CUT_SPACE):
            drawing.box("licon1", db.Box(x, cut_bottom, x + HEAD_CUT, cut_bottom + HEAD_CUT_LENGTH))
        heads.append(db.Box(left, cut_bottom - LI_LICON_END, left + width, cut_bottom + HEAD_CUT_LENGTH + LI_LICON_END))
    return heads[0], heads[1]


def _pin(drawing: Drawing, head: db.Box) -> db.Box:
    """mcon array and met1 over a head's li1; returns the met1 box."""
    drawing.box("met1", head)
    for x in fit_row(head.left + M1_MCON_END, head.right - M1_MCON_END, MCON, MCON_SPACE):
        for y in fit_row(head.bottom + M1_MCON_END, head.top - M1_MCON_END, MCON, MCON_SPACE):
            drawing.box("mcon", db.Box(x, y, x + MCON, y + MCON))
    return head


def _implants(drawing: Drawing, poly: db.Box | None = None) -> db.Box:
    """psdm, npc and urpm over all resistors of the drawing, or over poly; returns the keep-out."""
    poly = drawing.bbox("poly") if poly is None else poly
    psdm = poly.enlarged(RES_PSDM_ENC, RES_PSDM_ENC)
    urpm = at_least(poly.enlarged(RES_URPM_ENC, RES_URPM_ENC), URPM_WIDTH)
    drawing.box("psdm", psdm)
    drawing.box("npc", poly.enlarged(RES_NPC_ENC, RES_NPC_ENC))
    drawing.box("urpm", urpm)
    keepout = urpm.enlarged(RES_MARGIN, RES_MARGIN) + psdm.enlarged(KEEPOUT, KEEPOUT)
    metal = drawing.bbox("li1", "met1")
    return keepout + metal.enlarged(METAL_SPACE // 2, METAL_SPACE // 2)


def _pitch(width: int, space: float) -> int:
    gap = _nm(space, "space between resistors")
    if gap < POLY_SPACE:
        raise PassiveError(f"space between resistors {space} um is below {POLY_SPACE * DBU:g} um (poly.2)")
    return width + gap


def res_xhigh_po(layout: db.Layout, w: float, l: float, name: str | None = None) -> Device:
    """One res_xhigh_po of width w and body length l (um), drawn vertically: 'r0' below, 'r1' above.

    The body length is the poly.res marker's length, which Magic extracts as l. The heads
    add their own resistance (see xhigh_resistance). The substrate terminal is left to a
    tap ring or taps placed next to the keep-out.
    """
    model = _xhigh_width(w)
    width, length = _nm(w, f"{model} width"), _xhigh_length(w, l)
    cell, pins, keepout = _meander(layout, width, length, 1, _pitch(width, UNIT_SPACE * DBU), name or f"xres_{tag(w)}_l{tag(l)}")
    return Device(cell, model, pins, keepout, {"w": w, "l": l, "resistance": xhigh_resistance(w, l)})


def res_series(layout: db.Layout, w: float, l_total: float, segments: int, name: str | None = None,
               space: float = UNIT_SPACE * DBU) -> Device:
    """A meander of equal res_xhigh_po segments side by side, joined head to head on li1.

    Pins 'r0' (first segment, below) and 'r1' (last segment, above or below). LVS merges the
    segments into one resistor of length l_total.
    """
    model = _xhigh_width(w)
    if not isinstance(segments, int) or isinstance(segments, bool) or segments < 1:
        raise PassiveError(f"{model} series needs a whole number of segments of at least 1, not {segments!r}")
    total = _nm(l_total, f"{model} total length")
    if total % (segments * STEP):
        raise PassiveError(f"{model}: {l_total} um in {segments} segments is off the {GRID} um grid")
    l = round(total // segments * DBU, 6)
    width, length = _nm(w, f"{model} width"), _xhigh_length(w, l)
    cell, pins, keepout = _meander(layout, width, length, segments, _pitch(width, space),
                                   name or f"xres_{tag(w)}_l{tag(l_total)}_s{segments}")
    return Device(cell, model, pins, keepout,
                  {"w": w, "l": l_total, "segments": segments, "segment_l": l,
                   "resistance": segments * xhigh_resistance(w, l)})


def _meander(layout, width, length, segments, pitch, name):
    """Equal resistors side by side at pitch (nm), joined head to head on li1.

    Returns the cell, pins 'r0' (first segment, below) and 'r1' (last segment) and the
    keep-out, in um with the keep-out's lower left corner at the origin.
    """
    drawing = Drawing()
    heads = [_resistor(drawing, n * pitch, width, length) for n in range(segments)]

    # joins alternate between the top and bottom heads
    for n in range(segments - 1):
        side = 1 if n % 2 == 0 else 0
        drawing.box("li1", heads[n][side] + heads[n + 1][side])
    first = heads[0][0]
    last = heads[-1][1] if segments % 2 else heads[-1][0]
    for head in (first, last):
        drawing.box("li1", head)
    pins = {"r0": _pin(drawing, first), "r1": _pin(drawing, last)}
    keepout = _implants(drawing)
    shift = db.Vector(-keepout.left, -keepout.bottom)
    cell = drawing.emit(layout, name, shift)
    return cell, {pin: [um(box, shift)] for pin, box in pins.items()}, um(keepout, shift)


def _array_lengths(model: str, w: float, l, pattern: str) -> dict[str, int]:
    """Body length (nm) of every letter of pattern, from one length or a length per letter."""
    if isinstance(l, dict):
        missing = sorted(set(pattern) - set(l))
        if missing:
            raise PassiveError(f"{model} array: no length for unit {', '.join(missing)} of pattern {pattern!r}")
        lengths = {letter: _xhigh_length(w, l[letter]) for letter in sorted(set(pattern))}
    else:
        length = _xhigh_length(w, l)
        lengths = {letter: length for letter in sorted(set(pattern))}
    longest = max(lengths.values())
    for letter, length in lengths.items():
        if (longest - length) % (2 * STEP):
            raise PassiveError(f"{model} array: unit {letter} is {(longest - length) * DBU:g} um shorter than the "
                               f"longest, which cannot be centred on the {GRID} um grid")
    return lengths


def res_array(layout: db.Layout, w: float, l, pattern: str, name: str | None = None,
              space: float = UNIT_SPACE * DBU, ring: bool = True, tie_dummies: bool = False,
              group: str | None = None) -> Device:
    """A row of res_xhigh_po units at one pitch, in the order of pattern (e.g. 'DAAABD').

    l is one body length for every unit, or a dict of lengths by letter. Shorter units are
    centred on the longest, so that every unit's centre lies on one line. Unit n (counted from
    the left, dummies included) has pins 'un.r0' (below) and 'un.r1' (above). Every dummy ('D')
    is shorted end to end by a narrow met1 bar, which keeps it clear of the wide-metal rule, and
    the dummies are joined by a met1 strap above the top heads, pin 'dummy'. With ring, a p+ tap
    ring from devices.tap_ring surrounds the row, pin 'sub', and tie_dummies joins the strap to
    the ring's upper pad inside the cell.

    The poly of each unit is drawn in a subcell of its letter. With group, every unit instance
    carries the tag GROUP/LETTER that the centroid check reads.
    """
    model = _xhigh_width(w)
    if not isinstance(pattern, str) or not pattern or not pattern.isalpha():
        raise PassiveError(f"{model} array needs a pattern of unit letters such as 'DAABBD', not {pattern!r}")
    if tie_dummies and not (ring and "D" in pattern):
        raise PassiveError(f"{model} array: tie_dummies needs the ring and at least one dummy")
    width = _nm(w, f"{model} width")
    lengths = _array_lengths(model, w, l, pattern)
    longest = max(lengths.values())
    pitch = _pitch(width, space)

    # one body per letter, centred on the longest
    bodies = {}
    for letter, length in lengths.items():
        body = Drawing()
        heads = _resistor(body, 0, width, length, (longest - length) // 2)
        bodies[letter] = (body, heads)

    drawing = Drawing()
    poly = db.Box()
    pins = {}
    dummies = []
    for n, letter in enumerate(pattern):
        body, heads = bodies[letter]
        poly += body.bbox("poly").moved(n * pitch, 0)
        bottom, top = (head.moved(n * pitch, 0) for head in heads)
        drawing.box("li1", bottom)
        drawing.box("li1", top)
        if letter == "D":
            dummies.append((bottom, top))
        else:
            pins[f"u{n}.r0"] = _pin(drawing, bottom)
            pins[f"u{n}.r1"] = _pin(drawing, top)

    # dummies and their strap
    if dummies:
        strap_bottom = drawing.bbox("li1").top + METAL_SPACE
        strap = db.Box(dummies[0][0].left, strap_bottom, dummies[-1][0].right, strap_bottom + BAR)
        for bottom, top in dummies:
            _pin(drawing, bottom)
            _pin(drawing, top)
            middle = (bottom.left + bottom.right) // 2 // STEP * STEP
            drawing.box("met1", db.Box(middle - BAR // 2, bottom.bottom, middle + BAR // 2, strap.top))
        drawing.box("met1", strap)
        pins["dummy"] = strap

    keepout = _implants(drawing, poly)
    shift = db.Vector(-keepout.left, -keepout.bottom)
    single = not isinstance(l, dict)
    cell = drawing.emit(layout, name or f"xres_{tag(w)}_l{tag(l) if single else 'x'}_{pattern}", shift)
    cells = {letter: body.emit(layout, f"{cell.name}_{letter}", shift) for letter, (body, _) in bodies.items()}
    for n, letter in enumerate(pattern):
        instance = cell.insert(db.CellInstArray(cells[letter].cell_index(), db.Trans(n * pitch, 0)))
        if group is not None:
            instance.set_property(UNIT_PROPERTY, f"{group}/{letter}")

    pins = {pin: [um(box, shift)] for pin, box in pins.items()}
    keepout = um(keepout, shift)
    resistance = {letter: xhigh_resistance(w, length * DBU) for letter, length in lengths.items()}
    params = {"w": w, "l": l, "pattern": pattern, "pitch": pitch * DBU,
              "units": {n: letter for n, letter in enumerate(pattern)},
              "resistance": xhigh_resistance(w, l) if single else resistance, "ring": None}
    if not ring:
        return Device(cell, model, pins, keepout, params)

    # guard ring, and the strap joined to its upper pad
    guard = tap_ring(layout, keepout, "p", name=f"{cell.name}_ring")
    cell.insert(db.CellInstArray(guard.cell.cell_index(), db.Trans()))
    pins["sub"] = guard.pins["b"]
    params["ring"] = "devices.tap_ring"
    if tie_dummies:
        pad = max(guard.pins["b"], key=lambda box: box.top)
        strap = pins["dummy"][0]
        met1 = layout.layer(*kit.layer("met1"))
        cell.shapes(met1).insert(db.DBox(min(strap.left, pad.left), strap.bottom, max(strap.right, pad.right), strap.top))
        cell.shapes(met1).insert(db.DBox(pad.left, strap.bottom, pad.right, pad.top))
        params["ring"] = "devices.tap_ring, dummies tied"
    shift = db.DVector(-guard.keepout.left, -guard.keepout.bottom)
    cell.transform(db.DTrans(shift))
    pins = {pin: [box.moved(shift) for box in boxes] for pin, boxes in pins.items()}
    return Device(cell, model, pins, guard.keepout.moved(shift), params)


# cap_mim_m3_1

def _mim_size(w: float, l: float) -> tuple[int, int]:
    w_min, w_max, l_min, l_max = mim_limits()
    width, length = _nm(w, f"{MIM} W"), _nm(l, f"{MIM} L")
    if not (w_min - 1e-9 <= w <= w_max + 1e-9 and l_min - 1e-9 <= l <= l_max + 1e-9):
        raise PassiveError(f"{MIM}: W {w} um, L {l} um is outside the kit's range of "
                           f"W {w_min:g} to {w_max:g} um and L {l_min:g} to {l_max:g} um")
    return width, length


def _via_row(drawing: Drawing, bar: db.Box, layers: tuple[str, ...]):
    """Stacked vias along a bar's long side, centred on one another and on the bar's middle line."""
    size = {"via": VIA1, "via2": VIA2, "via3": VIA3}
    across = bar.width() < bar.height()
    start, end = (bar.bottom, bar.top) if across else (bar.left, bar.right)
    middle = bar.center().x if across else bar.center().y
    for position in fit_row(start + VIA3_END, end - VIA3_END, VIA3, VIA_STACK_PITCH - VIA3):
        centre = position + VIA3 // 2
        for layer in layers:
            half = size[layer] // 2
            x, y = (middle, centre) if across else (centre, middle)
            drawing.box(layer, db.Box(x - half, y - half, x + half, y + half))


def _mim_rows(pattern, rows, cols) -> list[str]:
    """The rows of a unit pattern, bottom first, or rows x cols of 'A' without one."""
    if pattern is None:
        for count, what in ((rows, "rows"), (cols, "columns")):
            if not isinstance(count, int) or isinstance(count, bool) or count < 1:
                raise PassiveError(f"{MIM} array needs a whole number of {what} of at least 1, not {count!r}")
        return ["A" * cols] * rows
    if not isinstance(pattern, str) or not pattern:
        raise PassiveError(f"{MIM} array needs a pattern of unit letters such as 'ABBA', not {pattern!r}")
    lines = pattern.split("/")
    if not all(lines):
        raise PassiveError(f"{MIM} array: pattern {pattern!r} has an empty row")
    bad = sorted({c for c in pattern.replace("/", "") if not (c.isascii() and c.isalpha())})
    if bad:
        raise PassiveError(f"{MIM} array: pattern {pattern!r} has characters that are not unit letters: "
                           f"{' '.join(map(repr, bad))}")
    if len({len(line) for line in lines}) > 1:
        raise PassiveError(f"{MIM} array: pattern {pattern!r} has rows of different lengths")
    if "D" in pattern:
        raise PassiveError(f"{MIM} array: pattern {pattern!r} has dummies (D), which this generator does not draw")
    letters = sorted(set(pattern) - {"/"})
    if len(letters) > 2:
        raise PassiveError(f"{MIM} array: pattern {pattern!r} has {len(letters)} letters, "
                           "but at most two capacitors can share one plate")
    if len(letters) == 2 and len(lines) > 1:
        raise PassiveError(f"{MIM} array: pattern {pattern!r} has two letters in {len(lines)} rows, "
                           "but two capacitors are drawn in one row only")
    for count, what, found in ((rows, "rows", len(lines)), (cols, "columns", len(lines[0]))):
        if count is not None and (type(count) is not int or count != found):
            raise PassiveError(f"{MIM} array: {count!r} {what} disagree with the {found} of pattern {pattern!r}")
    return lines


def _mim_tap(drawing: Drawing, capms: db.Box, above: bool) -> tuple[db.Box, db.Box]:
    """A met3 island past the plate with via3, via2 and via1, met4 over it and a met1 pin bar beyond it.

    Returns the island and the pin bar.
    """
    if above:
        bottom = capms.top + CAPM_M3_SPACE
        row = db.Box(capms.left, bottom, capms.right, bottom + VIA_STACK_PAD)
        bar = db.Box(capms.left, row.top + METAL_SPACE, capms.right, row.top + METAL_SPACE + BAR)
    else:
        top = capms.bottom - CAPM_M3_SPACE
        row = db.Box(capms.left, top - VIA_STACK_PAD, capms.right, top)
        bar = db.Box(capms.left, row.bottom - METAL_SPACE - BAR, capms.right, row.bottom - METAL_SPACE)
    for layer in ("met4", "met3", "met2"):
        drawing.box(layer, row)
    drawing.box("met1", row + bar)
    _via_row(drawing, row, ("via3", "via2", "via"))
    return row, bar


def mim_array(layout: db.Layout, w: float, l: float, rows: int | None = None, cols: int | None = None,
              name: str | None = None, pattern: str | None = None, group: str | None = None) -> Device:
    """cap_mim_m3_1 units of W w and L l (um) on one met3 bottom plate, rows x cols of them or as in pattern.

    Without a pattern, or with a pattern of one letter (rows bottom first, split by '/'), the
    array is one capacitor. A met4 sheet joins the top plates to a met3 island above the bottom
    plate, and pin 'c0' (top plate) is a met1 bar above that island. Pin 'c1' (bottom plate) is a
    met1 bar along the bottom edge, next to a via2 and via1 row on a widening of the plate.

    A pattern of two letters in one row (e.g. 'ABBA') is two capacitors with a common bottom
    plate. Every run of neighbouring units of the letter that comes first in the alphabet has
    its own met4 sheet up to an island above the row (pin 'c0.A'), and every run of the other
    letter one down to an island below it (pin 'c0.B'). The bottom plate then comes down through
    via2 and via1 columns at both ends of the row, each with a met1 bar beyond it, and 'c1'
    lists both bars. Dummies are not drawn.

    Each top plate (capm, its via3 and the met4 over it) is an instance of a unit cell of its
    letter. With group, every unit instance carries the tag GROUP/LETTER that the centroid
    check reads. Magic derives its MiM layers from capm and met3 within one cell, so a layout
    holding these cells must be flattened, or read with 'gds flatglob' naming the unit cells,
    before Magic extracts it.

    The cell draws met1, met2, met3, capm, met4 and via1 to via3, and its met2 lies only over
    the via rows, listed in params['met2'].
    """
    lines = _mim_rows(pattern, rows, cols)
    if group is not None and (not isinstance(group, str) or not group or "/" in group):
        raise PassiveError(f"{MIM} array: group {group!r} must be a name without '/'")
    width, length = _mim_size(w, l)
    letters = sorted(set("".join(lines)))
    rows, cols = len(lines), len(lines[0])

    # one top plate per letter
    units = {}
    for letter in letters:
        unit = Drawing()
        capm = db.Box(0, 0, width, length)
        unit.box("capm", capm)
        unit.box("met4", capm)
        inner = capm.enlarged(-CAPM_VIA3_ENC, -CAPM_VIA3_ENC)
        for x in fit_row(inner.left, inner.right, VIA3, VIA3_SPACE):
            for y in fit_row(inner.bottom, inner.top, VIA3, VIA3_SPACE):
                unit.box("via3", db.Box(x, y, x + VIA3, y + VIA3))
        units[letter] = unit
    places = [(letter, db.Vector(col * (width + CAPM_SPACE), row * (length + CAPM_SPACE)))
              for row, line in enumerate(lines) for col, letter in enumerate(line)]
    capms = db.Box()
    for _, offset in places:
        capms += db.Box(0, 0, width, length).moved(offset)
    plate = capms.enlarged(CAPM_M3_ENC, CAPM_M3_ENC)
    drawing = Drawing()

    # Each via row's met2 stays one spacing clear of its pin bar, so that a router's met2
    # landing on the bar never meets it.

    if len(letters) == 1:
        # top plates through one met4 sheet
        top_row, c0 = _mim_tap(drawing, capms, above=True)
        drawing.box("met4", db.Box(capms.left, capms.bottom, capms.right, top_row.bottom))

        # bottom plate, widened below for its via row
        row_top = capms.bottom - CAPM_VIA2_SPACE - (VIA_STACK_PAD - VIA2) // 2
        bottom_row = db.Box(plate.left, row_top - VIA_STACK_PAD, plate.right, row_top)
        c1 = db.Box(plate.left, bottom_row.bottom - METAL_SPACE - BAR, plate.right, bottom_row.bottom - METAL_SPACE)
        drawing.box("met3", plate + bottom_row)
        drawing.box("met2", bottom_row)
        drawing.box("met1", bottom_row + c1)
        _via_row(drawing, bottom_row, ("via2", "via"))
        pins = {"c0": [c0], "c1": [c1]}
        met2 = [bottom_row, top_row]
    else:
        # top plates, one letter up and the other down
        first, second = letters
        top_row, top_bar = _mim_tap(drawing, capms, above=True)
        bottom_row, bottom_bar = _mim_tap(drawing, capms, above=False)

        # Neighbours of one letter share one met4 sheet, gaps included. A narrower join across
        # the 0.84 um gap lies in the halo of both wide plates, which Magic flags as met4.5a.
        runs = []
        for letter, offset in places:
            capm = db.Box(0, 0, width, length).moved(offset)
            if runs and runs[-1][0] == letter:
                runs[-1][1] += capm
            else:
                runs.append([letter, capm])
        for letter, span in runs:
            if letter == first:
                drawing.box("met4", db.Box(span.left, span.bottom, span.right, top_row.bottom))
            else:
                drawing.box("met4", db.Box(span.left, bottom_row.top, span.right, span.top))

        # bottom plate, widened at both ends for its via columns
        reach = CAPM_VIA2_SPACE + (VIA_STACK_PAD - VIA2) // 2
        columns = [db.Box(capms.left - reach - VIA_STACK_PAD, plate.bottom, capms.left - reach, plate.top),
                   db.Box(capms.right + reach, plate.bottom, capms.right + reach + VIA_STACK_PAD, plate.top)]
        bars = [db.Box(columns[0].left - METAL_SPACE - BAR, plate.bottom, columns[0].left - METAL_SPACE, plate.top),
                db.Box(columns[1].right + METAL_SPACE, plate.bottom, columns[1].right + METAL_SPACE + BAR, plate.top)]
        drawing.box("met3", plate + columns[0] + columns[1])
        for column, bar in zip(columns, bars):
            drawing.box("met2", column)
            drawing.box("met1", column + bar)
            _via_row(drawing, column, ("via2", "via"))
        pins = {f"c0.{first}": [top_bar], f"c0.{second}": [bottom_bar], "c1": bars}
        met2 = [columns[0], bottom_row, top_row, columns[1]]

    keepout = drawing.bbox().enlarged(MIM_MARGIN, MIM_MARGIN)
    shift = db.Vector(-keepout.left, -keepout.bottom)
    default = f"{rows}x{cols}" if pattern is None else pattern.replace("/", "_")
    cell = drawing.emit(layout, name or f"mim_{tag(w)}x{tag(l)}_{default}", shift)
    cells = {letter: unit.emit(layout, f"{cell.name}_{letter}", shift) for letter, unit in units.items()}
    for letter, offset in places:
        instance = cell.insert(db.CellInstArray(cells[letter].cell_index(), db.Trans(offset)))
        if group is not None:
            instance.set_property(UNIT_PROPERTY, f"{group}/{letter}")

    counts = {letter: sum(line.count(letter) for line in lines) for letter in letters}
    pins = {pin: [um(box, shift) for box in boxes] for pin, boxes in pins.items()}
    return Device(cell, MIM, pins, um(keepout, shift),
                  {"w": w, "l": l, "rows": rows, "cols": cols, "pattern": "/".join(lines),
                   "units": {(row, col): letter for row, line in enumerate(lines) for col, letter in enumerate(line)},
                   "area": rows * cols * w * l, "areas": {letter: count * w * l for letter, count in counts.items()},
                   "layers": ("met1", "via", "met2", "via2", "met3", "capm", "via3", "met4"),
                   "met2": [um(box, shift) for box in met2]})


def mim(layout: db.Layout, w: float, l: float, name: str | None = None) -> Device:
    """One cap_mim_m3_1 of W w and L l (um): top plate 'c0', bottom plate 'c1' (see mim_array)."""
    return mim_array(layout, w, l, 1, 1, name=name or f"mim_{tag(w)}x{tag(l)}")
