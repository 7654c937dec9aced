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
    with pytest.raises(NgspiceError, match="printed an error"):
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
