from pathlib import Path

import pytest

from dhora.layout import schematic
from dhora.layout.schematic import SchematicError, read_subckt
from dhora.sizing import ref

ROOT = Path(__file__).resolve().parents[1]
NFET = "sky130_fd_pr__nfet_01v8_lvt"


def netlist(tmp_path, *body, name="cell", ports="A B VSS", before=(), after=()):
    path = tmp_path / "cell.spice"
    lines = [*before, f".subckt {name} {ports}", *body, ".ends", *after]
    path.write_text("\n".join(lines) + "\n")
    return path


# the committed schematic

def test_reads_the_committed_schematic():
    cell = read_subckt(ROOT / "cells/bias_ref.spice", "bias_ref")
    assert cell.ports == ("VIN", "VREF", "V1", "IBIAS", "VSS")
    sink = cell.devices["MN1"]
    assert sink.fingers == ref.SINK.fingers and (sink.w, sink.l) == (ref.SINK.w, ref.SINK.l)
    assert sink.nets == ("a", "x", "r", "VSS") and sink.model == ref.NFET
    assert sink.instances == tuple(f"XMN1_{n}" for n in range(1, ref.SINK.fingers + 1))
    assert cell.devices["MN2a"].fingers == ref.COMPOSITE_UNIT.fingers
    assert cell.devices["MP1a"].fingers == ref.MIRROR_UNIT.fingers
    assert cell.devices["Q3"].nets == ("VSS", "e2", "V1") and cell.devices["Q3"].params == {}
    assert cell.devices["RT13"].nets == ("d12", "t", "VSS") and cell.devices["RT13"].l == ref.RT.l
    assert list(cell.devices)[:3] == ["MP1a", "MP1b", "MP2a"]


# reading

def test_model_is_the_last_plain_word(tmp_path):
    path = netlist(tmp_path, f"XM1 A B VSS VSS {NFET} w=1 l=0.5", "XR1 A B VSS res_model l = 12.5")
    cell = read_subckt(path, "cell")
    assert cell.devices["M1"].model == NFET and cell.devices["M1"].nets == ("A", "B", "VSS", "VSS")
    assert cell.devices["M1"].params == {"w": 1.0, "l": 0.5}
    assert cell.devices["R1"].model == "res_model" and cell.devices["R1"].params == {"l": 12.5}


def test_comments_and_continuations(tmp_path):
    path = netlist(tmp_path, "* a comment", f"XM1 A", "+ B VSS VSS", "* between", f"+ {NFET}", "+ w=1 l=2",
                   before=["* title"])
    device = read_subckt(path, "cell").devices["M1"]
    assert device.nets == ("A", "B", "VSS", "VSS") and device.params == {"w": 1.0, "l": 2.0}


def test_other_subcircuits_are_skipped(tmp_path):
    other = [".subckt other p q params: size={a==b}", "R1 p q 10", ".param size = {2*3}", ".ends other"]
    path = netlist(tmp_path, f"XM1 A B VSS VSS {NFET} w=1 l=1", before=other, after=[".end"])
    assert list(read_subckt(path, "cell").devices) == ["M1"]


def test_ports_and_name_case(tmp_path):
    path = netlist(tmp_path, f"XM1 A B VSS VSS {NFET} w=1 l=1", name="Cell", ports="A B VSS mult=1")
    cell = read_subckt(path, "cell")
    assert cell.name == "Cell" and cell.ports == ("A", "B", "VSS")


# fingers

def test_fingers_make_one_device(tmp_path):
    path = netlist(tmp_path, *(f"XM1_{n} A B VSS VSS {NFET} w=1 l=1" for n in (2, 1, 3)), f"XM2 A B VSS VSS {NFET} w=1 l=1")
    cell = read_subckt(path, "cell")
    assert cell.devices["M1"].fingers == 3 and cell.devices["M1"].instances == ("XM1_1", "XM1_2", "XM1_3")
    assert cell.devices["M2"].fingers == 1
    assert len(cell.instances) == 4


@pytest.mark.parametrize("first, second, what", [
    ("A B VSS VSS {m} w=1 l=1", "A A VSS VSS {m} w=1 l=1", "nets"),
    ("A B VSS VSS {m} w=1 l=1", "A B VSS VSS other w=1 l=1", "model"),
    ("A B VSS VSS {m} w=1 l=1", "A B VSS VSS {m} w=2 l=1", "params"),
    ("A B VSS VSS {m} w=2 l=1", "A B VSS VSS {m} w=1 l=1", "params"),
    ("A B VSS VSS {m} w=1 l=1", "A B VSS VSS {m} w=1 l=1.005", "params"),
    ("A B VSS VSS {m} w=1 l=1", "A B VSS VSS {m} w=1 l=1 m=2", "params"),
])
def test_fingers_that_disagree_fail(tmp_path, first, second, what):
    path = netlist(tmp_path, f"XM1_1 {first.format(m=NFET)}", f"XM1_2 {first.format(m=NFET)}",
                   f"XM1_3 {second.format(m=NFET)}")
    with pytest.raises(SchematicError, match=f"XM1_3 differs from XM1_1 in its {what}, though both are fingers of M1"):
        read_subckt(path, "cell")


