import math
import shutil
import stat
import sys
from pathlib import Path

import pytest

from dhora import cli, kit, lut, ngspice
from dhora.lut import Lut, LutError

DEVICES = ["nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"]
REAL_NGSPICE = shutil.which("ngspice")

# the drawn finger widths, written here apart from the layout's own constant
WIDTHS = {"nfet_01v8_lvt": 4.0, "pfet_01v8_lvt": 4.0, "nfet_03v3_nvt": 3.0}

# one point a device, off the diagonal VGS = VDS and with the body biased
POINTS = {
    "nfet_01v8_lvt": {"vgs": 0.8, "vds": 0.45, "vsb": 0.2},
    "pfet_01v8_lvt": {"vgs": 0.8, "vds": 0.45, "vsb": 0.2},
    "nfet_03v3_nvt": {"vgs": 0.2, "vds": 0.45, "vsb": 0.6},
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("lut")
    messages = []
    written = Lut.build(DEVICES, ["tt"], [27], lengths=[0.6, 0.7], out=out, jobs=2, progress=messages.append)
    return out, written, messages


def _operating_point(folder: Path, device: str, vgs: float, vds: float, vsb: float,
                     l: float = 0.6) -> dict[str, float]:
    model = kit.device_name(device)
    sign = -1 if device.startswith("pfet") else 1
    width = WIDTHS[device]
    probes = " ".join(f"@m.xdut.m{model}[{q}]" for q in ("id", "gm", "gds", "vdsat", "cgg"))
    deck = f"""\
* {device} operating point
.lib {kit.model_library()} tt
vg g 0 {sign * vgs}
vd d 0 {sign * vds}
vb b 0 {-sign * vsb}
xdut d g 0 b {model} w={width:g} l={l:g}
.control
op
print {probes}
let drain = abs(i(vd))
print drain
.endc
.end
"""
    figures = ngspice.run(deck, folder)
    result = {q: figures[f"@m.xdut.m{model}[{q}]"] for q in ("id", "gm", "gds", "vdsat", "cgg")}
    result["drain"] = figures["drain"]
    return result


def test_build_writes_one_table_a_device(built):
    out, written, _ = built
    assert sorted(written) == sorted(DEVICES)
    for device in DEVICES:
        assert written[device] == out / f"{device}.npz"
    assert not list(out.glob("*.partial")) and not list(out.glob(".*.partial"))
    assert not list(out.glob("runs/*/*.raw"))
    assert (out / "runs" / "tt" / "deck.sp").is_file()


def test_build_reports_progress(built):
    _, _, messages = built
    assert len(messages) == 1
    assert messages[0].startswith("lut: 1 of 1 sweeps (tt 27 C)")


@pytest.mark.parametrize("device", DEVICES)
def test_table_agrees_with_an_operating_point(built, tmp_path, device):
    out, _, _ = built
    table = Lut.load(device, out)
    point = POINTS[device]
    reference = _operating_point(tmp_path, device, **point)
    for quantity in ("id", "gm", "gds", "vdsat", "cgg"):
        value = table.lookup(quantity, 0.6, point["vgs"], point["vds"], point["vsb"])
        print(f"{device} on the grid: {quantity} {value / reference[quantity] - 1:+.2e}")
        assert value == pytest.approx(reference[quantity], rel=0.01), quantity
    density = table.lookup("id_w", 0.6, point["vgs"], point["vds"], point["vsb"])
    assert density * WIDTHS[device] == pytest.approx(reference["drain"], rel=0.01)


@pytest.mark.parametrize("device", DEVICES)
def test_interpolation_between_grid_points(built, tmp_path, device):
    # halfway in L, VGS, VDS and VSB at once; currents on a log scale keep this within a few %
    out, _, _ = built
    table = Lut.load(device, out)
    point = {key: value + step / 2 for (key, value), step in zip(POINTS[device].items(), (0.025, 0.05, 0.2))}
    reference = _operating_point(tmp_path, device, l=0.65, **point)
    for quantity in ("id", "gm", "gds", "vdsat", "cgg"):
        value = table.lookup(quantity, 0.65, point["vgs"], point["vds"], point["vsb"])
        print(f"{device} halfway: {quantity} {value / reference[quantity] - 1:+.2e}")
        assert value == pytest.approx(reference[quantity], rel=0.03), quantity


def test_table_metadata(built):
    out, _, _ = built
    table = Lut.load("pfet_01v8_lvt", out)
    assert table.polarity == "p"
    assert table.meta["kit"] == str(kit.model_library())
    assert table.meta["ngspice"] == ngspice.version()
    assert table.meta["ngbehavior"] == "hsa" and table.meta["format"] == 2
    assert list(table.vsb) == list(lut.VSB_THIN)
    native = Lut.load("nfet_03v3_nvt", out)
    assert native.vgs[0] == pytest.approx(-0.3) and native.vgs[-1] == pytest.approx(1.5)


# failed runs leave no table

def _fake_ngspice(folder: Path, body: str, monkeypatch) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!{sys.executable}\nimport subprocess, sys, pathlib\nREAL = {REAL_NGSPICE!r}\n{body}")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:{Path(REAL_NGSPICE).parent}")


