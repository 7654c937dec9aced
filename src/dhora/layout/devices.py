import functools

import klayout.db as db

from dhora import kit
from dhora.layout.device import Device
from dhora.layout.drawing import BAR, DBU, Drawing, at_least, fit_row, snap, tag, um
from dhora.layout.drawing import nm as grid_nm
from dhora.layout.rules import (IMPLANT_ENC, IMPLANT_SPACE, LI_LICON_END, LI_SPACE, LICON, LICON_DIFF_ENC,
                                LICON_DIFF_END, LICON_GATE, LICON_POLY_ENC, LICON_POLY_END, LICON_SPACE,
                                LICON_TAP_END, LVTN_ENC, M1_MCON_END, MCON, MCON_SPACE, METAL_SPACE, NPC_ENC,
                                NWELL_WIDTH, POLY_DIFF_EXT, POLY_ENDCAP, POLY_SPACE)

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
PNP = "sky130_fd_pr__pnp_05v5"
NVT = "sky130_fd_pr__nfet_03v3_nvt"

# Width of one finger of a sized device, in um. The gm/ID tables are swept at exactly this
# width, so a sized device is a whole number of table devices. The native device takes
# 3 um to stay off its models' bin edge at 4 um.
FINGER_WIDTH = {NFET: 4.0, PFET: 4.0, NVT: 3.0}

# derived sizes
RING_WIDTH = LICON + 2 * LICON_DIFF_END
RING_PAD = 1000
TAP_SIZE = LICON + 2 * LICON_TAP_END

# Every implant and lvtn edge sits this far inside the keep-out, so two keep-outs that touch
# leave exactly the implant spacing. A pfet's or n ring's nwell fills its whole keep-out
# instead, so that touching neighbours merge their wells rather than violate nwell.2a. An
# nfet's diffusion then lies KEEPOUT + LVTN_ENC inside its keep-out, clear of NWELL_NDIFF_SPACE.
KEEPOUT = IMPLANT_SPACE // 2


class SizeError(ValueError):
    pass


_nm = functools.partial(grid_nm, error=SizeError)


def _outward(box: db.DBox) -> db.Box:
    def nm(value):
        return round(value / DBU, 3)

    return db.Box(snap(nm(box.left)), snap(nm(box.bottom)), -snap(-nm(box.right)), -snap(-nm(box.top)))


# transistors