def test_fingers_with_a_gap_fail(tmp_path):
    path = netlist(tmp_path, *(f"XM1_{n} A B VSS VSS {NFET} w=1 l=1" for n in (1, 2, 4)))
    with pytest.raises(SchematicError, match="fingers of M1 are numbered 1, 2, 4, not 1 to 3"):
        read_subckt(path, "cell")


def test_device_and_its_fingers_fail(tmp_path):
    path = netlist(tmp_path, f"XM1 A B VSS VSS {NFET} w=1 l=1", f"XM1_1 A B VSS VSS {NFET} w=1 l=1")
    with pytest.raises(SchematicError, match="XM1, XM1_1 mix a single device with fingers of M1"):
        read_subckt(path, "cell")


# failures

def test_missing_file_fails(tmp_path):
    with pytest.raises(SchematicError, match="does not exist"):
        read_subckt(tmp_path / "none.spice", "cell")


def test_missing_subckt_fails(tmp_path):
    path = netlist(tmp_path, f"XM1 A B VSS VSS {NFET} w=1 l=1", name="other")
    with pytest.raises(SchematicError, match="has no subcircuit cell"):
        read_subckt(path, "cell")


def test_subckt_defined_twice_fails(tmp_path):
    path = netlist(tmp_path, f"XM1 A B VSS VSS {NFET} w=1 l=1", after=[".subckt cell A", "XM2 A A A A n", ".ends"])
    with pytest.raises(SchematicError, match="subcircuit cell is defined again"):
        read_subckt(path, "cell")


@pytest.mark.parametrize("line, message", [
    (f"M1 A B VSS VSS {NFET} w=1 l=1", "only X instances are read"),
    (".param w = 1", "only X instances are read"),
    (".end", "only X instances are read"),
    ("XM1 A", "needs a name, nets and a model"),
    ("XM1 w=1", "needs a name, nets and a model"),
    (f"XM1 A B w=1 VSS {NFET}", "has a parameter before its model"),
    (f"XM1 A B VSS VSS {NFET} w=1 l=1 ; comment", "cannot read ';'"),
    (f"XM1 A {{B}} VSS VSS {NFET} w=1", "cannot read '{B}'"),
    (f"XM1 A B VSS VSS {NFET} w=", "cannot read 'w='"),
    (f"XM1 A B VSS VSS {NFET} w==1", "cannot read 'w==1'"),
    (f"XM1 A B VSS VSS {NFET} 2w=1", "has a parameter named '2w'"),
    (f"XM1 A B VSS VSS {NFET} w=1 W=2", "gives w twice"),
])
def test_unreadable_line_fails(tmp_path, line, message):
    path = netlist(tmp_path, f"XM0 A B VSS VSS {NFET} w=1 l=1", line)
    with pytest.raises(SchematicError, match=message) as caught:
        read_subckt(path, "cell")
    assert f"{path}:3:" in str(caught.value)


@pytest.mark.parametrize("text", ["abc", "2u", "{w}", "nan", "inf", "1e400"])
def test_parameter_that_is_not_a_number_fails(tmp_path, text):
    path = netlist(tmp_path, f"XM1 A B VSS VSS {NFET} w={text} l=1")
    with pytest.raises(SchematicError, match=r"XM1 parameter w is .*not a .*number"):
        read_subckt(path, "cell")


@pytest.mark.parametrize("second", ["XM1", "xm1"])
def test_repeated_instance_fails(tmp_path, second):
    path = netlist(tmp_path, f"XM1 A B VSS VSS {NFET} w=1 l=1", f"{second} A B VSS VSS {NFET} w=2 l=1")
    with pytest.raises(SchematicError, match=f"instance {second} is repeated"):
        read_subckt(path, "cell")


def test_continuation_first_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("+ XM1 A B\n.subckt cell A\n.ends\n")
    with pytest.raises(SchematicError, match="continuation '\\+' with no line before it"):
        read_subckt(path, "cell")


@pytest.mark.parametrize("text, message", [
    (".subckt cell A\nXM1 A A A A n w=1\n", "subcircuit cell has no .ends"),
    (".subckt cell A\n.subckt inner B\n.ends\n.ends\n", ".subckt inside subcircuit cell"),
    (".ends\n.subckt cell A\nXM1 A A A A n\n.ends\n", ".ends with no .subckt open"),
    (".subckt\n", ".subckt without a name"),
    (".subckt cell A B A\nXM1 A A A A n\n.ends\n", "repeats a port"),
    (".subckt cell A\n.ends\n", "subcircuit cell has no instances"),
])
def test_broken_structure_fails(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(SchematicError, match=message):
        read_subckt(path, "cell")


def test_error_is_a_value_error():
    assert issubclass(schematic.SchematicError, ValueError)
