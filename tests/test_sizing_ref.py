import re
import shutil
from pathlib import Path

import pytest

from dhora import kit, ngspice
from dhora.lut import Lut
from dhora.sizing import hand, ref

FIXTURE = Path(__file__).parent / "cases" / "lut_nfet_01v8_lvt_tt27.npz"
NFET = "m.xref.x{}.msky130_fd_pr__nfet_01v8_lvt"

PROBES = {
    "i0": f"{ref.MIRROR['MP1'] * ref.MIRROR_UNIT.fingers}*@m.xref.xmp1a_1.msky130_fd_pr__pfet_01v8_lvt[id]",
    "i_q2": "@q.xref.xq2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]",
    "ix": "@m.xref.xmp7a.msky130_fd_pr__pfet_01v8_lvt[id]",
    "ic": f"{ref.MN3_UNITS * ref.COMPOSITE_UNIT.fingers}*@{NFET.format('mn3a_1')}[id]",
    "veb1": "v(xref.x)", "vr": "v(xref.r)", "veb2": "v(xref.e2)", "t": "v(xref.t)", "g": "v(xref.g)",
    "vref": "v(vref)", "c4": "v(xref.c4)", "h1": "v(xref.h1)",
}


def _models(corner: str) -> list[str]:
    """The kit's section of a corner with the resistor corner that signoff gives it, as whole paths."""
    library = kit.model_library()
    text = re.search(rf"^\.lib {corner}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)[1]
    res = hand.RES_CORNER.get(corner)
    if res:
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{res}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{res}")
    lines = []
    for line in text.splitlines():
        if line.startswith(".include "):
            lines.append(f".include {library.parent / line.split()[1]}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def simulate(folder: Path, corner: str, temp: float) -> dict[str, float]:
    netlist = Path(ref.NETLIST).resolve()
    saves = " ".join(sorted({probe.split("*")[-1] for probe in PROBES.values() if probe.startswith(("2*", "@"))}
                            | {f"@{NFET.format('mn3a_1')}[id]"}))
    lets = [f"let {name} = {probe}" for name, probe in PROBES.items()]
    echoes = [f'echo "{name} = ${name}"'.replace("$", "$&") for name in PROBES]
    deck = "\n".join([f"* bias_ref operating point, {corner} {temp:g} C", *_models(corner),
                      f".include {netlist}", f".option temp={temp:g}",
                      "vin vin 0 1.8", "vss vss 0 0", "vbias ibias 0 0.6", "xref vin vref v1 ibias vss bias_ref",
                      ".control", "option noopiter", f"save all {saves}", "op", *lets, *echoes, ".endc", ".end"])
    return ngspice.run(deck, folder / f"{corner}_{temp:g}")


@pytest.fixture(scope="module")
def sizing():
    return hand.size_ref()


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_ref")
    return {(corner, temp): simulate(folder, corner, temp) for corner, temp in (("tt", 27.0), ("tt", 85.0),
                                                                                 ("ss", 27.0))}


@pytest.fixture(scope="module")
def nominal(sizing):
    return sizing.points[("tt", 27.0)]


def _close(hand_value, simulated_value, relative):
    assert hand_value == pytest.approx(simulated_value, rel=relative), (hand_value, simulated_value)


# resistors and core

def test_degeneration_resistor(nominal, simulated):
    # the kit's body and heads at no bias; the 0.24 V across RB moves it by its voltage coefficient alone
    sim = simulated[("tt", 27.0)]
    _close(nominal.rb, sim["vr"] / sim["i0"], 0.01)


def test_core_current(nominal, simulated):
    # 3 % covers the table's interpolation of MN1 and the 5/4 width scaling across a W bin
    _close(nominal.i0, simulated[("tt", 27.0)]["i0"], 0.03)


def test_junction_voltages(nominal, simulated):
    # 3 mV is 12 % in current; the Gummel-Poon card is evaluated as ngspice does
    sim = simulated[("tt", 27.0)]
    assert abs(nominal.veb1 - sim["veb1"]) < 3e-3, (nominal.veb1, sim["veb1"])
    assert abs(nominal.veb2 - sim["veb2"]) < 3e-3, (nominal.veb2, sim["veb2"])
    assert abs(nominal.vgs1 - (sim["veb1"] - sim["vr"])) < 3e-3


def test_tap_currents(nominal, simulated):
    # IX is a W/L ratio that ignores the drain voltage of MP7, so 5 %
    sim = simulated[("tt", 27.0)]
    _close(nominal.i_q2, sim["i_q2"], 0.03)
    _close(nominal.ix, sim["ix"], 0.05)
    assert abs(nominal.t - sim["t"]) < 3e-3, (nominal.t, sim["t"])


# composite pair

MISS = ("the 5 series units of MN2 and 2 of MN4 are each looked up as one device of L 6.25 and 2.5 um, "
        "which the table carries up to 2.3 times the current of the L 1.25 um units in series "
        "(test_series_units_are_weaker_than_one_long_device)")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"hand IC 26.7 nA against 19.4 nA simulated: {MISS}")
def test_composite_current(nominal, simulated):
    _close(nominal.ic, simulated[("tt", 27.0)]["ic"], 0.10)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"hand VX 83.8 mV against 104.8 mV simulated: {MISS}")
