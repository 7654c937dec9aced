import re
import subprocess
from pathlib import Path

import pytest

from dhora import loopmath, loopstudy
from dhora.ngspice import parse_figures

ROOT = Path(__file__).resolve().parents[1]

# the arrangement under comparison, changed to the chosen one once the study picks it
ARRANGEMENT = "cells/study/bias_ldo_a2d.spice"

CONFIG = ROOT / "signoff" / "loop_study.toml"
COPY_NAME = "loop_tests"
LOAD = 3e-3
STEP_CURRENT = 2.9e-3
RAMP_TIME = 100e-9
# cap_mim_m3_1 at tt; the model widens each side by 0.15 um, 0.6 % more at 50 x 50 um
MIM_FARAD_PER_UM2 = 2e-15

# the droop may be off by 1.4 times either way, since the estimate takes the loop's speed at
# 3 mA for the whole ramp from 0.1 mA and leaves out the amplifier's and the gate drive's
# large-signal limits; half or twice the droop still fails
DROOP_RATIO = 1.4
# the overshoot may be off by 30 % of the expected figure or 1 point, whichever is larger, since
# the loop is second-order only near its crossing; half or twice the expected overshoot fails
# from 3.3 % up, and where the step does not overshoot, a margin under 71 deg fails
OVERSHOOT_SHARE = 0.3
OVERSHOOT_POINTS = 1.0
# the ringing frequency within 30 %, since the phase near the crossing sets it as well as the margin
RING_SHARE = 0.3


def arrangement_name() -> str:
    match = re.fullmatch(r"cells/study/bias_ldo_(\w+)\.spice", ARRANGEMENT)
    assert match, f"{ARRANGEMENT} is not a study assembly"
    return match.group(1)


def output_capacitance(assembly: str = ARRANGEMENT) -> float:
    """COUT in farads: the cap_mim_m3_1 instances from VOUT to VSS of the assembly and its includes."""
    text = "\n".join(loopstudy.netlist_lines(ROOT / assembly))
    area = sum(float(width) * float(length) for width, length in re.findall(
        r"^x\S+\s+vout\s+vss\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)", text, re.M | re.I))
    assert area > 0, f"no cap_mim_m3_1 from VOUT to VSS in {assembly}"
    return area * MIM_FARAD_PER_UM2


def command(bench: str, *points: str) -> list[str]:
    arguments = ["signoff", "sim", f"build/{COPY_NAME}.toml", bench, "--schematic", "-D", f"arr={arrangement_name()}",
                 "--corner", "tt"]
    for point in points:
        arguments += ["--at", point]
    return arguments


FIGURES = {"loop": ("pm_deg", "f_cross_hz"), "step": ("undershoot_mv",), "ring": ("overshoot_pct", "ring_hz")}


def figures_of(bench: str, output: str, status: int, *points: str) -> dict[str, float]:
    # signoff exits with 1 when a row of the study misses too, so the run is judged by its log; the
    # study's rows with VTAP loaded add runs of their own, so the log is the one of these points
    assert status in (0, 1), output
    folder = "tt" + "".join(f"_{point.replace('=', '_')}" for point in sorted(points))
    log_path = ROOT / "build" / "signoff" / f"{COPY_NAME}.sim.{bench}" / "spec" / bench / folder / "run.log"
    assert log_path.is_file(), f"{bench}: no run log {log_path}\n{output}"
    log = log_path.read_text()
    assert not re.search(r"^\s*error\b", log, re.M | re.I), f"{log_path} holds an error\n{output}"
    figures = parse_figures(log)
    missing = [name for name in FIGURES[bench] if name not in figures]
    assert not missing, f"{bench} printed no {', '.join(missing)}\n{output}"
    return figures


@pytest.fixture(scope="module")
def study():
    loopstudy.config_copy(COPY_NAME, ROOT / "build", CONFIG)

    figures = {}
    loop = subprocess.run(command("loop", f"iload={LOAD}"), cwd=ROOT, capture_output=True, text=True)
    figures["loop"] = figures_of("loop", loop.stdout + loop.stderr, loop.returncode, f"iload={LOAD}")

    # step and ring side by side, two simulations at once at most
    benches = {"step": (), "ring": (f"iload={LOAD}",)}
    runs = {bench: subprocess.Popen(command(bench, *points), cwd=ROOT, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True)
            for bench, points in benches.items()}
    for bench, run in runs.items():
        output, _ = run.communicate()
        figures[bench] = figures_of(bench, output, run.returncode, *benches[bench])
    return figures


def droop_estimate(study) -> float:
    return loopmath.proportional_droop(STEP_CURRENT, RAMP_TIME, output_capacitance(), study["loop"]["f_cross_hz"])


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="listed miss: on a2d at tt, 27 C the proportional estimate from the 3 mA "
                   "crossing (86.4 MHz) gives 104.9 mV against 63.4 mV from the step bench; a2d's outer "
                   "integrator adds loop gain below the crossing, which the estimate leaves out")
def test_droop_estimate_against_step(study):
    estimate_mv = droop_estimate(study) * 1e3
    undershoot_mv = study["step"]["undershoot_mv"]
    assert undershoot_mv / DROOP_RATIO <= estimate_mv <= undershoot_mv * DROOP_RATIO, (estimate_mv, undershoot_mv)


@pytest.mark.slow
def test_margin_against_ring(study):
    expected = loopmath.overshoot_from_margin(study["loop"]["pm_deg"])
    measured = study["ring"]["overshoot_pct"]
    assert abs(measured - expected) <= max(OVERSHOOT_POINTS, OVERSHOOT_SHARE * expected), (expected, measured)


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="listed miss: on a2d at tt, 27 C, 3 mA the step rings at 139.5 MHz where a "
                   "second-order loop of 50.5 deg crossing at 86.4 MHz rings at 94.8 MHz; the local loop's "
                   "mirror and drive-node poles near the crossing are not second-order")
def test_ring_frequency_against_crossing(study):
    margin = study["loop"]["pm_deg"]
    assert margin < loopmath.CRITICAL_MARGIN_DEG, \
        f"{margin:.1f} deg at {LOAD * 1e3:g} mA is damped past 1, so the loop does not ring; compare at another load"
    expected = loopmath.ring_frequency(study["loop"]["f_cross_hz"], margin)
    assert study["ring"]["ring_hz"] == pytest.approx(expected, rel=RING_SHARE)


def test_output_capacitance_of_a1():
    # ten units of 50 x 50 um, found in the output stage's subcircuit
    assert output_capacitance("cells/study/bias_ldo_a1.spice") == pytest.approx(50e-12)
