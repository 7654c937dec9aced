import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$")


def foreign_elements(path: Path) -> list[str]:
    """Element lines of a netlist that are not kit devices, or that carry m="""
    foreign = []
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text or text[0] in "*.+":
            continue
        fields = text.split()
        words = [field for field in fields[1:] if "=" not in field]
        if text[0] not in "xX" or not words or not KIT_DEVICE.match(words[-1]):
            foreign.append(text)
        elif any(field.lower().startswith("m=") for field in fields):
            foreign.append(text)
    return foreign


@pytest.mark.parametrize("cell", ["cells/bias_ref.spice", "cells/ldo_output.spice", "cells/study/ldo_ota_draft.spice"])
def test_cell_holds_kit_devices_only(cell):
    assert foreign_elements(ROOT / cell) == []


def test_ideal_elements_and_m_are_found():
    found = foreign_elements(ROOT / "tests/cases/stage_with_ideal_elements.spice")
    assert [line.split()[0] for line in found] == ["R1", "E1", "Xunit"]


def test_kit_device_with_m_is_found(tmp_path):
    netlist = tmp_path / "m.spice"
    netlist.write_text("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=4\n")
    assert len(foreign_elements(netlist)) == 1
