import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from dhora import ngspice
from dhora.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LOOP = ROOT / "benches" / "bias_ldo" / "loop.sp"

# element values of the stand-ins, as in their netlists
DIVIDER = 250e3
BETA = 0.2
ONE_PATH = {"gm1": 100e-6, "ra": 10e6, "ca": 30e-12, "cmiller": 0.0, "gm2": 1e-3, "rout": 10e3,
            "cout": 10e-12, "rpole": 1e3, "cpole": 0.8e-12}
TWO_PATHS = dict(ONE_PATH, ca=2e-12, cmiller=3e-12, gm2=2e-3, cout=3e-12)

PM_TOLERANCE_DEG = 2.0
CROSSING_TOLERANCE = 0.05


def return_ratio(frequency, gm1, ra, ca, cmiller, gm2, rout, cout, rpole, cpole):
    """Return ratio of the output transconductance, which every feedback path passes.

    With SENSE on VOUT, the amplifier output a sees gm1 beta v and the Miller current, so
    va = (gm1 beta + s Cm) v / (Ya + s Cm), and the output node sums the pass current, its own
    load and the divider and Miller currents. The two poles between a and the pass
    transconductance are the buffers of rpole and cpole.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    amplifier = 1 / ra + s * ca
    output = 1 / rout + s * cout + 1 / DIVIDER
    poles = 1 / (1 + s * rpole * cpole) ** 2
    denominator = output * (amplifier + s * cmiller) + s * cmiller * (amplifier - gm1 * BETA)
    return gm2 * poles * (gm1 * BETA + s * cmiller) / denominator


def hand_margin(values):
    """Crossing in Hz and phase margin in degrees of the return ratio."""
    def magnitude_db(log_frequency):
        return 20 * np.log10(abs(return_ratio(10 ** log_frequency, **values)))

    grid = np.linspace(0, 10, 2001)
    gains = magnitude_db(grid)
    first = np.nonzero((gains[:-1] > 0) & (gains[1:] <= 0))[0][0]
    crossing = 10 ** brentq(magnitude_db, grid[first], grid[first + 1], xtol=1e-12)
    sweep = np.logspace(0, math.log10(crossing), 4001)
    phase = np.degrees(np.unwrap(np.angle(return_ratio(sweep, **values))))
    return crossing, 180 + phase[-1]


def loop_deck(case: str, text: str | None = None) -> str:
    text = LOOP.read_text() if text is None else text
    title, body = text.split("\n", 1)
    return f"{title}\n.include {CASES / case}\n{body}"


def run_probe(tmp_path, case, text=None):
    return ngspice.run(loop_deck(case, text), tmp_path / Path(case).stem)


def agrees(figures, hand):
    crossing, margin = hand
    return (abs(figures["pm_deg"] - margin) <= PM_TOLERANCE_DEG
            and abs(figures["f_cross_hz"] / crossing - 1) <= CROSSING_TOLERANCE)


# hand figures

def test_hand_figures_of_the_stand_ins():
    # a guard on the stand-ins themselves: the second path must matter to a single injection
    crossing, margin = hand_margin(ONE_PATH)
    assert crossing == pytest.approx(0.897e6, rel=1e-3)
    assert margin == pytest.approx(61.07, abs=0.05)
    crossing, margin = hand_margin(TWO_PATHS)
    assert crossing == pytest.approx(43.31e6, rel=1e-3)
    assert margin == pytest.approx(68.6, abs=0.2)


def test_one_path_unchanged_without_miller():
    unilateral = return_ratio([1e3, 1e6], **ONE_PATH)
    s = 2j * np.pi * np.array([1e3, 1e6])
    direct = (BETA * ONE_PATH["gm1"] / (1 / ONE_PATH["ra"] + s * ONE_PATH["ca"]) * ONE_PATH["gm2"]
              / (1 / ONE_PATH["rout"] + 1 / DIVIDER + s * ONE_PATH["cout"])
              / (1 + s * ONE_PATH["rpole"] * ONE_PATH["cpole"]) ** 2)
    assert unilateral == pytest.approx(direct, rel=1e-12)


# the probe against the hand figures

@pytest.mark.parametrize("case, values", [("loop_one_path.spice", ONE_PATH), ("loop_two_paths.spice", TWO_PATHS)])
def test_probe_reads_the_hand_margin(tmp_path, case, values):
    figures = run_probe(tmp_path, case)
    crossing, margin = hand_margin(values)
    assert figures["pm_deg"] == pytest.approx(margin, abs=PM_TOLERANCE_DEG)
    assert figures["f_cross_hz"] == pytest.approx(crossing, rel=CROSSING_TOLERANCE)


def test_probe_reads_the_gain_margin(tmp_path):
    figures = run_probe(tmp_path, "loop_two_paths.spice")
    sweep = np.logspace(6, 10, 40001)
    ratio = return_ratio(sweep, **TWO_PATHS)
    phase = np.degrees(np.unwrap(np.angle(return_ratio(np.logspace(0, 10, 100001), **TWO_PATHS))))[-40001:]
    first = np.nonzero(phase <= -180)[0][0]
    # 1 dB holds a reading at the first sweep point past -180 deg, 0.9 dB lower in gain at 40 points a decade
    assert figures["gm_db"] == pytest.approx(-20 * np.log10(abs(ratio[first])), abs=1.0)


# probes that must miss on the bilateral stand-in

MUTATIONS = {
    "single voltage injection": ("let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)", "let t = ac1.tv"),
    "single current injection": ("let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)", "let t = ti"),
    "voltage ratio sign": ("let tv = -v(vout) / v(sense)", "let tv = v(vout) / v(sense)"),
    "current ratio sign": ("let ti = (1 + i(vz)) / (-i(vz))", "let ti = (1 + i(vz)) / i(vz)"),
}


MARGIN_LINE = "let pm_deg = "


def margin_only(text: str) -> str:
    """The deck up to its phase margin, so that a mutated probe is judged on the margin alone."""
    assert text.count(MARGIN_LINE) == 1, f"loop.sp no longer holds {MARGIN_LINE!r}"
    head = text[:text.index("\n", text.index(MARGIN_LINE))]
    return head + '\necho "pm_deg = $&pm_deg"\necho "f_cross_hz = $&f_cross"\n.endc\n.end\n'


def test_margin_only_deck_reads_as_the_whole(tmp_path):
    figures = run_probe(tmp_path, "loop_two_paths.spice", margin_only(LOOP.read_text()))
    assert agrees(figures, hand_margin(TWO_PATHS)), figures


@pytest.mark.parametrize("mutation", MUTATIONS)
def test_wrong_probe_misses(tmp_path, mutation):
    old, new = MUTATIONS[mutation]
    text = LOOP.read_text()
    assert text.count(old) == 1, f"loop.sp no longer holds {old!r}"
    try:
        figures = run_probe(tmp_path, "loop_two_paths.spice", margin_only(text.replace(old, new)))
    except NgspiceError as error:
        # a probe whose gain never crosses 0 dB finds no crossing, which is a miss too
        assert "measure  f_cross" in str(error)
        return
    assert not agrees(figures, hand_margin(TWO_PATHS)), figures
