import os
import shutil
import subprocess
import sys
import types
from pathlib import Path

import klayout.db as db
import pytest

import dhora
import dhora.layout
from dhora import cli, kit
from dhora.kit import KitError

SOURCES = Path(dhora.__file__).resolve().parents[1]


def test_help(capsys):
    with pytest.raises(SystemExit) as done:
        cli.main(["--help"])
    assert done.value.code == 0
    text = capsys.readouterr().out
    for command in ("lut", "size", "layout", "verify", "views"):
        assert command in text


def test_version(capsys):
    with pytest.raises(SystemExit) as done:
        cli.main(["--version"])
    assert done.value.code == 0
    assert capsys.readouterr().out.strip() == f"dhora {dhora.__version__}"


def test_installed_command():
    result = subprocess.run(["dhora", "--version"], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.strip() == f"dhora {dhora.__version__}"


@pytest.mark.parametrize("argv", [
    ["size", "mixer", "specs/ring_mixer.toml"],
    ["views", "ldo"],
])
def test_pending_steps(capsys, argv):
    assert cli.main(argv) == 2
    output = capsys.readouterr()
    assert output.out == ""
    lines = output.err.splitlines()
    assert len(lines) == 1
    assert "not built yet" in lines[0] and "signoff/pending" in lines[0]


def test_size_ldo_prints_the_reference_part(capsys, tmp_path, monkeypatch):
    from dhora.sizing import hand

    report = tmp_path / "bias_ldo_ref.rst"
    monkeypatch.setattr(hand, "REPORT", report)
    assert cli.main(["size", "ldo"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split()[:2] == ["Figure", "Formula"]
    assert any(line.startswith("VREF ") for line in lines)
    assert sum("not sized yet" in line for line in lines) == 1
    assert report.read_text().startswith("bias_ldo reference sizing")


def test_size_ldo_without_tables_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["size", "ldo"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    lines = output.err.splitlines()
    assert len(lines) == 1 and "no table" in lines[0]


def test_missing_command_fails(capsys):
    with pytest.raises(SystemExit) as done:
        cli.main([])
    assert done.value.code == 2


# verify

@pytest.mark.parametrize("name", ["ref", "bias_ref", "ldo", "bias_ldo"])
def test_verify_runs_signoff(monkeypatch, name):
    calls = []

    def fake_run(command, **options):
        calls.append((command, options))
        return subprocess.CompletedProcess(command, 3)

    monkeypatch.setattr(cli.subprocess, "run", fake_run)
    assert cli.main(["verify", name]) == 3
    assert calls == [(["signoff", "run", "signoff/bias_ldo.toml"], {})]


def test_verify_passes_success(monkeypatch):
    monkeypatch.setattr(cli.subprocess, "run", lambda command: subprocess.CompletedProcess(command, 0))
    assert cli.main(["verify", "ldo"]) == 0


def test_verify_unknown_block(monkeypatch):
    monkeypatch.setattr(cli.subprocess, "run", lambda command: pytest.fail("signoff was called"))
    with pytest.raises(SystemExit) as done:
        cli.main(["verify", "mixer"])
    assert done.value.code == 2


def test_verify_without_signoff(monkeypatch, capsys):
    def missing(command):
        raise FileNotFoundError(command[0])

    monkeypatch.setattr(cli.subprocess, "run", missing)
    assert cli.main(["verify", "ref"]) == 127
    assert "signoff command is not installed" in capsys.readouterr().err


# layout

def fake_blocks(monkeypatch, build):
    module = types.ModuleType("dhora.layout.blocks")
    module.build = build
    module.BlockError = type("BlockError", (RuntimeError,), {})
    monkeypatch.setitem(sys.modules, "dhora.layout.blocks", module)
    monkeypatch.setattr(dhora.layout, "blocks", module, raising=False)


def test_layout_calls_builder(monkeypatch, capsys):
    names = []

    def build(name, netlist=None):
        names.append((name, netlist))
        return "build/gds/bias_ref.gds"

    fake_blocks(monkeypatch, build)
    assert cli.main(["layout", "ref"]) == 0
    assert cli.main(["layout", "ref", "--netlist", "other.spice"]) == 0
    assert names == [("ref", None), ("ref", "other.spice")]
    assert capsys.readouterr().out.split() == ["build/gds/bias_ref.gds"] * 2


def test_layout_kit_error(monkeypatch, capsys):
    def build(name, netlist=None):
        raise KitError("kit 'nokit' is not supported")

    fake_blocks(monkeypatch, build)
    assert cli.main(["layout", "ref"]) == 1
    assert "nokit" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    (".subckt bias_ref VIN VREF V1 IBIAS VSS\nXMN1 a x r VSS sky130_fd_pr__nfet_01v8_lvt w=five l=1\n.ends\n", "five"),
])
def test_layout_bad_netlist_fails(tmp_path, capsys, text, message):
    netlist = tmp_path / "bias_ref.spice"
    if text is not None:
        netlist.write_text(text)
    assert cli.main(["layout", "ref", "--netlist", str(netlist)]) == 1
    assert message in capsys.readouterr().err


def test_layout_without_builder(monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "dhora.layout.blocks", None)
    monkeypatch.delattr(dhora.layout, "blocks", raising=False)
    assert cli.main(["layout", "ref"]) == 1
    assert "cannot be loaded" in capsys.readouterr().err


def test_check_unknown_block(capsys):
    assert cli.main(["check", "nokit"]) == 2
    assert "no layout for 'nokit'" in capsys.readouterr().err


def test_check_missing_layout_fails(tmp_path, capsys):
    assert cli.main(["check", "ref", "--gds", str(tmp_path / "none.gds")]) == 2
    assert "does not exist" in capsys.readouterr().out


def test_check_passes_a_fresh_layout(tmp_path, capsys):
    from dhora.layout import blocks

    gds = blocks.build("ref", tmp_path / "bias_ref.gds")
    assert cli.main(["check", "ref", "--gds", str(gds)]) == 0
    assert "6 passed, 0 failed" in capsys.readouterr().out


def test_figures_without_a_run_fails(tmp_path, capsys):
    assert cli.main(["figures", "ref", "--run", str(tmp_path), "--out", str(tmp_path / "page.rst")]) == 1
    assert "run signoff first" in capsys.readouterr().err
    assert not (tmp_path / "page.rst").exists()


# a wrong kit, a missing kit file, a made-up block

def kit_copy(folder: Path, missing: str) -> Path:
    """PDK_ROOT of a copy of the installed kit without the file missing, made of links to the kit's files."""
    source = kit.kit_dir()
    copy = folder / kit.KIT_NAME
    shutil.copytree(source, copy, copy_function=os.symlink)
    # ngspice reads an include beside the file that a link points at, so the model library is copied
    combined = copy / "libs.tech" / "combined"
    shutil.rmtree(combined)
    shutil.copytree(source / "libs.tech" / "combined", combined)
    (copy / missing).unlink()
    return folder


@pytest.fixture(scope="module")
def kit_without_fet_models(tmp_path_factory):
    return kit_copy(tmp_path_factory.mktemp("pdk"), kit.FET_MODELS)


@pytest.fixture
def small_gds(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("bias_ref").shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "bias_ref.gds"
    layout.write(str(path))
    return path


def commands(folder: Path, gds: Path) -> dict[str, list[str]]:
    return {
        "lut build": ["lut", "build", "--devices", "nfet_01v8_lvt", "--corners", "tt", "--temps", "27",
                      "--out", str(folder / "lut")],
        "size ldo": ["size", "ldo"],
        "layout": ["layout", "ref", "--netlist", str(SOURCES.parent / "cells" / "bias_ref.spice")],
        "netlist": ["netlist", "ref", "--out", str(folder / "bias_ref.spice")],
        "check": ["check", "ref", "--gds", str(gds)],
        "figures": ["figures", "ref", "--run", str(folder), "--out", str(folder / "page.rst")],
        "verify": ["verify", "ref"],
        "views ref": ["views", "ref"],
    }


def status_of(argv: list[str]) -> int:
    try:
        return cli.main(argv)
    except SystemExit as done:
        return done.code


def one_line(error: str) -> str:
    assert "Traceback" not in error
    lines = error.splitlines()
    assert len(lines) == 1, error
    return lines[0]


@pytest.mark.parametrize("condition, cause", [
    ("unset", "PDK_ROOT is not set"),
    ("nokit", "kit 'nokit' is not supported"),
    ("empty", "sky130A does not exist"),
    ("missing", "models_fet.spice is missing"),
])
@pytest.mark.parametrize("label", ["lut build", "size ldo", "layout", "netlist", "check", "figures", "verify",
                                   "views ref"])
def test_every_command_refuses_a_wrong_kit(tmp_path, monkeypatch, capsys, small_gds, kit_without_fet_models,
                                           condition, cause, label):
    argv = commands(tmp_path, small_gds)[label]
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("PDK", raising=False)
    if condition == "unset":
        monkeypatch.delenv("PDK_ROOT", raising=False)
    elif condition == "nokit":
        monkeypatch.setenv("PDK", "nokit")
    elif condition == "empty":
        (tmp_path / "empty").mkdir()
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    else:
        monkeypatch.setenv("PDK_ROOT", str(kit_without_fet_models))
    monkeypatch.setattr(cli.subprocess, "run", lambda command: pytest.fail("signoff was called"))

    assert cli.main(argv) == (2 if label == "check" else 1)
    output = capsys.readouterr()
    assert output.out == ""
    line = one_line(output.err)
    assert line.startswith(f"dhora {label}: ") and cause in line
    assert not (tmp_path / "lut").exists()
    assert not (tmp_path / "bias_ref.spice").exists() and not (tmp_path / "page.rst").exists()
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("argv, status, cause", [
    (["lut", "build", "--devices", "nokit", "--corners", "tt", "--temps", "27"], 1, "unknown device 'nokit'"),
    (["size", "nokit"], 2, "invalid choice: 'nokit'"),
    (["layout", "nokit"], 1, "no layout for 'nokit'"),
    (["netlist", "nokit"], 2, "no schematic generator for 'nokit'"),
    (["check", "nokit"], 2, "no layout for 'nokit'"),
    (["figures", "nokit"], 1, "no figures page for 'nokit'"),
    (["verify", "nokit"], 2, "invalid choice: 'nokit'"),
    (["views", "nokit"], 2, "not built yet"),
])
def test_every_command_refuses_a_made_up_block(tmp_path, monkeypatch, capsys, argv, status, cause):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli.subprocess, "run", lambda command: pytest.fail("signoff was called"))
    assert status_of(argv) == status
    output = capsys.readouterr()
    assert output.out == ""
    assert cause in one_line(output.err)
    assert not list(tmp_path.iterdir())


def test_missing_model_include_stops_the_table_build(tmp_path, monkeypatch, capsys):
    missing = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path / "pdk", missing)))
    monkeypatch.delenv("PDK", raising=False)
    out = tmp_path / "lut"
    assert cli.main(["lut", "build", "--devices", "nfet_01v8_lvt", "--corners", "tt", "--temps", "27",
                     "--lengths", "1", "--out", str(out)]) == 1
    line = one_line(capsys.readouterr().err)
    assert line.startswith("dhora lut build: corner tt: ngspice exited with 1")
    assert "Could not find include file" in line and missing.split("/")[-1] in line
    assert not list(out.glob("*.npz"))


