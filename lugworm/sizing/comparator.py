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

