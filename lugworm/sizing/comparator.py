"""Hand estimate of a continuous-time comparator's delay under a ramp input."""

import math


class DelayError(ValueError):
    pass


def ramp_delay(gm, capacitance, swing, slope, current):
    """Time for the pair's output node to move by swing after a ramp crosses the threshold.

    The differential current grows as gm times the input slope until it reaches the tail
    current, and from then on the node slews at that current.
    """
    values = dict(gm=gm, capacitance=capacitance, swing=swing, slope=slope, current=current)
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DelayError(f"{name} = {value!r} is not a finite number")
        if value <= 0:
            raise DelayError(f"{name} = {value!r} must be positive")

    rate = gm * slope
    steered = current / rate
    reached = rate * steered ** 2 / (2 * capacitance)
    if swing <= reached:
        return math.sqrt(2 * capacitance * swing / rate)
    return steered + (swing - reached) * capacitance / current


def two_stage_delay(gm, capacitance, swing, slope, current, gm2, capacitance2, swing2, step=1e-12):
    """Time for the second stage's output to move by swing2 after a ramp crosses the threshold.

    The first stage integrates the pair's differential current (gm times the input slope,
    up to the tail current) onto its output. Once that node has moved by swing, the second
    stage's transconductance gm2 turns every further volt of it into current onto its own
    output. Euler steps of step seconds; no answer within 1 us is an error.
    """
    values = dict(gm=gm, capacitance=capacitance, swing=swing, slope=slope, current=current,
                  gm2=gm2, capacitance2=capacitance2, swing2=swing2, step=step)
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DelayError(f"{name} = {value!r} is not a finite number")
        if value <= 0:
            raise DelayError(f"{name} = {value!r} must be positive")

    first, second, time = 0.0, 0.0, 0.0
    while time < 1e-6:
        time += step
        first += min(gm * slope * time, current) * step / capacitance
        second += gm2 * max(first - swing, 0.0) * step / capacitance2
        if second >= swing2:
            return time
    raise DelayError("the second stage does not move by swing2 within 1 us")