def _no_table(out: Path) -> bool:
    return not list(out.glob("*.npz")) and not list(out.glob(".*partial"))


def test_failed_ngspice_run(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path / "bin", """\
if sys.argv[1] == "-v":
    sys.exit(subprocess.call([REAL, "-v"]))
print("cannot open a file")
sys.exit(1)
""", monkeypatch)
    out = tmp_path / "out"
    with pytest.raises(LutError, match="corner tt: ngspice exited with 1"):
        lut.build(["nfet_01v8_lvt"], ["tt"], [27], lengths=[0.5], vsb=[0.0], out=out)
    assert _no_table(out)


def test_truncated_raw_file(tmp_path, monkeypatch):
    # the real run, with its raw file cut to half afterwards
    _fake_ngspice(tmp_path / "bin", """\
status = subprocess.call([REAL] + sys.argv[1:])
for raw in pathlib.Path.cwd().glob("*.raw"):
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
sys.exit(status)
""", monkeypatch)
    out = tmp_path / "out"
    with pytest.raises(LutError, match="cut short"):
        lut.build(["nfet_01v8_lvt"], ["tt"], [27], lengths=[0.5], vsb=[0.0], out=out)
    assert _no_table(out)


def test_garbled_raw_file_in_one_corner(tmp_path, monkeypatch):
    # tt runs cleanly, ss writes a garbled raw file, so neither table may be written
    _fake_ngspice(tmp_path / "bin", """\
status = subprocess.call([REAL] + sys.argv[1:])
if len(sys.argv) > 2 and " ss\\n" in pathlib.Path(sys.argv[2]).read_text():
    for raw in pathlib.Path.cwd().glob("*.raw"):
        raw.write_bytes(b"Title: garbled\\nPlotname: none\\nFlags: real\\nnonsense\\nBinary:\\n" + b"x" * 64)
sys.exit(status)
""", monkeypatch)
    out = tmp_path / "out"
    with pytest.raises(LutError, match="corner ss: .*temp0.raw: the header has no .Variables"):
        lut.build(["nfet_01v8_lvt"], ["tt", "ss"], [27], lengths=[0.5], vsb=[0.0], out=out, jobs=2)
    assert _no_table(out)


def test_swapped_sweep_axes_are_caught(tmp_path, monkeypatch):
    # a deck whose outer and inner sweeps are exchanged must not be read as a table
    _fake_ngspice(tmp_path / "bin", """\
if len(sys.argv) > 2:
    deck = pathlib.Path(sys.argv[2])
    deck.write_text(deck.read_text().replace("dc vgs 0 1.8 0.05 vds 0 1.8 0.05", "dc vds 0 1.8 0.05 vgs 0 1.8 0.05"))
sys.exit(subprocess.call([REAL] + sys.argv[1:]))
""", monkeypatch)
    out = tmp_path / "out"
    with pytest.raises(LutError, match="not the grid's VGS"):
        lut.build(["nfet_01v8_lvt"], ["tt"], [27], lengths=[0.5], vsb=[0.0], out=out,
                  grid=lut.Grid(vgs_step=0.05, vds_step=0.05))
    assert _no_table(out)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    out = tmp_path / "out"
    with pytest.raises(LutError, match="ngspice is not on PATH"):
        lut.build(["nfet_01v8_lvt"], ["tt"], [27], lengths=[0.5], out=out)
    assert not out.exists() or _no_table(out)


@pytest.mark.parametrize("arguments, message", [
    ({"devices": ["nfet_09v9"]}, "unknown device"),
    ({"corners": []}, "corners is empty"),
    ({"kit_name": "nokit"}, "nokit"),
    ({"devices": ["nfet_03v3_nvt"], "lengths": [0.15]}, "is in no model bin"),
])
def test_bad_input_starts_no_run(tmp_path, arguments, message):
    out = tmp_path / "out"
    with pytest.raises(LutError, match=message):
        lut.build(**({"devices": ["nfet_01v8_lvt"], "corners": ["tt"], "temps": [27], "out": out} | arguments))
    assert not out.exists()


