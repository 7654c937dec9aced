from dataclasses import dataclass, field

import klayout.db as db

GRID = 0.005


@dataclass
class Device:
    """A drawn device or tap cell, ready to be placed and wired.

    pins maps a terminal name to met1 boxes (um, cell coordinates). A router may land a
    via1 anywhere on them. keepout is the box that other devices must stay out of; met1
    routing stays out of it too, while met2 may cross it, since no cell draws met2.
    """

    cell: db.Cell
    model: str
    pins: dict[str, list[db.DBox]]
    keepout: db.DBox
    params: dict = field(default_factory=dict)
