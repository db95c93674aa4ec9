"""Period equations of the voltage-averaging-feedback oscillator."""

import math
from dataclasses import dataclass
from numbers import Real

# Resistances of the two-integrator form (Rint, Rs1, Rs2) are given in units of
# R1+R2, voltages in units of vdd, and tau is (R1+R2)C.


@dataclass(frozen=True)
class TimingNode:
    """Periodic steady state of one timing node, voltages in units of vdd."""

    period: float
    tau: float
    alpha: float
    mean: float
    peak: float
    trough: float
    charge_asymptote: float
    charge_tau: float
    discharge_asymptote: float
    discharge_tau: float

    @property
    def slope(self):
        """Rise rate at the peak, in vdd per second."""
        return (self.charge_asymptote - self.peak) / self.charge_tau

    def level(self, delay):
        """Level on the charge curve a time delay before the peak.

        The comparator threshold sits here when the whole loop delay, from the
        crossing to the switch edge, is delay.
        """
        if not 0 <= real("delay", delay) < self.period / 2:
            raise ValueError(f"delay = {delay:g} s must lie in [0, T/2)")
        charge_time = self.period / 2 - delay
        return (self.charge_asymptote
                + (self.trough - self.charge_asymptote) * math.exp(-charge_time / self.charge_tau))


@dataclass(frozen=True)
class Core:
    """Timing core sized in ohms and farads."""

    period: float
    alpha: float
    ratio: float
    capacitance: float
    tau: float
    r1: float
    r2: float
    rint: float
    node: TimingNode


def bisect(function, low, high, tolerance=1e-14, iterations=400):
    """Root of function between low and high, which must bracket a sign change."""
    f_low = function(low)
    f_high = function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise ValueError(f"no sign change between {low:g} and {high:g}")

    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if high - low <= tolerance * max(abs(low), abs(high)):
            return middle
        f_middle = function(middle)
        if f_middle == 0:
            return middle
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)


# input checks

def real(name, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} = {value!r} is not a number")
    return value


def check_ratio(ratio):
    if not 0 < real("R1/(R1+R2)", ratio) < 1:
        raise ValueError(f"R1/(R1+R2) = {ratio:g} must lie in (0, 1)")


def check_rint(rint, unit):
    """Rint may be infinite, which leaves it out."""
    if not real("Rint", rint) > 0:
        raise ValueError(f"Rint = {rint:g} {unit} must be positive")


def check_loads(rint, rs1, rs2, unit="(R1+R2)"):
    check_rint(rint, unit)
    for name, value in (("Rs1", rs1), ("Rs2", rs2)):
        if not (real(name, value) >= 0 and math.isfinite(value)):
            raise ValueError(f"{name} = {value:g} {unit} must be finite and not negative")


def check_time(name, value):
    if not (real(name, value) > 0 and math.isfinite(value)):
        raise ValueError(f"{name} = {value:g} s must be positive and finite")


def check_share(alpha):
    """alpha as a share of vdd, before any reachable range is known."""
    if not 0 < real("alpha", alpha) < 1:
        raise ValueError(f"alpha = {alpha:g} must lie in (0, 1)")


def alpha_range(ratio, rint=math.inf, rs1=0.0, rs2=0.0):
    """Lowest and highest reachable alpha of the two-integrator form, both excluded.

    The lowest (a very long tau) is where the charge and discharge currents
    balance at a flat node, 1/(n+1) without switch resistance, whatever Rint.
    The highest (a very short tau) is where the node spends each half at its
    asymptote, 1/2 without Rint.
    """
    check_ratio(ratio)
    check_loads(rint, rs1, rs2)
    charge = 1 + rs2
    discharge = ratio + rs1
    lowest = discharge / (charge + discharge)
    if math.isinf(rint):
        return lowest, 0.5
    return lowest, (rint + discharge) / (2 * rint + charge + discharge)


def check_alpha(alpha, ratio, rint, rs1, rs2):
    check_share(alpha)
    lowest, highest = alpha_range(ratio, rint, rs1, rs2)
    if alpha <= lowest:
        raise ValueError(
            f"alpha = {alpha:g} is at or below the lowest reachable value {lowest:.6g} "
            f"for n = {1 / ratio:g}")
    if alpha >= highest:
        raise ValueError(f"alpha = {alpha:g} is at or above the highest reachable value {highest:.6g}")


