"""Period solver against hand calculations and the plan's figures."""

import math

import pytest

from lugworm.sizing import choice, period

T = 31.25e-9
RATIO = 1 / 6


# hand calculations

def test_full_discharge_by_hand():
    # With n = 1e6 the discharge ends at zero, so the node charges from 0 as
    # 1 - exp(-t/tau). At T = 2 tau the charge half has the mean 1 - (1 - 1/e)
    # = 1/e, the discharge half next to nothing, and alpha = 1/(2e).
    tau = T / 2
    ratio = 1e-6
    assert period.solve_alpha(T, tau, ratio) == pytest.approx(0.5 / math.e, abs=1e-6)
    assert period.thesis_alpha(T, tau, ratio) == pytest.approx(0.5 / math.e, abs=1e-6)
    assert period.solve_tau(T, 0.5 / math.e, ratio) == pytest.approx(tau, rel=1e-5)


def test_steady_state_by_hand():
    # n = 2, T = 2 tau: charge and discharge factors are a = 1/e and b = 1/e^2,
    # the peak is (1 - a)/(1 - a b) and the trough is b times the peak.
    tau = T / 2
    node = period.timing_node(T, tau, 0.5, 0.25)
    a = math.exp(-1)
    b = math.exp(-2)
    peak = (1 - a) / (1 - a * b)
    assert node.peak == pytest.approx(peak, rel=1e-12)
    assert node.trough == pytest.approx(peak * b, rel=1e-12)
    charge = T / 2 - (1 - peak * b) * tau * (1 - a)
    discharge = peak * (tau / 2) * (1 - b)
    assert node.mean == pytest.approx((charge + discharge) / T, rel=1e-12)


def test_single_integrator_by_hand():
    # Charge time RC from zero: mean 1 - (1 - 1/e) = 1/e.
    assert period.single_alpha(2e-9, 1e-9) == pytest.approx(1 / math.e, rel=1e-12)

    # Rint = R: asymptote (1 + alpha)/2, time constant RC/2. A charge time of
    # RC/2 gives mean (1 + alpha)/(2e), so alpha = 1/(2e - 1).
    assert period.single_alpha(1e-9, 1e-9, rint=1) == pytest.approx(1 / (2 * math.e - 1), rel=1e-12)


# figures of the plan

def test_plan_tau():
    tau = period.solve_tau(T, 0.25, RATIO)
    assert round(tau * 1e9, 1) == 13.9


@pytest.mark.parametrize("alpha, figure", [(0.20, 12.3), (0.25, 8.8), (0.30, 8.1)])
def test_plan_sensitivity(alpha, figure):
    assert round(period.sensitivity(T, alpha, RATIO), 1) == figure


def test_plan_thesis_form_error():
    exact = period.solve_tau(T, 0.25, 0.25)
    closed = period.thesis_tau(T, 0.25, 0.25)
    assert round(100 * (1 - closed / exact)) == 8


def test_plan_rint_shift():
    tau = period.solve_tau(T, 0.25, RATIO)
    loaded = period.solve_period(tau, 0.25, RATIO, rint=14)
    assert round(100 * (loaded / T - 1), 2) == 0.02


def test_plan_peak_and_slope():
    tau = period.solve_tau(T, 0.25, RATIO)
    node = period.timing_node(T, tau, RATIO, 0.25)
    assert round(node.peak, 3) == 0.675
    assert round(node.slope * 1.5 * 1e-9 * 1e3) == 35
    assert node.level(0) == pytest.approx(node.peak, rel=1e-12)
    assert node.level(1e-13) == pytest.approx(node.peak - node.slope * 1e-13, abs=2e-11)


def test_plan_resistors():
    core = period.size(T, 0.25, RATIO, 200e-15)
    assert round(core.r1 / 1e3, 1) == 11.6
    assert round(core.r2 / 1e3, 1) == 57.9


# limits

@pytest.mark.parametrize("ratio", [1 / 3, 1 / 6])
def test_lowest_alpha(ratio):
    lowest = ratio / (1 + ratio)
    assert period.alpha_range(ratio)[0] == pytest.approx(lowest)
    with pytest.raises(ValueError, match="lowest reachable"):
        period.solve_tau(T, lowest, ratio)
    with pytest.raises(ValueError, match="lowest reachable"):
        period.solve_tau(T, lowest - 1e-9, ratio)

    alpha = lowest + 1e-4
    tau = period.solve_tau(T, alpha, ratio)
    assert tau > 10 * T
    assert period.solve_alpha(T, tau, ratio) == pytest.approx(alpha, abs=1e-9)