def test_check_with_a_garbled_layer_file(tmp_path, monkeypatch, capsys, small_gds):
    root = kit_copy(tmp_path / "pdk", kit.LAYERS)
    (root / kit.KIT_NAME / kit.LAYERS).write_text("<layer-properties>\n</layer-properties>\n")
    monkeypatch.setenv("PDK_ROOT", str(root))
    monkeypatch.delenv("PDK", raising=False)
    assert cli.main(["check", "ref", "--gds", str(small_gds)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert one_line(output.err).startswith("dhora check: ") and "sky130A.lyp: no layer found" in output.err


@pytest.mark.parametrize("argv, environment, cause", [
    (["layout", "nokit"], {}, "no layout for 'nokit'"),
    (["size", "nokit"], {}, "invalid choice: 'nokit'"),
    (["check", "ref", "--gds", "GDS"], {"PDK": "nokit"}, "kit 'nokit' is not supported"),
    (["size", "ldo"], {"PDK_ROOT": None}, "PDK_ROOT is not set"),
    (["netlist", "ref", "--out", "OUT"], {"PDK_ROOT": "EMPTY"}, "sky130A does not exist"),
])
def test_command_process_refuses_a_wrong_kit(tmp_path, small_gds, argv, environment, cause):
    (tmp_path / "empty").mkdir()
    substitutes = {"GDS": str(small_gds), "OUT": str(tmp_path / "bias_ref.spice"), "EMPTY": str(tmp_path / "empty")}
    argv = [substitutes.get(word, word) for word in argv]
    variables = dict(os.environ, PYTHONPATH=str(SOURCES))
    variables.pop("PDK", None)
    for name, value in environment.items():
        if value is None:
            variables.pop(name, None)
        else:
            variables[name] = substitutes.get(value, value)
    result = subprocess.run([sys.executable, "-m", "dhora.cli"] + argv, cwd=tmp_path, env=variables,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert result.stdout == ""
    assert cause in one_line(result.stderr)
    assert not (tmp_path / "bias_ref.spice").exists()
