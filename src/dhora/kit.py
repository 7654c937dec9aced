import functools
import os
import re
from pathlib import Path

KIT_NAME = "sky130A"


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


def model_library(kit: str | None = None) -> Path:
    return kit_file("libs.tech/combined/sky130.lib.spice", kit)


@functools.cache
def _layer_map(kit: str | None = None) -> dict[str, tuple[int, int]]:
    text = kit_file("libs.tech/klayout/tech/sky130A.lyp", kit).read_text()
    layers = {}
    for name, layer, datatype in re.findall(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", text):
        layers.setdefault(name, (int(layer), int(datatype)))
    if not layers:
        raise KitError("no layers found in the kit's KLayout layer properties")
    return layers


def layer(name: str, kit: str | None = None) -> tuple[int, int]:
    """GDS layer and datatype of a kit layer such as 'met1.drawing' or 'met1' (drawing)."""
    key = name if "." in name else f"{name}.drawing"
    layers = _layer_map(kit)
    if key not in layers:
        raise KitError(f"layer {name!r} is not in the kit's layer map")
    return layers[key]