def test_composite_voltage(nominal, simulated):
    sim = simulated[("tt", 27.0)]
    assert abs(nominal.vx - (sim["vref"] - sim["t"])) < 5e-3, (nominal.vx, sim["vref"] - sim["t"])


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"hand VREF 181.4 mV against 201.3 mV simulated, the miss of VX: {MISS}")
def test_reference_voltage(nominal, simulated):
    assert abs(nominal.vref - simulated[("tt", 27.0)]["vref"]) < 5e-3


def test_series_units_are_weaker_than_one_long_device(simulated):
    # at the simulated nodes, the L 1.25 um units agree with ngspice and the long equivalents do not
    nfet = Lut.load("nfet_01v8_lvt")
    sim = simulated[("tt", 27.0)]
    g, t, vref = sim["g"], sim["t"], sim["vref"]
    fingers = ref.COMPOSITE_UNIT.fingers
    top = fingers * nfet.lookup("id", 1.25, g - sim["c4"], vref - sim["c4"], sim["c4"])
    whole = fingers * nfet.lookup("id", ref.MN2_UNITS * 1.25, g - t, vref - t, t)
    _close(top, sim["ic"], 0.05)
    assert whole > 1.5 * sim["ic"], (whole, sim["ic"])

    fingers = ref.DIODE_UNIT.fingers
    top = fingers * nfet.lookup("id", 1.25, g - sim["h1"], g - sim["h1"], sim["h1"])
    whole = fingers * nfet.lookup("id", ref.MN4_UNITS * 1.25, g - t, g - t, t)
    _close(top, sim["ix"], 0.05)
    assert whole > 1.3 * sim["ix"], (whole, sim["ix"])


# temperature and process

@pytest.mark.xfail(strict=True, raises=AssertionError, reason="hand +38 uV/K against -18 uV/K simulated from 27 to 85 C: ngspice holds the "
                   "xhigh_po body at 257.8 kOhm at both temperatures, since the body's r= expression holds v(t1,t2) "
                   "and the resbody tc1 of -2.47e-3/K is then not applied, so simulated I0 falls to 737 nA where the "
                   "hand figure gives 839 nA; VX misses as in test_composite_voltage")
def test_temperature_slope(sizing, simulated):
    # sign and magnitude within 50 %, on the change from 27 to 85 C
    hand_slope = (sizing.points[("tt", 85.0)].vref - sizing.points[("tt", 27.0)].vref) / 58
    sim_slope = (simulated[("tt", 85.0)]["vref"] - simulated[("tt", 27.0)]["vref"]) / 58
    assert hand_slope * sim_slope > 0, (hand_slope, sim_slope)
    _close(hand_slope, sim_slope, 0.5)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="hand -2.36 mV against -1.06 mV simulated from tt to ss: the tap moves "
                   "-0.66 mV against -0.74 mV, and VX moves -1.7 mV against -0.3 mV, the miss of test_composite_voltage")
def test_process_shift(sizing, simulated):
    # ss with the high resistor corner against tt, sign and magnitude within 50 %
    hand_shift = sizing.points[("ss", 27.0)].vref - sizing.points[("tt", 27.0)].vref
    sim_shift = simulated[("ss", 27.0)]["vref"] - simulated[("tt", 27.0)]["vref"]
    assert hand_shift * sim_shift > 0, (hand_shift, sim_shift)
    _close(hand_shift, sim_shift, 0.5)


def test_ideal_composite_voltage(sizing):
    figure = next(f for f in sizing.figures if f.name == "VX ideal")
    assert figure.value == pytest.approx(25.85 * 3.434, rel=0.01)


# refused inputs

def test_missing_table_is_refused(tmp_path):
    with pytest.raises(hand.SizingError, match="no table"):
        hand.size_ref(tmp_path)


def test_garbled_table_is_refused(tmp_path):
    (tmp_path / "nfet_01v8_lvt.npz").write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(hand.SizingError, match="cannot be read"):
        hand.size_ref(tmp_path)


def test_table_without_corners_is_refused(tmp_path):
    shutil.copy(FIXTURE, tmp_path / "nfet_01v8_lvt.npz")
    with pytest.raises(hand.SizingError, match=r"has no ss, ff, sf, fs, -40 C, 85 C"):
        hand.size_ref(tmp_path)


def test_point_outside_the_table_is_refused():
    with pytest.raises(hand.SizingError, match="VDS .* outside the table"):
        hand.size_ref(vin=2.5)
