import math

import pytest

from dhora import loopmath
from dhora.loopmath import LoopMathError

GARBLED = ["1e-3", None, [1e-3], float("nan"), float("inf"), -float("inf"), True, complex(1e-3, 0)]


# proportional loop

def test_proportional_droop_hand_value():
    # 2.9 mA over 100 ns into 50 pF with a 21 MHz crossing: G = 6.597 mS, tau = 7.579 ns
    droop = loopmath.proportional_droop(2.9e-3, 100e-9, 50e-12, 21e6)
    conductance = 2 * math.pi * 21e6 * 50e-12
    tau = 1 / (2 * math.pi * 21e6)
    assert droop == pytest.approx(2.9e-3 / conductance * (1 - tau / 100e-9 * (1 - math.exp(-100e-9 / tau))))
    assert droop == pytest.approx(0.40626, abs=1e-5)


def test_proportional_droop_limits():
    # a long ramp settles on dI / G, a short one leaves the charge dI tr / 2C
    assert loopmath.proportional_droop(1e-3, 1.0, 50e-12, 1e6) == pytest.approx(1e-3 / (2 * math.pi * 1e6 * 50e-12),
                                                                                 rel=1e-6)
    assert loopmath.proportional_droop(1e-3, 1e-15, 50e-12, 1e6) == pytest.approx(1e-3 * 1e-15 / (2 * 50e-12),
                                                                                  rel=1e-6)


def test_proportional_droop_scales():
    base = loopmath.proportional_droop(2.9e-3, 100e-9, 50e-12, 21e6)
    assert loopmath.proportional_droop(5.8e-3, 100e-9, 50e-12, 21e6) == pytest.approx(2 * base)
    # twice the crossing halves dI / G and the ramp's lag tau / tr
    tau = 1 / (2 * math.pi * 21e6)
    assert loopmath.proportional_droop(2.9e-3, 100e-9, 50e-12, 42e6) == pytest.approx(
        base / 2 * (1 - tau / 2 / 100e-9) / (1 - tau / 100e-9))


@pytest.mark.parametrize("position", range(4))
@pytest.mark.parametrize("value", [0, -1e-12, 0.0, -0.0])
def test_proportional_droop_refuses_zero_and_negative(position, value):
    arguments = [2.9e-3, 100e-9, 50e-12, 21e6]
    arguments[position] = value
    with pytest.raises(LoopMathError, match="above zero"):
        loopmath.proportional_droop(*arguments)


@pytest.mark.parametrize("position", range(4))
@pytest.mark.parametrize("value", GARBLED)
def test_proportional_droop_refuses_garbled(position, value):
    arguments = [2.9e-3, 100e-9, 50e-12, 21e6]
    arguments[position] = value
    with pytest.raises(LoopMathError):
        loopmath.proportional_droop(*arguments)


# integrating main loop

def test_integrating_droop_hand_value():
    # M6 at tt: 0.43 V of gate swing and Cm/(beta gm) of 100 ns over a 100 ns ramp
    assert loopmath.integrating_droop(0.43, 100e-9, 100e-9) == pytest.approx(0.43 * (1 - math.exp(-1)))
    assert loopmath.integrating_droop(0.43, 100e-9, 100e-9) == pytest.approx(0.27181, abs=1e-5)


def test_integrating_droop_needs_about_14_ns_for_60_mv():
    assert loopmath.integrating_droop(0.43, 100e-9, 13.95e-9) == pytest.approx(0.060, abs=2e-4)
    assert loopmath.integrating_droop(0.43, 100e-9, 16e-9) > 0.060


def test_integrating_droop_limits():
    # a slow amplifier leaves the whole swing, a fast one dG Ti / tr
    assert loopmath.integrating_droop(0.43, 100e-9, 1.0) == pytest.approx(0.43, rel=1e-6)
    assert loopmath.integrating_droop(0.43, 100e-9, 1e-12) == pytest.approx(0.43 * 1e-12 / 100e-9, rel=1e-6)


def test_integration_time():
    assert loopmath.integration_time(1.2e-12, 0.2, 75e-6) == pytest.approx(80e-9)
    with pytest.raises(LoopMathError, match="at most 1"):
        loopmath.integration_time(1.2e-12, 1.0001, 75e-6)
    assert loopmath.integration_time(1.2e-12, 1, 75e-6) == pytest.approx(16e-9)


