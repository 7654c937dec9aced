import math
from pathlib import Path

import pytest

from dhora import loopmath, ngspice
from test_loop_probe import margin_only

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "loop_second_order.spice"
BENCHES = ROOT / "benches" / "bias_ldo"

# T = beta gm1 gm2 Rp / (s Ca (1 + s Rp Co)), with the divider in Rp through the step source
BETA, GM1, CA, GM2, ROUT, COUT, DIVIDER = 0.2, 100e-6, 1e-12, 11e-3, 800.0, 10e-12, 250e3


def hand_loop():
    """Damping and natural frequency in rad/s of the second-order stand-in."""
    parallel = 1 / (1 / ROUT + 1 / DIVIDER)
    natural = math.sqrt(BETA * GM1 * GM2 / (CA * COUT))
    return 1 / (parallel * COUT) / (2 * natural), natural


def run(text, folder):
    title, body = text.split("\n", 1)
    return ngspice.run(f"{title}\n.include {CASE}\n{body}", folder)


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    return run((BENCHES / "ring.sp").read_text(), tmp_path_factory.mktemp("ring"))


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    # the phase of an exact second-order loop only nears -180 deg, so the gain margin is left out
    return run(margin_only((BENCHES / "loop.sp").read_text()), tmp_path_factory.mktemp("loop"))


def test_stand_in_is_near_45_deg():
    damping, _ = hand_loop()
    assert damping == pytest.approx(0.4228, abs=1e-4)
    assert loopmath.margin_from_damping(damping) == pytest.approx(45.2, abs=0.1)


def test_ring_bench_reads_the_hand_overshoot(ring):
    damping, natural = hand_loop()
    assert ring["settled_mv"] == pytest.approx(1.0, abs=1e-3)
    assert ring["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)),
                                                  abs=0.2)
    assert ring["ring_hz"] == pytest.approx(natural * math.sqrt(1 - damping ** 2) / (2 * math.pi), rel=0.01)


def test_margin_predicts_the_ring(ring, loop):
    # the loop probe's margin and crossing, through the second-order formulas, give the ring bench's figures
    assert loopmath.overshoot_from_margin(loop["pm_deg"]) == pytest.approx(ring["overshoot_pct"], abs=0.5)
    assert loopmath.ring_frequency(loop["f_cross_hz"], loop["pm_deg"]) == pytest.approx(ring["ring_hz"], rel=0.02)
    assert loopmath.margin_from_overshoot(ring["overshoot_pct"]) == pytest.approx(loop["pm_deg"], abs=0.5)