def test_plan_n3_cannot_reach_quarter():
    with pytest.raises(ValueError, match="lowest reachable"):
        period.solve_tau(T, 0.25, 1 / 3)


def test_highest_alpha():
    with pytest.raises(ValueError, match="highest reachable"):
        period.solve_tau(T, 0.5, RATIO)
    tau = period.solve_tau(T, 0.5 - 1e-4, RATIO)
    assert tau < T / 10

    highest = period.alpha_range(RATIO, rint=3)[1]
    assert highest < 0.5
    with pytest.raises(ValueError, match="highest reachable"):
        period.solve_tau(T, highest, RATIO, rint=3)
    assert period.solve_tau(T, highest - 1e-4, RATIO, rint=3) > 0


@pytest.mark.parametrize("bad", [0.0, -1e-9])
def test_period_not_positive(bad):
    with pytest.raises(ValueError, match="T ="):
        period.solve_tau(bad, 0.25, RATIO)
    with pytest.raises(ValueError, match="T ="):
        period.thesis_tau(bad, 0.25, RATIO)
    with pytest.raises(ValueError, match="T ="):
        period.single_rc(bad, 0.25)


def test_alpha_not_a_number():
    with pytest.raises(ValueError, match="alpha"):
        period.solve_tau(T, math.nan, RATIO)


@pytest.mark.parametrize("ratio", [0.0, 1.0, -0.1, 1.5])
def test_ratio_outside(ratio):
    with pytest.raises(ValueError, match="R1/"):
        period.solve_tau(T, 0.25, ratio)


@pytest.mark.parametrize("alpha", [0.0, 1.0])
def test_single_alpha_outside(alpha):
    with pytest.raises(ValueError, match="alpha"):
        period.single_rc(T, alpha)


def test_level_outside_half_period():
    node = period.timing_node(T, 14e-9, RATIO, 0.25)
    with pytest.raises(ValueError):
        node.level(T / 2)


# inverses

@pytest.mark.parametrize("alpha", [0.2, 0.25, 0.3])
@pytest.mark.parametrize("loads", [{}, {"rint": 3.0}, {"rint": 14.4, "rs1": 0.01, "rs2": 0.002}])
def test_round_trip(alpha, loads):
    tau = period.solve_tau(T, alpha, RATIO, **loads)
    assert period.solve_alpha(T, tau, RATIO, **loads) == pytest.approx(alpha, abs=1e-12)
    assert period.solve_period(tau, alpha, RATIO, **loads) == pytest.approx(T, rel=1e-10)
    assert period.timing_node(T, tau, RATIO, alpha, **loads).mean == pytest.approx(alpha, abs=1e-12)


@pytest.mark.parametrize("alpha", [0.2, 0.25, 0.3])
def test_single_round_trip(alpha):
    rc = period.single_rc(T, alpha, rint=14)
    assert period.single_alpha(T, rc, rint=14) == pytest.approx(alpha, abs=1e-12)
    assert period.single_period(rc, alpha, rint=14) == pytest.approx(T, rel=1e-10)


def test_size_with_rint_in_ohms():
    core = period.size(T, 0.25, RATIO, 200e-15, rint=500e3)
    relative = 500e3 / (core.r1 + core.r2)
    assert period.solve_tau(T, 0.25, RATIO, rint=relative) == pytest.approx(core.tau, rel=1e-9)
    assert core.r1 / (core.r1 + core.r2) == pytest.approx(RATIO)


# unequal switch resistances, both ways round

def test_switch_resistances_not_swapped():
    # Rs1 adds to the discharge path only. It slows the discharge and lifts the
    # mean, so the lowest alpha rises and a longer tau is needed. Rs2 adds to
    # the charge path and does the opposite.
    base = period.alpha_range(RATIO)[0]
    with_rs1 = period.alpha_range(RATIO, rs1=0.01)[0]
    with_rs2 = period.alpha_range(RATIO, rs2=0.01)[0]
    assert with_rs1 == pytest.approx((RATIO + 0.01) / (1 + RATIO + 0.01))
    assert with_rs2 == pytest.approx(RATIO / (1.01 + RATIO))
    assert with_rs2 < base < with_rs1

    plain = period.solve_tau(T, 0.25, RATIO)
    assert period.solve_tau(T, 0.25, RATIO, rs2=0.01) < plain < period.solve_tau(T, 0.25, RATIO, rs1=0.01)


# inputs checked at entry

NAN = math.nan


@pytest.mark.parametrize("rint", [0, -2, NAN, "14"])
def test_single_integrator_rint_refused(rint):
    for call in (lambda: period.single_period(5e-9, 0.25, rint=rint),
                 lambda: period.single_rc(T, 0.25, rint=rint),
                 lambda: period.single_alpha(T, 5e-9, rint=rint)):
        with pytest.raises(ValueError, match="Rint = "):
            call()


