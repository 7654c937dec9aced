import os
from pathlib import Path

import pytest

from dhora import loopstudy
from dhora.loopstudy import POINTS, StudyError

OUTPUT = """\
loop tt iload=0.0 temp=27.0 vdd=1.8: f_cross=2.3429e+05, pm_deg=44.836, gm_db=67.403
loop tt iload=0.003 temp=27.0 vdd=1.8: f_cross=2.1003e+07, pm_deg=80.049, gm_db=29.639
row phase_margin, missed on the schematic: 44.8362 deg (at least 45) at tt iload=0.0
Not a sign-off. Schematic of bias_ldo; runs in build/signoff/loop_study.sim.loop/spec
"""


def test_parse_keys_each_result_by_its_conditions():
    results = loopstudy.parse("loop", "tt", OUTPUT)
    assert results[(("iload", "0.0"), ("temp", "27.0"), ("vdd", "1.8"))]["pm_deg"] == 44.836
    assert results[(("iload", "0.003"), ("temp", "27.0"), ("vdd", "1.8"))]["gm_db"] == 29.639


def test_parse_ignores_other_benches_and_corners():
    results = loopstudy.parse("loop", "tt", OUTPUT + "loop ss iload=0.0: pm_deg=10\ndc tt: vout=1.0\n")
    assert len(results) == 2


def test_parse_failed_run_raises():
    failed = "loop tt iload=0.003: the measure t_180 found nothing, and other figures rest on it; see run.log\n"
    with pytest.raises(StudyError, match="no figures"):
        loopstudy.parse("loop", "tt", failed)


@pytest.mark.parametrize("figure", ["pm_deg=4x.8", "pm_deg=", "pm_deg=nan", "pm_deg=inf"])
def test_parse_garbled_or_non_finite_figure_raises(figure):
    with pytest.raises(StudyError):
        loopstudy.parse("loop", "tt", f"loop tt iload=0.0: gm_db=3, {figure}\n")


def test_parse_without_a_result_line_raises():
    with pytest.raises(StudyError, match="no result line"):
        loopstudy.parse("loop", "tt", "row phase_margin, missed\n")


def _netlist(folder: Path, name: str, text: str) -> Path:
    path = folder / name
    path.write_text(text)
    return path


def test_pass_fingers_follows_includes(tmp_path):
    _netlist(tmp_path, "stage.spice", "XMPASS_1 a g b b p w=1 l=1\nXMPASS_2 a g b b p w=1 l=1\n")
    top = _netlist(tmp_path, "top.spice", ".include stage.spice\nXMPASS_3 a g b b p w=1 l=1\n")
    assert loopstudy.pass_fingers(top) == 3


@pytest.mark.parametrize("text", ["XMPASS_1 a g b b p\nXMPASS_3 a g b b p\n", "XM1 a g b b p\n"])
def test_pass_fingers_gap_or_none_raises(tmp_path, text):
    with pytest.raises(StudyError, match="XMPASS_1 to XMPASS_N"):
        loopstudy.pass_fingers(_netlist(tmp_path, "top.spice", text))


def test_pass_fingers_missing_include_raises(tmp_path):
    with pytest.raises(StudyError, match="no such netlist"):
        loopstudy.pass_fingers(_netlist(tmp_path, "top.spice", ".include gone.spice\nXMPASS_1 a g b b p\n"))


def _project(folder: Path):
    (folder / "signoff").mkdir()
    (folder / "signoff/loop_study.toml").write_text('kind = "analog"\nname = "loop_study"\n')
    (folder / "cells/study").mkdir(parents=True)
    (folder / "cells/study/bias_ldo_x.spice").write_text("XMPASS_1 a g b b p w=1 l=1\n")
    (folder / "cells/bias_ref.spice").write_text("* reference\n")


def _signoff(folder: Path, monkeypatch, output: str):
    """A signoff on PATH that prints output, whatever it is asked."""
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    script = bin_folder / "signoff"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{output}EOF\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")


def test_job_keeps_each_figure_at_each_load(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _project(tmp_path)
    _signoff(tmp_path, monkeypatch, "dc sf iload=0.0 temp=-40.0 vdd=1.7: vout=1.001, iq_ua=30.5\n"
                                    "dc sf iload=0.003 temp=-40.0 vdd=1.7: vout=0.995, iq_ua=33.1\n")
    kept, missing = loopstudy._job("x", "bias_ref.spice", "dc", POINTS[0], (0.0, 3e-3), ("vout", "iq_ua"))
    assert not missing
    assert kept[("dc", "P1", 3e-3, "vout")] == 0.995
    assert kept[("dc", "P1", 0.0, "iq_ua")] == 30.5
    assert 'name = "loop_x_dc_P1"' in (tmp_path / "build/loop_study/loop_x_dc_P1.toml").read_text()


def test_job_missing_load_raises(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _project(tmp_path)
    _signoff(tmp_path, monkeypatch, "dc sf iload=0.0 temp=-40.0 vdd=1.7: vout=1.001, iq_ua=30.5\n")
    with pytest.raises(StudyError, match="no result at"):
        loopstudy._job("x", "bias_ref.spice", "dc", POINTS[0], (0.0, 3e-3), ("vout", "iq_ua"))


def test_job_missing_figure_is_listed_and_the_rest_kept(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _project(tmp_path)
    _signoff(tmp_path, monkeypatch, "dc sf iload=0.0 temp=-40.0 vdd=1.7: vout=1.001\n")
    kept, missing = loopstudy._job("x", "bias_ref.spice", "dc", POINTS[0], (0.0,), ("vout", "iq_ua"))
    assert kept == {("dc", "P1", 0.0, "vout"): 1.001}
    assert len(missing) == 1 and "iq_ua is missing" in missing[0] and "vout=1.001" in missing[0]


def test_job_leak_passes_the_finger_count(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _project(tmp_path)
    _signoff(tmp_path, monkeypatch, "leak fs fingers=1.0 temp=85.0 vdd=1.9: headroom_mv=26.1, leak_ua=51.5\n")
    kept, _ = loopstudy._job("x", "bias_ref.spice", "leak", POINTS[1], (None,), ("headroom_mv", "leak_ua"))
    assert kept[("leak", "P2", None, "leak_ua")] == 51.5


def test_job_without_signoff_raises(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _project(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(StudyError, match="not installed"):
        loopstudy._job("x", "bias_ref.spice", "dc", POINTS[0], (0.0,), ("vout",))


def test_config_without_its_name_line_raises(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _project(tmp_path)
    (tmp_path / "signoff/loop_study.toml").write_text('kind = "analog"\n')
    with pytest.raises(StudyError, match="no name line"):
        loopstudy._job("x", "bias_ref.spice", "dc", POINTS[0], (0.0,), ("vout",))


def test_table_marks_failed_runs(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _project(tmp_path)
    figures = {("dc", "P1", 0.0, "vout"): 1.0012, ("dc", "P1", 3e-3, "iq_ua"): 3042.46,
               ("dc", "fs27", 0.0, "iq_ua"): 61.23}
    page = loopstudy.table("x", "bias_ref.spice", {"figures": figures, "failures": ["step at P1: no figures"]})
    assert page.splitlines()[0].startswith(".. generated by dhora study loop x")
    assert "     - 1.0012" in page
    assert "     - failed" in page
    assert "     - 42.5" in page
    assert "61.2 uA" in page
    assert "- step at P1: no figures" in page


def test_write_unknown_arrangement_raises(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _project(tmp_path)
    with pytest.raises(StudyError, match="no arrangement"):
        loopstudy.write("nothere")
