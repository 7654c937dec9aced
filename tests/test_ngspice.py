import os
import shutil

import pytest

from dhora import kit, ngspice
from dhora.ngspice import NgspiceError, parse_figures

DIVIDER = """\
* resistor divider
v1 in 0 1.8
r1 in mid 3k
r2 mid 0 1k
.control
op
print v(mid)
let current = -i(v1)
print current
.endc
.end
"""


def test_divider(tmp_path):
    figures = ngspice.run(DIVIDER, tmp_path / "divider")
    assert figures == {"v(mid)": pytest.approx(0.45), "current": pytest.approx(0.45e-3)}
    assert "num_threads=1" in (tmp_path / "divider" / ".spiceinit").read_text()
    assert "v(mid)" in (tmp_path / "divider" / "ngspice.log").read_text()


def test_deck_file(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    assert ngspice.run(deck, tmp_path / "run")["v(mid)"] == pytest.approx(0.45)


def test_one_lvt_device(tmp_path):
    deck = f"""\
* one nfet_01v8_lvt operating point
.lib {kit.model_library()} tt
xm1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1
vd d 0 0.9
vg g 0 0.6
.control
op
let drain = -i(vd)
print drain
.endc
.end
"""
    figures = ngspice.run(deck, tmp_path / "lvt")
    assert 1e-6 < figures["drain"] < 1e-4


def test_measures(tmp_path):
    deck = """\
* rc step
v1 a 0 pulse(0 1 1n 1n 1n 20n 50n)
r1 a b 1k
c1 b 0 1p
.tran 0.1n 10n
.meas tran vmax max v(b)
.meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
.control
run
.endc
.end
"""
    figures = ngspice.run(deck, tmp_path / "rc")
    assert figures["vmax"] == pytest.approx(1 - 2.718281828 ** -8, abs=2e-3)
    assert figures["delay"] == pytest.approx(0.69e-9, rel=0.1)


def test_unknown_subckt_raises(tmp_path):
    deck = "* broken\nv1 a 0 1\nx1 a 0 nothing_here\n.op\n.end\n"
    with pytest.raises(NgspiceError, match="unknown subckt"):
        ngspice.run(deck, tmp_path / "broken")


def test_failed_measure_raises(tmp_path):
    deck = """\
* measure out of range
v1 a 0 1
r1 a b 1k
c1 b 0 1p
.tran 0.1n 5n
.meas tran never when v(b)=5
.control
run
.endc
.end
"""
    with pytest.raises(NgspiceError, match=r"printed an error at log line \d+ on \S+: Error: measure +never"):
        ngspice.run(deck, tmp_path / "measure")


def test_garbled_figure_raises(tmp_path):
    deck = "* garbled\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"vout = 1.0 volts\"\n.endc\n.end\n"
    with pytest.raises(NgspiceError, match="does not parse"):
        ngspice.run(deck, tmp_path / "garbled")


def test_time_out_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "TIMEOUT_SECONDS", 1)
    deck = "* long\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.tran 1p 100u\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(NgspiceError, match="ran past 1 s"):
        ngspice.run(deck, tmp_path / "long")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="not on PATH"):
        ngspice.run(DIVIDER, tmp_path / "none")


def test_run_without_the_spiceinit_raises(tmp_path, monkeypatch):
    # a stand-in that drops the .spiceinit before the real ngspice starts, as a folder
    # where ngspice did not read it would
    real = shutil.which("ngspice")
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.parent.mkdir()
    stand_in.write_text(f"#!/bin/sh\nrm -f .spiceinit\nexec {real} \"$@\"\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stand_in.parent}:{os.environ['PATH']}")
    with pytest.raises(NgspiceError, match="ran without ngbehavior=hsa"):
        ngspice.run(DIVIDER, tmp_path / "plain")
    assert "Compatibility modes" not in (tmp_path / "plain" / "ngspice.log").read_text()