def test_single_integrator_rint_just_above_zero_solves():
    rc = period.single_rc(T, 0.25, rint=1e-3)
    assert period.single_period(rc, 0.25, rint=1e-3) == pytest.approx(T, rel=1e-9)


@pytest.mark.parametrize("name, value", [("rc", NAN), ("rc", math.inf), ("rc", 0.0), ("alpha", NAN),
                                         ("alpha", 0.0), ("alpha", 1.0), ("alpha", True)])
def test_single_period_inputs_refused(name, value):
    inputs = {"rc": 5e-9, "alpha": 0.25, **{name: value}}
    label = {"rc": "RC", "alpha": "alpha"}[name]
    with pytest.raises(ValueError, match=f"{label} = "):
        period.single_period(**inputs)


@pytest.mark.parametrize("name, value", [("rs1", NAN), ("rs2", NAN), ("rs1", -1e-12), ("rs2", -1e-12),
                                         ("rs1", math.inf), ("rint", NAN), ("rint", 0.0)])
def test_loads_refused_by_name(name, value):
    label = {"rs1": "Rs1", "rs2": "Rs2", "rint": "Rint"}[name]
    with pytest.raises(ValueError, match=f"{label} = "):
        period.alpha_range(RATIO, **{name: value})
    with pytest.raises(ValueError, match=f"{label} = "):
        period.solve_tau(T, 0.25, RATIO, **{name: value})
    with pytest.raises(ValueError, match=f"{label} = "):
        period.timing_node(T, 14e-9, RATIO, 0.25, **{name: value})
    with pytest.raises(ValueError, match=f"{label} = "):
        period.solve_alpha(T, 14e-9, RATIO, **{name: value})


def test_switch_resistance_of_zero_is_taken():
    assert period.solve_tau(T, 0.25, RATIO, rs1=0.0, rs2=0.0) == period.solve_tau(T, 0.25, RATIO)


@pytest.mark.parametrize("alpha", [NAN, 0.0, 1.0, -0.25, "0.25"])
def test_alpha_refused_before_solving(alpha):
    with pytest.raises(ValueError, match="alpha = "):
        period.size(10e-9, alpha, RATIO, 200e-15)
    with pytest.raises(ValueError, match="alpha = "):
        period.timing_node(T, 14e-9, RATIO, alpha)
    with pytest.raises(ValueError, match="alpha = "):
        period.solve_period(14e-9, alpha, RATIO)


@pytest.mark.parametrize("name, value, label", [
    ("capacitance", NAN, "C"), ("capacitance", math.inf, "C"), ("capacitance", 0.0, "C"),
    ("rint", NAN, "Rint"), ("rint", -500e3, "Rint"), ("rs1", NAN, "Rs1"), ("rs2", -1.0, "Rs2"),
    ("period", NAN, "T"), ("ratio", NAN, r"R1/\(R1\+R2\)"),
])
def test_size_inputs_refused_by_name(name, value, label):
    inputs = {"period": T, "alpha": 0.25, "ratio": RATIO, "capacitance": 200e-15, "rint": 500e3, name: value}
    with pytest.raises(ValueError, match=f"{label} = "):
        period.size(**inputs)


@pytest.mark.parametrize("name, value", [("period", NAN), ("tau", NAN), ("tau", -14e-9), ("period", "T")])
def test_solve_alpha_times_refused(name, value):
    inputs = {"period": T, "tau": 14e-9, **{name: value}}
    label = {"period": "T", "tau": "tau"}[name]
    with pytest.raises(ValueError, match=f"{label} = "):
        period.solve_alpha(inputs["period"], inputs["tau"], RATIO)


@pytest.mark.parametrize("delay", [NAN, -1e-12, T / 2])
def test_level_delay_refused(delay):
    node = period.timing_node(T, 14e-9, RATIO, 0.25)
    with pytest.raises(ValueError, match="delay = "):
        node.level(delay)


# chosen core

@pytest.mark.parametrize("vdd", [NAN, 0.0, -1.5, math.inf, None])
def test_threshold_window_vdd_refused(vdd):
    with pytest.raises(ValueError, match="vdd = "):
        choice.threshold_window(vdd)


def test_threshold_window_delay_refused():
    with pytest.raises(ValueError, match="delay = "):
        choice.threshold_window(1.5, delays=(0.0, NAN))


def test_core_alpha_refused():
    with pytest.raises(ValueError, match="alpha = nan"):
        choice.core(NAN)
