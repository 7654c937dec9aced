import math

import klayout.db as db

from dhora import kit
from dhora.layout.device import GRID
from dhora.layout.rules import M1_MCON_END, MCON, VIA1_PAD

DBU = 0.001
STEP = round(GRID / DBU)

# met1 bar that holds a row of via1 or mcon
BAR = max(VIA1_PAD, MCON + 2 * M1_MCON_END)


def nm(value, what, error=ValueError) -> int:
    """A length in um as whole nm on the layout grid; raises `error` otherwise."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{what} {value!r} is not a number")
    units = round(value / DBU)
    if abs(units - value / DBU) > 1e-6 or units % STEP:
        raise error(f"{what} {value} um is not on the {GRID} um grid")
    return units


def snap(value) -> int:
    """The grid point at or below value (nm)."""
    return int(value // STEP) * STEP


def fit_row(start: int, end: int, size: int, space: int) -> list[int]:
    """Lower edges of as many items as fit in [start, end], centred on the grid."""
    if end - start < size:
        return []
    count = (end - start - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    first = start + snap((end - start - span) // 2)
    return [first + n * (size + space) for n in range(count)]


def at_least(box: db.Box, size: int) -> db.Box:
    """box grown evenly on the grid to at least size in each direction."""
    grow_x = max(0, -(-(size - box.width()) // (2 * STEP)) * STEP)
    grow_y = max(0, -(-(size - box.height()) // (2 * STEP)) * STEP)
    return box.enlarged(grow_x, grow_y)


def um(box: db.Box, shift: db.Vector = db.Vector()) -> db.DBox:
    return box.moved(shift).to_dtype(DBU)


def tag(value: float) -> str:
    return f"{value:g}".replace(".", "p")


class Drawing:
    """Boxes in nm on named kit layers, written into a new cell by emit()."""

    def __init__(self):
        self.shapes = []

    def box(self, layer: str, *edges):
        box = edges[0] if len(edges) == 1 else db.Box(*edges)
        values = (box.left, box.bottom, box.right, box.top)
        if any(value % STEP for value in values) or box.empty() or box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"{layer} box {box} nm is empty or off the grid")
        self.shapes.append((layer, box))

    def bbox(self, *layers: str) -> db.Box:
        box = db.Box()
        for layer, shape in self.shapes:
            if not layers or layer in layers:
                box += shape
        return box

    def emit(self, layout: db.Layout, name: str, shift: db.Vector) -> db.Cell:
        if abs(layout.dbu - DBU) > 1e-12:
            raise ValueError(f"layout dbu is {layout.dbu} um; the generators draw in {DBU} um")
        cell = layout.create_cell(name)
        indexes = {}
        for layer, shape in self.shapes:
            if layer not in indexes:
                indexes[layer] = layout.layer(*kit.layer(layer))
            cell.shapes(indexes[layer]).insert(shape.moved(shift))
        return cell
