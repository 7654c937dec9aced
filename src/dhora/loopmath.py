import math
from numbers import Real


class LoopMathError(ValueError):
    pass


def _positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, Real):
        raise LoopMathError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise LoopMathError(f"{name} must be finite, not {value!r}")
    if value <= 0:
        raise LoopMathError(f"{name} must be above zero, not {value!r}")
    return value


def _ramp_fraction(time_constant: float, ramp_time: float) -> float:
    """(tau/tr)(1 - exp(-tr/tau)), with the short-ramp limit taken without cancellation."""
    ratio = ramp_time / time_constant
    return -math.expm1(-ratio) / ratio


# load step

def proportional_droop(step_current, ramp_time, capacitance, crossing_hz) -> float:
    """Undershoot in volts at the end of a load ramp of a proportional loop.

    The loop acts as G = 2 pi fc C across COUT, so C dv/dt + G v = -i_load(t), and a ramp of
    dI in tr leaves (dI / G) (1 - (tau / tr) (1 - exp(-tr / tau))) with tau = 1 / (2 pi fc).
    """
    step_current = _positive("step current", step_current)
    ramp_time = _positive("ramp time", ramp_time)
    capacitance = _positive("capacitance", capacitance)
    crossing_hz = _positive("crossing frequency", crossing_hz)

    conductance = 2 * math.pi * crossing_hz * capacitance
    time_constant = 1 / (2 * math.pi * crossing_hz)
    return step_current / conductance * (1 - _ramp_fraction(time_constant, ramp_time))


def integration_time(compensation_capacitance, feedback_ratio, transconductance) -> float:
    """Cm / (beta gm), the time in which the amplifier moves its output by the error at VOUT."""
    compensation_capacitance = _positive("compensation capacitance", compensation_capacitance)
    feedback_ratio = _positive("feedback ratio", feedback_ratio)
    transconductance = _positive("transconductance", transconductance)
    if feedback_ratio > 1:
        raise LoopMathError(f"feedback ratio must be at most 1, not {feedback_ratio!r}")
    return compensation_capacitance / (feedback_ratio * transconductance)


def integrating_droop(gate_swing, ramp_time, integration_seconds) -> float:
    """Undershoot in volts at the end of a load ramp of a main loop that integrates into Cm.

    The Miller capacitor from SENSE carries the amplifier output, and the pass gate with it,
    down by the droop v, and the amplifier adds beta gm v into Cm. The gate swing dG is taken
    to grow in step with the ramp, so v + (1 / Ti) integral(v dt) = dG t / tr and
    v(tr) = dG (Ti / tr) (1 - exp(-tr / Ti)). COUT does not appear.
    """
    gate_swing = _positive("gate swing", gate_swing)
    ramp_time = _positive("ramp time", ramp_time)
    integration_seconds = _positive("integration time", integration_seconds)
    return gate_swing * _ramp_fraction(integration_seconds, ramp_time)


# second-order loop

# the margin at which the damping reaches 1 and the step response stops overshooting
CRITICAL_MARGIN_DEG = math.degrees(math.atan(2 / math.sqrt(math.sqrt(5) - 2)))


def _margin(pm_deg) -> float:
    pm_deg = _positive("phase margin", pm_deg)
    if pm_deg >= 90:
        raise LoopMathError(f"phase margin must be under 90 deg for a second-order loop, not {pm_deg!r}")
    return pm_deg


def damping_from_margin(pm_deg) -> float:
    """Damping of T = wn^2 / (s (s + 2 zeta wn)) with the given phase margin."""
    pm = math.radians(_margin(pm_deg))
    return math.sin(pm) / (2 * math.sqrt(math.cos(pm)))


def margin_from_damping(damping) -> float:
    damping = _positive("damping", damping)
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def overshoot_from_margin(pm_deg) -> float:
    """First overshoot of the closed-loop step response in percent of the settled change."""
    damping = damping_from_margin(pm_deg)
    if damping >= 1:
        return 0.0
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def margin_from_overshoot(overshoot_pct) -> float:
    """Phase margin in degrees that gives the first overshoot in percent.

    No overshoot fits every margin from CRITICAL_MARGIN_DEG up, so zero is refused.
    """
    overshoot_pct = _positive("overshoot", overshoot_pct)
    if overshoot_pct >= 100:
        raise LoopMathError(f"overshoot must be under 100 %, not {overshoot_pct!r}")
    decrement = -math.log(overshoot_pct / 100)
    return margin_from_damping(decrement / math.hypot(math.pi, decrement))


def ring_frequency(crossing_hz, pm_deg) -> float:
    """Frequency of the closed-loop ringing of a second-order loop that crosses at crossing_hz."""
    crossing_hz = _positive("crossing frequency", crossing_hz)
    damping = damping_from_margin(pm_deg)
    if damping >= 1:
        raise LoopMathError(f"a loop with {pm_deg} deg of margin is damped past 1 and does not ring")
    natural_hz = crossing_hz / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)
    return natural_hz * math.sqrt(1 - damping ** 2)