def test_missing_model_file_starts_no_run(tmp_path, monkeypatch):
    (tmp_path / "kit" / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    out = tmp_path / "out"
    with pytest.raises(LutError, match="sky130.lib.spice is missing"):
        lut.build(["nfet_01v8_lvt"], ["tt"], [27], out=out)
    assert not out.exists()


def test_failed_build_leaves_an_earlier_table_as_it_was(built, tmp_path, monkeypatch):
    out = tmp_path / "out"
    out.mkdir()
    earlier = out / "nfet_01v8_lvt.npz"
    earlier.write_bytes((built[0] / "nfet_01v8_lvt.npz").read_bytes())
    _fake_ngspice(tmp_path / "bin", """\
if sys.argv[1] == "-v":
    sys.exit(subprocess.call([REAL, "-v"]))
sys.exit(3)
""", monkeypatch)
    with pytest.raises(LutError, match="exited with 3"):
        lut.build(["nfet_01v8_lvt"], ["tt"], [27], lengths=[0.5], out=out)
    assert earlier.read_bytes() == (built[0] / "nfet_01v8_lvt.npz").read_bytes()
    assert not list(out.glob(".*partial"))


# command line

def test_command_line_build(tmp_path, capsys):
    out = tmp_path / "tables"
    status = cli.main(["lut", "build", "--devices", "nfet_01v8_lvt", "--corners", "tt", "--temps", "-40,27",
                       "--lengths", "0.5,1", "--out", str(out), "--jobs", "1"])
    output = capsys.readouterr()
    assert status == 0
    assert output.out.strip() == str(out / "nfet_01v8_lvt.npz")
    assert "lut: 2 of 2 sweeps" in output.err
    table = Lut.load("nfet_01v8_lvt", out)
    assert list(table.temps) == [-40.0, 27.0] and list(table.lengths) == [0.5, 1.0]


def test_command_line_refuses_a_length_outside_the_bins(tmp_path, capsys):
    status = cli.main(["lut", "build", "--devices", "nfet_03v3_nvt", "--corners", "tt", "--temps", "27",
                       "--lengths", "1.0", "--out", str(tmp_path / "tables")])
    output = capsys.readouterr()
    assert status == 1
    assert "sky130_fd_pr__nfet_03v3_nvt" in output.err and "L 1 um" in output.err
    assert "L from 0.5 to below 0.908 um" in output.err
    assert not (tmp_path / "tables").exists()


def test_native_device_changes_card_at_0p6_um(tmp_path):
    # the reason the tables never interpolate across a card edge: the native device's
    # current drops by a fifth or more from L 0.595 um to 0.6 um, where its model card changes
    model = kit.device_name("nfet_03v3_nvt")
    deck = f"""\
* nfet_03v3_nvt on both sides of its card edge
.lib {kit.model_library()} tt
vg g 0 0.5
vd d 0 0.9
xbelow d g 0 0 {model} w=3 l=0.595
xabove d g 0 0 {model} w=3 l=0.6
.control
op
print @m.xbelow.m{model}[id] @m.xabove.m{model}[id]
.endc
.end
"""
    figures = ngspice.run(deck, tmp_path)
    below, above = figures[f"@m.xbelow.m{model}[id]"], figures[f"@m.xabove.m{model}[id]"]
    assert above < 0.8 * below


@pytest.fixture(scope="module")
def default_lengths(tmp_path_factory):
    out = tmp_path_factory.mktemp("lengths")
    Lut.build(["nfet_01v8_lvt", "pfet_01v8_lvt"], ["tt"], [27], vsb=[0.2], out=out, jobs=2)
    return out


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_interpolation_halfway_along_the_default_lengths(default_lengths, tmp_path, device):
    # every interval of the default L grid, halfway in L and in VGS, in weak, moderate and strong inversion
    table = Lut.load(device, default_lengths)
    model = kit.device_name(device)
    sign = -1 if device.startswith("pfet") else 1
    lengths = [round(float(math.sqrt(a * b)) / 0.005) * 0.005 for a, b in zip(table.lengths, table.lengths[1:])
               if round(b - a, 3) > 0.005]
    biases = (0.3125, 0.5125, 0.8125)
    lines = [f"* {device} halfway along its L grid", f".lib {kit.model_library()} tt",
             f"vd d 0 {sign * 0.9}", f"vb b 0 {-sign * 0.2}"]
    for k, vgs in enumerate(biases):
        lines.append(f"vg{k} g{k} 0 {sign * vgs}")
    probes = []
    for i, length in enumerate(lengths):
        for k in range(len(biases)):
            lines.append(f"x{i}_{k} d g{k} 0 b {model} w={table.width:g} l={length:g}")
            probes += [f"@m.x{i}_{k}.m{model}[id]", f"@m.x{i}_{k}.m{model}[gm]"]
    lines += [".control", "op"] + [f"print {p}" for p in probes] + [".endc", ".end"]
    figures = ngspice.run("\n".join(lines) + "\n", tmp_path)

    worst = (0.0, None)
    for i, length in enumerate(lengths):
        for k, vgs in enumerate(biases):
            for quantity in ("id", "gm"):
                reference = figures[f"@m.x{i}_{k}.m{model}[{quantity}]"]
                error = abs(table.lookup(quantity, length, vgs, 0.9, 0.2) / reference - 1)
                worst = max(worst, (error, (quantity, length, vgs)))
    quantity, length, vgs = worst[1]
    print(f"{device}: greatest error {worst[0]:.2%} in {quantity} at L {length:g} um, VGS {vgs:g} V "
          f"over {len(lengths)} lengths")
    assert worst[0] < 0.03