def timing_node(period, tau, ratio, alpha, rint=math.inf, rs1=0.0, rs2=0.0):
    """Steady state of the two-integrator node for a given period and tau.

    Each side charges for T/2 through R1+R2+Rs2 towards vdd and discharges for
    T/2 through R1+Rs1 towards vss, each phase starting where the other ended.
    Rint goes from the node to vref (alpha) in both phases. The mean is whatever
    follows, so alpha only enters through the Rint load.
    """
    check_time("T", period)
    check_time("tau", tau)
    check_ratio(ratio)
    check_share(alpha)
    check_loads(rint, rs1, rs2)

    load = 0.0 if math.isinf(rint) else 1 / rint
    charge_conductance = 1 / (1 + rs2) + load
    discharge_conductance = 1 / (ratio + rs1) + load
    charge_asymptote = (1 / (1 + rs2) + alpha * load) / charge_conductance
    discharge_asymptote = alpha * load / discharge_conductance
    charge_tau = tau / charge_conductance
    discharge_tau = tau / discharge_conductance

    x_charge = period / (2 * charge_tau)
    x_discharge = period / (2 * discharge_tau)
    held_charge = math.exp(-x_charge)
    held_discharge = math.exp(-x_discharge)
    gone_charge = -math.expm1(-x_charge)
    gone_discharge = -math.expm1(-x_discharge)

    peak = ((charge_asymptote * gone_charge + held_charge * discharge_asymptote * gone_discharge)
            / -math.expm1(-(x_charge + x_discharge)))
    trough = discharge_asymptote + (peak - discharge_asymptote) * held_discharge

    charge_mean = charge_asymptote + (trough - charge_asymptote) * gone_charge / x_charge
    discharge_mean = discharge_asymptote + (peak - discharge_asymptote) * gone_discharge / x_discharge
    mean = 0.5 * (charge_mean + discharge_mean)

    return TimingNode(period, tau, alpha, mean, peak, trough, charge_asymptote, charge_tau,
                      discharge_asymptote, discharge_tau)


def solve_tau(period, alpha, ratio, rint=math.inf, rs1=0.0, rs2=0.0):
    """(R1+R2)C for which the loop holds the mean of the node at alpha."""
    check_time("T", period)
    check_alpha(alpha, ratio, rint, rs1, rs2)

    def excess(log_tau):
        return timing_node(period, math.exp(log_tau), ratio, alpha, rint, rs1, rs2).mean - alpha

    low, high = log_bracket(excess, math.log(period))
    return math.exp(bisect(excess, low, high, tolerance=1e-15))


def solve_period(tau, alpha, ratio, rint=math.inf, rs1=0.0, rs2=0.0):
    """Period at which the loop settles for a given (R1+R2)C."""
    check_time("tau", tau)
    check_alpha(alpha, ratio, rint, rs1, rs2)

    def excess(log_period):
        return timing_node(math.exp(log_period), tau, ratio, alpha, rint, rs1, rs2).mean - alpha

    low, high = log_bracket(excess, math.log(tau))
    return math.exp(bisect(excess, low, high, tolerance=1e-15))


def solve_alpha(period, tau, ratio, rint=math.inf, rs1=0.0, rs2=0.0):
    """Reference ratio vref/vdd that gives period with a given (R1+R2)C."""
    check_time("T", period)
    check_time("tau", tau)
    lowest, highest = alpha_range(ratio, rint, rs1, rs2)

    def excess(alpha):
        return timing_node(period, tau, ratio, alpha, rint, rs1, rs2).mean - alpha

    return bisect(excess, lowest, highest, tolerance=1e-15)


def log_bracket(excess, start):
    """Bracket the root of excess nearest to start, over a logarithmic variable.

    The search widens in both directions at once, up to 60 decades each way.
    With loads fixed in ohms the excess also tends to zero at a very long tau,
    where rounding can fake a sign change, so the nearest change is the one
    we want.
    """
    step = math.log(2)
    ends = {1: (start, excess(start)), -1: (start, excess(start))}
    for _ in range(200):
        for direction in (1, -1):
            point, value = ends[direction]
            following = point + direction * step
            following_value = excess(following)
            if (following_value > 0) != (value > 0):
                return min(point, following), max(point, following)
            ends[direction] = (following, following_value)
    raise ValueError("no solution within 60 decades of the start value; alpha is too close to a limit")


def sensitivity(period, alpha, ratio, rint=math.inf, rs1=0.0, rs2=0.0):
    """dT/T per unit alpha at fixed (R1+R2)C, at the point solved from period and alpha."""
    tau = solve_tau(period, alpha, ratio, rint, rs1, rs2)

    def excess(time, ratio_value):
        return timing_node(time, tau, ratio, ratio_value, rint, rs1, rs2).mean - ratio_value

    time_step = 1e-5 * period
    alpha_step = 1e-6
    by_time = (excess(period + time_step, alpha) - excess(period - time_step, alpha)) / (2 * time_step)
    by_alpha = (excess(period, alpha + alpha_step) - excess(period, alpha - alpha_step)) / (2 * alpha_step)
    return -by_alpha / by_time / period