def mos(layout: db.Layout, model: str, w: float, l: float, nf: int = 1, name: str | None = None) -> Device:
    """A multi-finger lvt MOS with drain, source and gate bars on met1, top to bottom.

    w is the width of one finger. The cell's origin is the lower left corner of its keep-out.
    """
    if model not in (NFET, PFET):
        raise ValueError(f"mos draws {NFET} and {PFET}, not {model}")
    if not isinstance(nf, int) or nf < 1:
        raise SizeError(f"{model} needs a whole number of fingers of at least 1, not {nf!r}")
    width, length = _nm(w, f"{model} W"), _nm(l, f"{model} L")
    kit.check_size(model, w * nf, l, nf)
    implant = "nsdm" if model == NFET else "psdm"
    drawing = Drawing()

    # diffusion
    end = max(LICON_DIFF_ENC + LICON + LICON_GATE, POLY_DIFF_EXT)
    inner = max(2 * LICON_GATE + LICON, POLY_SPACE)
    span = 2 * end + nf * length + (nf - 1) * inner
    drawing.box("diff", 0, 0, span, width)
    drawing.box(implant, -IMPLANT_ENC, -IMPLANT_ENC, span + IMPLANT_ENC, width + IMPLANT_ENC)
    drawing.box("lvtn", -LVTN_ENC, -LVTN_ENC, span + LVTN_ENC, width + LVTN_ENC)

    # bars
    drain_bar = db.Box(0, width, span, width + BAR)
    source_bar = db.Box(0, -BAR, span, 0)
    gate_middle = min(-BAR - METAL_SPACE - BAR // 2, -BAR // 2 - MCON // 2 - LI_SPACE - LICON // 2)
    gate_bar = db.Box(0, gate_middle - BAR // 2, span, gate_middle + BAR // 2)
    for bar in (drain_bar, source_bar, gate_bar):
        drawing.box("met1", bar.left, bar.bottom, bar.right, bar.top)

    # gate fingers and strap
    strap_bottom = gate_middle - LICON // 2 - LICON_POLY_ENC
    strap_top = gate_middle + LICON // 2 + LICON_POLY_ENC
    lefts = [end + n * (length + inner) for n in range(nf)]
    for left in lefts:
        drawing.box("poly", left, strap_bottom, left + length, width + POLY_ENDCAP)
    drawing.box("poly", 0, strap_bottom, span, strap_top)

    # gate contacts
    contacts = fit_row(LICON_POLY_END, span - LICON_POLY_END, LICON, LICON_SPACE)
    for x in contacts:
        drawing.box("licon1", x, gate_middle - LICON // 2, x + LICON, gate_middle + LICON // 2)
    drawing.box("npc", contacts[0] - NPC_ENC, gate_middle - LICON // 2 - NPC_ENC,
                contacts[-1] + LICON + NPC_ENC, gate_middle + LICON // 2 + NPC_ENC)
    drawing.box("li1", 0, gate_middle - LICON // 2, span, gate_middle + LICON // 2)
    for x in fit_row(M1_MCON_END, span - M1_MCON_END, MCON, MCON_SPACE):
        drawing.box("mcon", x, gate_middle - MCON // 2, x + MCON, gate_middle + MCON // 2)

    # source and drain stripes
    rows = fit_row(LICON_DIFF_END, width - LICON_DIFF_END, LICON, LICON_SPACE)
    stripes = [end - LICON_GATE - LICON] + [left + length + LICON_GATE for left in lefts]
    for n, x in enumerate(stripes):
        for y in rows:
            drawing.box("licon1", x, y, x + LICON, y + LICON)
        bar = source_bar if n % 2 == 0 else drain_bar
        middle = bar.center().y
        drawing.box("mcon", x, middle - MCON // 2, x + MCON, middle + MCON // 2)
        if n % 2 == 0:
            drawing.box("li1", x, middle - MCON // 2, x + LICON, rows[-1] + LICON + LI_LICON_END)
        else:
            drawing.box("li1", x, rows[0] - LI_LICON_END, x + LICON, middle + MCON // 2)

    keepout = drawing.bbox().enlarged(KEEPOUT, KEEPOUT)
    if model == PFET:
        drawing.box("nwell", keepout.left, keepout.bottom, keepout.right, keepout.top)
    shift = db.Vector(-keepout.left, -keepout.bottom)
    kind = "nfet" if model == NFET else "pfet"
    cell = drawing.emit(layout, name or f"{kind}_lvt_w{tag(w)}_l{tag(l)}_nf{nf}", shift)
    pins = {"d": [um(drain_bar, shift)], "g": [um(gate_bar, shift)], "s": [um(source_bar, shift)]}
    return Device(cell, model, pins, um(keepout, shift), {"w": w, "l": l, "nf": nf})


# taps and rings

def _ring(drawing: Drawing, inner: db.Box, kind: str) -> tuple[list[db.Box], db.Box]:
    implant = {"p": "psdm", "n": "nsdm"}[kind]
    near = KEEPOUT + IMPLANT_ENC
    left, bottom, right, top = inner.left, inner.bottom, inner.right, inner.top

    def frame(layer: str, offset: int, thickness: int):
        outer = db.Box(left - offset - thickness, bottom - offset - thickness,
                       right + offset + thickness, top + offset + thickness)
        drawing.box(layer, outer.left, outer.bottom, outer.right, outer.bottom + thickness)
        drawing.box(layer, outer.left, outer.top - thickness, outer.right, outer.top)
        drawing.box(layer, outer.left, outer.bottom + thickness, outer.left + thickness, outer.top - thickness)
        drawing.box(layer, outer.right - thickness, outer.bottom + thickness, outer.right, outer.top - thickness)
        return outer

    outer = frame("tap", near, RING_WIDTH)
    frame(implant, KEEPOUT, RING_WIDTH + 2 * IMPLANT_ENC)
    frame("li1", near + LICON_DIFF_END, LICON)

    # contacts, clear of the corners
    end = max(LICON_TAP_END, LICON_DIFF_END + LI_LICON_END)
    for x in fit_row(outer.left + end, outer.right - end, LICON, LICON_SPACE):
        drawing.box("licon1", x, outer.bottom + LICON_DIFF_END, x + LICON, outer.bottom + LICON_DIFF_END + LICON)
        drawing.box("licon1", x, outer.top - LICON_DIFF_END - LICON, x + LICON, outer.top - LICON_DIFF_END)
    clear = LICON_DIFF_END + LICON + LICON_SPACE
    for y in fit_row(outer.bottom + clear, outer.top - clear, LICON, LICON_SPACE):
        drawing.box("licon1", outer.left + LICON_DIFF_END, y, outer.left + LICON_DIFF_END + LICON, y + LICON)
        drawing.box("licon1", outer.right - LICON_DIFF_END - LICON, y, outer.right - LICON_DIFF_END, y + LICON)

    # pads on the bottom and top sides
    length = min(RING_PAD, outer.width())
    pad_left = snap((outer.left + outer.right - length) / 2)
    pads = []
    for middle in (outer.bottom + RING_WIDTH // 2, outer.top - RING_WIDTH // 2):
        pad = db.Box(pad_left, middle - BAR // 2, pad_left + length, middle + BAR // 2)
        drawing.box("met1", pad.left, pad.bottom, pad.right, pad.top)
        for x in fit_row(pad.left + M1_MCON_END, pad.right - M1_MCON_END, MCON, MCON_SPACE):
            drawing.box("mcon", x, middle - MCON // 2, x + MCON, middle + MCON // 2)
        pads.append(pad)

    keepout = outer.enlarged(IMPLANT_ENC + KEEPOUT, IMPLANT_ENC + KEEPOUT)
    if kind == "n":
        drawing.box("nwell", keepout.left, keepout.bottom, keepout.right, keepout.top)
    return pads, keepout


def _kind(kind: str) -> None:
    if kind not in ("p", "n"):
        raise ValueError(f"tap kind must be 'p' (substrate) or 'n' (nwell), not {kind!r}")


def tap_ring(layout: db.Layout, inner_box: db.DBox, kind: str, name: str | None = None) -> Device:
    """A closed tap ring around inner_box (um), drawn in the same coordinates as that box.

    Kind 'p' is a p+ ring in the substrate, kind 'n' an n+ ring whose nwell also covers the
    box. The ring carries li1 all round and met1 only on a pad in the middle of its bottom and
    top sides, pin 'b'. Devices whose keep-outs lie inside inner_box are clear of the ring.
    """
    _kind(kind)
    if inner_box.empty() or inner_box.width() < 0 or inner_box.height() < 0:
        raise ValueError(f"a tap ring needs an inner box, not {inner_box}")
    inner = _outward(inner_box)
    drawing = Drawing()
    pads, keepout = _ring(drawing, inner, kind)
    cell = drawing.emit(layout, name or f"{kind}tap_ring", db.Vector())
    return Device(cell, f"{kind}tap_ring", {"b": [um(pad) for pad in pads]}, um(keepout),
                  {"kind": kind, "inner": um(inner)})


def tap(layout: db.Layout, kind: str, name: str | None = None) -> Device:
    """A single contacted tap with a met1 pad, pin 'b'; an n tap sits in its own nwell."""
    _kind(kind)
    drawing = Drawing()
    drawing.box("tap", 0, 0, TAP_SIZE, TAP_SIZE)
    drawing.box({"p": "psdm", "n": "nsdm"}[kind], -IMPLANT_ENC, -IMPLANT_ENC,
                TAP_SIZE + IMPLANT_ENC, TAP_SIZE + IMPLANT_ENC)
    low, high = LICON_TAP_END, LICON_TAP_END + LICON
    drawing.box("licon1", low, low, high, high)
    drawing.box("li1", low - LI_LICON_END, low - LI_LICON_END, high + LI_LICON_END, high + LI_LICON_END)
    drawing.box("mcon", low, low, high, high)
    middle = TAP_SIZE // 2
    pad = db.Box(middle - BAR // 2, middle - BAR // 2, middle + BAR // 2, middle + BAR // 2)
    drawing.box("met1", pad.left, pad.bottom, pad.right, pad.top)
    keepout = drawing.bbox().enlarged(KEEPOUT, KEEPOUT)
    if kind == "n":
        keepout = at_least(keepout, NWELL_WIDTH)
        drawing.box("nwell", keepout.left, keepout.bottom, keepout.right, keepout.top)
    shift = db.Vector(-keepout.left, -keepout.bottom)
    cell = drawing.emit(layout, name or f"{kind}tap", shift)
    return Device(cell, f"{kind}tap", {"b": [um(pad, shift)]}, um(keepout, shift), {"kind": kind})


def ring_is_closed(cell: db.Cell, inner_box: db.DBox, layer: str = "tap") -> bool:
    """True if the merged shapes of a layer under cell form a ring whose hole holds inner_box (um)."""
    if inner_box.empty() or inner_box.width() <= 0 or inner_box.height() <= 0:
        raise ValueError(f"ring_is_closed needs a box of some area, not {inner_box}")
    layout = cell.layout()
    index = layout.find_layer(*kit.layer(layer))
    if index is None:
        return False
    merged = db.Region(cell.begin_shapes_rec(index)).merged()
    return any(True for _ in ring_holes(merged, db.Region(inner_box.to_itype(layout.dbu))))


def ring_holes(ring: db.Region, inner: db.Region):
    """Each hole of a merged ring region, as a region, that holds all of inner."""
    for polygon in ring.each():
        for hole in range(polygon.holes()):
            space = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (inner - space).is_empty():
                yield space


# pnp

def pnp(layout: db.Layout, size: str = "W3p40L3p40", name: str | None = None) -> Device:
    """A pnp_05v5 of a fixed emitter size: emitter 'e', n+ base ring 'b', p+ collector ring 'c'.

    The cell's origin is the lower left corner of its keep-out.
    """
    sizes = kit.fixed_sizes(PNP)
    if size not in sizes:
        raise SizeError(f"{PNP} comes in the sizes {', '.join(sizes)} only, not {size!r}")
    emitter = _nm(sizes[size][0], f"{PNP} emitter")
    if _nm(sizes[size][1], f"{PNP} emitter") != emitter:
        raise SizeError(f"{PNP}_{size} has no square emitter")
    drawing = Drawing()

    # emitter
    drawing.box("diff", 0, 0, emitter, emitter)
    drawing.box("psdm", -IMPLANT_ENC, -IMPLANT_ENC, emitter + IMPLANT_ENC, emitter + IMPLANT_ENC)
    contacts = fit_row(LICON_DIFF_END, emitter - LICON_DIFF_END, LICON, LICON_SPACE)
    for x in contacts:
        for y in contacts:
            drawing.box("licon1", x, y, x + LICON, y + LICON)
    low, high = contacts[0] - LI_LICON_END, contacts[-1] + LICON + LI_LICON_END
    drawing.box("li1", low, low, high, high)
    middle = emitter // 2
    bar = db.Box(0, middle - BAR // 2, emitter, middle + BAR // 2)
    drawing.box("met1", bar.left, bar.bottom, bar.right, bar.top)
    for x in fit_row(max(low, M1_MCON_END), min(high, emitter - M1_MCON_END), MCON, MCON_SPACE):
        drawing.box("mcon", x, middle - MCON // 2, x + MCON, middle + MCON // 2)

    # base and collector rings
    base_pads, base = _ring(drawing, db.Box(0, 0, emitter, emitter), "n")
    collector_pads, keepout = _ring(drawing, base, "p")
    marker = keepout.enlarged(-KEEPOUT, -KEEPOUT)
    drawing.box("pnp", marker.left, marker.bottom, marker.right, marker.top)

    shift = db.Vector(-keepout.left, -keepout.bottom)
    model = f"{PNP}_{size}"
    cell = drawing.emit(layout, name or f"pnp_{size}", shift)
    pins = {"e": [um(bar, shift)], "b": [um(pad, shift) for pad in base_pads],
            "c": [um(pad, shift) for pad in collector_pads]}
    return Device(cell, model, pins, um(keepout, shift), {"size": size})