@pytest.mark.parametrize("position", range(3))
@pytest.mark.parametrize("value", [0, -1e-9] + GARBLED)
def test_integrating_droop_refuses(position, value):
    arguments = [0.43, 100e-9, 8e-9]
    arguments[position] = value
    with pytest.raises(LoopMathError):
        loopmath.integrating_droop(*arguments)


@pytest.mark.parametrize("position", range(3))
@pytest.mark.parametrize("value", [0, -1e-9] + GARBLED)
def test_integration_time_refuses(position, value):
    arguments = [1.2e-12, 0.2, 75e-6]
    arguments[position] = value
    with pytest.raises(LoopMathError):
        loopmath.integration_time(*arguments)


# second-order loop

@pytest.mark.parametrize("margin, damping, overshoot", [
    (45.0, 0.42045, 23.321),
    (60.0, 0.61237, 8.7729),
    (30.0, 0.26864, 41.638),
])
def test_margin_hand_values(margin, damping, overshoot):
    # zeta = sin(PM) / (2 sqrt(cos(PM))), overshoot exp(-pi zeta / sqrt(1 - zeta^2))
    assert loopmath.damping_from_margin(margin) == pytest.approx(damping, abs=1e-5)
    assert loopmath.overshoot_from_margin(margin) == pytest.approx(overshoot, abs=1e-3)
    assert loopmath.margin_from_overshoot(overshoot) == pytest.approx(margin, abs=1e-3)
    assert loopmath.margin_from_damping(damping) == pytest.approx(margin, abs=1e-3)


def test_critical_damping():
    assert loopmath.CRITICAL_MARGIN_DEG == pytest.approx(76.345, abs=1e-3)
    assert loopmath.damping_from_margin(loopmath.CRITICAL_MARGIN_DEG) == pytest.approx(1.0)
    assert loopmath.overshoot_from_margin(loopmath.CRITICAL_MARGIN_DEG + 0.01) == 0.0
    assert 0 < loopmath.overshoot_from_margin(loopmath.CRITICAL_MARGIN_DEG - 0.01) < 1e-3


@pytest.mark.parametrize("margin", [1.0, 20.0, 45.0, 70.0, 76.0])
def test_round_trip(margin):
    assert loopmath.margin_from_overshoot(loopmath.overshoot_from_margin(margin)) == pytest.approx(margin, abs=1e-9)


def test_ring_frequency_hand_value():
    # at 45 deg, wc = wn sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2) = 0.84090 wn and wd = 0.90732 wn
    assert loopmath.ring_frequency(1e6, 45.0) == pytest.approx(1e6 * 0.90732 / 0.84090, rel=1e-4)
    with pytest.raises(LoopMathError, match="does not ring"):
        loopmath.ring_frequency(1e6, 80.0)


@pytest.mark.parametrize("margin", [0, -0.0, -1.0, 90.0, 90.001, 180.0] + GARBLED)
def test_margin_out_of_range_raises(margin):
    with pytest.raises(LoopMathError):
        loopmath.overshoot_from_margin(margin)
    with pytest.raises(LoopMathError):
        loopmath.damping_from_margin(margin)


def test_margins_just_inside_the_range():
    assert loopmath.overshoot_from_margin(1e-6) == pytest.approx(100, abs=0.1)
    assert loopmath.overshoot_from_margin(89.999) == 0.0


@pytest.mark.parametrize("overshoot", [0, 0.0, -1.0, 100, 100.0, 150.0] + GARBLED)
def test_overshoot_out_of_range_raises(overshoot):
    with pytest.raises(LoopMathError):
        loopmath.margin_from_overshoot(overshoot)


def test_overshoots_just_inside_the_range():
    assert loopmath.margin_from_overshoot(99.999) < 0.1
    assert loopmath.margin_from_overshoot(1e-9) < loopmath.CRITICAL_MARGIN_DEG


@pytest.mark.parametrize("value", [0, -1e6] + GARBLED)
def test_ring_frequency_refuses(value):
    with pytest.raises(LoopMathError):
        loopmath.ring_frequency(value, 45.0)
    with pytest.raises(LoopMathError):
        loopmath.ring_frequency(1e6, value)