def _stand_in(folder, monkeypatch, log, status):
    """An ngspice on PATH that prints log and exits with status, whatever deck it is given."""
    (folder / "bin").mkdir(parents=True)
    (folder / "printed.log").write_text(log)
    script = folder / "bin" / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{folder / 'printed.log'}'\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:{os.environ['PATH']}")


CLEAN_LOG = f"\nNote: {ngspice.BEHAVIOR_NOTE}\n\nCircuit: * stand-in\n\nvref = 2.000000e-01\n"


def test_non_zero_exit_raises(tmp_path, monkeypatch):
    _stand_in(tmp_path, monkeypatch, CLEAN_LOG, 3)
    with pytest.raises(NgspiceError, match="ngspice exited with 3 on"):
        ngspice.run(DIVIDER, tmp_path / "run")


# each line matches exactly one alternative of the error pattern
@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a 0 nothing_here",
    "Fatal: Tox = -1e-09 is not positive.",
    "tran simulation interrupted",
    "no simulations run!",
    "Undefined parameter [wmin]",
    "Cannot compute substitute",
    'doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22: trouble with node "vref"',
    "tran simulation(s) aborted",
    " .meas tran never when v(b)=5 failed!",
], ids=["error", "fatal", "interrupted", "no simulations", "undefined parameter", "cannot compute",
        "timestep", "aborted", "failed"])
def test_error_line_raises(tmp_path, monkeypatch, line):
    _stand_in(tmp_path, monkeypatch, CLEAN_LOG.replace("\nvref", f"\n{line}\nvref"), 0)
    with pytest.raises(NgspiceError) as raised:
        ngspice.run(DIVIDER, tmp_path / "run")
    assert "printed an error at log line 6 on" in str(raised.value)
    assert f": {line.strip()} (log " in str(raised.value)


def test_divider_runs_with_hsa(tmp_path):
    ngspice.run(DIVIDER, tmp_path / "hsa")
    assert "set ngbehavior=hsa" in (tmp_path / "hsa" / ".spiceinit").read_text().splitlines()
    assert "Note: Compatibility modes selected: hs a" in (tmp_path / "hsa" / "ngspice.log").read_text()


def test_missing_deck_file_raises(tmp_path):
    with pytest.raises(NgspiceError, match="is missing"):
        ngspice.run(tmp_path / "absent.sp", tmp_path / "run")


# figure lines

