import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def makefile_variable(text: str, name: str) -> list[str]:
    return re.search(rf"^{name}\s*:=\s*(.*)$", text, re.MULTILINE).group(1).split()


def command_row(text: str, command: str) -> str:
    rows = [line for line in text.splitlines() if line.startswith(f"| `{command}` |")]
    assert len(rows) == 1, command
    return rows[0]


def test_make_row_names_what_make_builds():
    makefile = (ROOT / "Makefile").read_text()
    readme = (ROOT / "README.md").read_text()
    assert re.search(r"^all:\s*tables layouts check\s*$", makefile, re.MULTILINE)
    row = command_row(readme, "make")

    # make writes no netlist, and the README says so where the netlist is written
    assert "netlist" not in row
    assert not re.search(r"\bnetlist\b", makefile)
    assert (ROOT / "cells" / "bias_ref.spice").is_file()
    assert "`make` does not write it" in command_row(readme, "dhora netlist ref")

    assert "`build/lut/`" in row
    for cell in makefile_variable(makefile, "CELLS"):
        assert f"`build/gds/{cell}.gds`" in row
    assert "layout check" in row and "`dhora check ref`" in row