def size(period, alpha, ratio, capacitance, rint=math.inf, rs1=0.0, rs2=0.0):
    """R1 and R2 for a given C, with Rint, Rs1 and Rs2 in ohms."""
    check_time("T", period)
    check_share(alpha)
    check_ratio(ratio)
    if not (real("C", capacitance) > 0 and math.isfinite(capacitance)):
        raise ValueError(f"C = {capacitance:g} F must be positive and finite")
    check_loads(rint, rs1, rs2, unit="ohm")

    def relative(tau):
        r12 = tau / capacitance
        return rint / r12, rs1 / r12, rs2 / r12

    def excess(log_tau):
        tau = math.exp(log_tau)
        loads = relative(tau)
        return timing_node(period, tau, ratio, alpha, *loads).mean - alpha

    # The reachable range moves with R1+R2 when the loads are fixed in ohms, so
    # alpha is checked against the range at the solution.
    try:
        low, high = log_bracket(excess, math.log(period / 2))
    except ValueError:
        lowest, highest = alpha_range(ratio, *relative(period / 2))
        raise ValueError(f"alpha = {alpha:g} is not reachable with these loads "
                         f"(about {lowest:.6g} to {highest:.6g})") from None
    tau = math.exp(bisect(excess, low, high, tolerance=1e-15))
    loads = relative(tau)
    check_alpha(alpha, ratio, *loads)
    r12 = tau / capacitance
    node = timing_node(period, tau, ratio, alpha, *loads)
    return Core(period, alpha, ratio, capacitance, tau, ratio * r12, (1 - ratio) * r12, rint, node)


def thesis_alpha(period, tau, ratio):
    """The thesis's closed form, its equation (19), which assumes a full discharge."""
    check_time("T", period)
    check_time("tau", tau)
    check_ratio(ratio)
    x = period / (2 * tau)
    charged = -math.expm1(-x)
    discharged = -math.expm1(-x / ratio)
    return 0.5 - (tau / period) * charged * (1 - ratio * discharged)


def thesis_tau(period, alpha, ratio):
    """(R1+R2)C from the thesis's equation (19)."""
    check_time("T", period)
    check_alpha(alpha, ratio, math.inf, 0.0, 0.0)

    def excess(log_tau):
        return thesis_alpha(period, math.exp(log_tau), ratio) - alpha

    low, high = log_bracket(excess, math.log(period))
    return math.exp(bisect(excess, low, high, tolerance=1e-15))


def single_alpha(period, rc, rint=math.inf):
    """Mean of the single-integrator node in units of vdd, thesis equations (7) and (9).

    T of equation (7) is the time one capacitor charges, which is half the
    clock period given here. Each capacitor charges from zero through R towards
    vdd, with Rint (in units of R) to vref while it charges.
    """
    check_time("T", period)
    check_time("RC", rc)
    check_rint(rint, "R")

    def excess(alpha):
        return single_mean(period, rc, alpha, rint) - alpha

    if math.isinf(rint):
        return single_mean(period, rc, 0.0, rint)
    return bisect(excess, 0.0, 1.0, tolerance=1e-15)


def single_mean(period, rc, alpha, rint):
    load = 0.0 if math.isinf(rint) else 1 / rint
    asymptote = (1 + alpha * load) / (1 + load)
    charge_tau = rc / (1 + load)
    x = period / (2 * charge_tau)
    return asymptote * (1 + math.expm1(-x) / x)


def single_rc(period, alpha, rint=math.inf):
    """RC of the single-integrator form for a clock period and alpha."""
    check_time("T", period)
    check_share(alpha)
    check_rint(rint, "R")

    def excess(log_rc):
        return single_mean(period, math.exp(log_rc), alpha, rint) - alpha

    low, high = log_bracket(excess, math.log(period))
    return math.exp(bisect(excess, low, high, tolerance=1e-15))


def single_period(rc, alpha, rint=math.inf):
    """Clock period of the single-integrator form for a given RC."""
    check_time("RC", rc)
    check_share(alpha)
    check_rint(rint, "R")

    def excess(log_period):
        return single_mean(math.exp(log_period), rc, alpha, rint) - alpha

    low, high = log_bracket(excess, math.log(rc))
    return math.exp(bisect(excess, low, high, tolerance=1e-15))
