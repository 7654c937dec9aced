import subprocess
import sys
import types

import pytest

import dhora
import dhora.layout
from dhora import cli
from dhora.kit import KitError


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