def test_parse_measure_pairs():
    text = ("vmax                =  9.958335e-01 at=  1.700000e-08\n"
            "tdel                =  7.354337e-10 targ=  2.235434e-09 trig=  1.500000e-09\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "No. of Data Rows : 232\n")
    assert parse_figures(text) == {"vmax": 0.9958335, "tdel": 7.354337e-10}


@pytest.mark.parametrize("line", ["vout = failed", "vout = nan", "vout =", "vout = 1.0,0.0", "vout = 1.0 mV"])
def test_parse_garbled(line):
    with pytest.raises(NgspiceError, match="does not parse"):
        parse_figures(line)


def test_parse_repeated_figure():
    assert parse_figures("vout = 1.0\nvout = 1.0\n") == {"vout": 1.0}
    with pytest.raises(NgspiceError, match="printed twice"):
        parse_figures("vout = 1.0\nvout = 1.1\n")


# binary raw files

SWEEP = """\
* divider swept
v1 in 0 0
r1 in mid 3k
r2 mid 0 1k
.control
save v(mid) i(v1)
set filetype=binary
dc v1 0 1 0.25
write sweep.raw
.endc
.end
"""


@pytest.fixture(scope="module")
def raw_file(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    ngspice.run(SWEEP, folder)
    return (folder / "sweep.raw").read_bytes()


def _header(names, points=2, flags="real"):
    lines = ["Title: * made here", "Date: today", "Plotname: DC transfer characteristic", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode()


def test_read_raw(tmp_path, raw_file):
    path = tmp_path / "sweep.raw"
    path.write_bytes(raw_file)
    raw = ngspice.read_raw(path)
    assert raw.plot == "DC transfer characteristic"
    assert raw.data.shape == (5, len(raw.names))
    assert list(raw["v(mid)"]) == pytest.approx([0, 0.0625, 0.125, 0.1875, 0.25])
    assert list(raw["i(v1)"]) == pytest.approx([-v / 4000 for v in (0, 0.25, 0.5, 0.75, 1.0)])
    with pytest.raises(NgspiceError, match="v\\(out\\) is not in the raw file"):
        raw["v(out)"]


def test_read_raw_names_device_values(tmp_path):
    import numpy as np

    path = tmp_path / "device.raw"
    path.write_bytes(_header(["v(v-sweep)", "i(@m.x1.mn[id])", "v(@m.x1.mn[vth])"]) + np.zeros(6).tobytes())
    assert ngspice.read_raw(path).names == ["v(v-sweep)", "@m.x1.mn[id]", "@m.x1.mn[vth]"]


@pytest.mark.parametrize("cut", [1, 8, 100])
def test_read_raw_cut_short(tmp_path, raw_file, cut):
    path = tmp_path / "cut.raw"
    path.write_bytes(raw_file[:-cut])
    with pytest.raises(NgspiceError, match="cut short"):
        ngspice.read_raw(path)


def test_read_raw_with_a_second_plot(tmp_path, raw_file):
    path = tmp_path / "two.raw"
    path.write_bytes(raw_file + raw_file)
    with pytest.raises(NgspiceError, match="second plot"):
        ngspice.read_raw(path)


def test_read_raw_missing(tmp_path):
    with pytest.raises(NgspiceError, match="is missing"):
        ngspice.read_raw(tmp_path / "none.raw")


def test_read_raw_text_file(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text("Title: x\nPlotname: y\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n"
                    "\t0\tv(a)\tvoltage\nValues:\n0\t1.0\n")
    with pytest.raises(NgspiceError, match="no 'Binary:' section"):
        ngspice.read_raw(path)


def test_read_raw_complex_plot(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_bytes(_header(["frequency"], points=1, flags="complex") + bytes(16))
    with pytest.raises(NgspiceError, match="only a real unpadded plot"):
        ngspice.read_raw(path)


def test_read_raw_wrong_variable_count(tmp_path):
    header = _header(["v(a)", "v(b)"]).replace(b"No. Variables: 2", b"No. Variables: 3")
    path = tmp_path / "count.raw"
    path.write_bytes(header + bytes(48))
    with pytest.raises(NgspiceError, match="2 variables listed, the header says 3"):
        ngspice.read_raw(path)


def test_read_raw_repeated_variable(tmp_path):
    path = tmp_path / "twice.raw"
    path.write_bytes(_header(["v(a)", "v(a)"]) + bytes(32))
    with pytest.raises(NgspiceError, match="listed twice"):
        ngspice.read_raw(path)


def test_read_raw_unknown_header_line(tmp_path):
    path = tmp_path / "odd.raw"
    path.write_bytes(_header(["v(a)"]).replace(b"Date: today", b"Mood: fine") + bytes(16))
    with pytest.raises(NgspiceError, match="'Mood: fine' is not understood"):
        ngspice.read_raw(path)


def test_read_raw_garbled_point_count(tmp_path):
    path = tmp_path / "points.raw"
    path.write_bytes(_header(["v(a)"]).replace(b"No. Points: 2", b"No. Points: two") + bytes(16))
    with pytest.raises(NgspiceError, match="not a number"):
        ngspice.read_raw(path)


def test_read_raw_not_finite(tmp_path):
    import numpy as np

    path = tmp_path / "nan.raw"
    path.write_bytes(_header(["v(a)"]) + np.array([1.0, np.nan]).tobytes())
    with pytest.raises(NgspiceError, match="not finite"):
        ngspice.read_raw(path)


def test_version():
    assert ngspice.version().startswith("ngspice-")


def test_execute_reports_lines(tmp_path):
    seen = []
    log = ngspice.execute(DIVIDER, tmp_path / "lines", seen.append)
    assert "".join(seen) == log
    assert any(line.startswith("v(mid) = ") for line in seen)
