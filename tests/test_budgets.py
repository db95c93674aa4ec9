"""Headroom, delay and leakage budgets: limits, worst-of picks and failing runs."""

import math
from pathlib import Path

import pytest

from lugworm.sizing import budgets
from lugworm.sizing.budgets import BudgetError

CASES = Path(__file__).with_name("cases") / "budgets"
LIMIT_CURRENT = budgets.LEAKAGE_LIMIT_V / budgets.R2B_OHM
NAN = math.nan


def pair_figures(vgs, knee, pair="n20_10", tail="tn10_10", gain=0.84):
    """Figures of one pair whose tail voltage rises by gain per volt of gate, and one tail knee."""
    figures = {f"vmin_{tail}": knee}
    for level in budgets.LEVELS_MV:
        figures[f"rail_{pair}_h{level:03d}"] = vgs + level / 1000 / gain
    edge = 0.525 * budgets.HEADROOM_VDD
    figures[f"tail_{pair}_edge"] = gain * (edge - vgs)
    figures[f"tail_{pair}_low"] = gain * (0.66 - vgs)
    return figures


# leakage line

def test_line_just_past_the_limit_fails():
    assert budgets.meets_line(0.999 * LIMIT_CURRENT, budgets.R2B_OHM)
    assert not budgets.meets_line(1.001 * LIMIT_CURRENT, budgets.R2B_OHM)
    assert not budgets.meets_line(-1.001 * LIMIT_CURRENT, budgets.R2B_OHM)


def test_largest_width_just_past_the_limit_fails():
    per_um = 296e-9
    width = budgets.largest_width_um(per_um, budgets.R2B_OHM)
    assert width == pytest.approx(0.175, abs=0.001)
    assert budgets.meets_line(0.999 * width * per_um, budgets.R2B_OHM)
    assert not budgets.meets_line(1.001 * width * per_um, budgets.R2B_OHM)


def test_line_refuses_bad_inputs():
    with pytest.raises(BudgetError):
        budgets.line_drop(1e-9, 0)
    with pytest.raises(BudgetError):
        budgets.largest_width_um(0, budgets.R2B_OHM)


@pytest.mark.parametrize("call, name", [
    (lambda: budgets.line_drop(NAN, budgets.R2B_OHM), "current"),
    (lambda: budgets.line_drop(1e-9, NAN), "resistance"),
    (lambda: budgets.line_drop(1e-9, math.inf), "resistance"),
    (lambda: budgets.line_drop(1e-9, -1.0), "resistance"),
    (lambda: budgets.line_drop("1e-9", budgets.R2B_OHM), "current"),
    (lambda: budgets.meets_line(1e-9, budgets.R2B_OHM, limit=NAN), "limit"),
    (lambda: budgets.meets_line(1e-9, budgets.R2B_OHM, limit=0.0), "limit"),
    (lambda: budgets.largest_width_um(NAN, budgets.R2B_OHM), "current per um"),
    (lambda: budgets.largest_width_um(0.0, budgets.R2B_OHM), "current per um"),
    (lambda: budgets.largest_width_um(296e-9, NAN), "resistance"),
    (lambda: budgets.largest_width_um(296e-9, budgets.R2B_OHM, limit=-3e-3), "limit"),
])
def test_line_names_the_bad_input(call, name):
    with pytest.raises(BudgetError, match=f"^{name} = "):
        call()


# headroom and delay

def test_delay_just_past_the_largest_leaves_the_gate_too_low():
    peak, rail, slope = 0.832, 0.700, 0.0315
    delay = budgets.largest_delay_ns(peak, rail, slope)
    assert peak - slope * delay == pytest.approx(rail)
    assert peak - slope * 0.999 * delay > rail
    assert peak - slope * 1.001 * delay < rail
    with pytest.raises(BudgetError):
        budgets.largest_delay_ns(peak, rail, 0)


def test_rail_at_interpolates_and_refuses_past_the_grid():
    figures = pair_figures(vgs=0.55, knee=0.1)
    assert budgets.rail_at(figures, "n20_10", 0.1125) == pytest.approx(0.55 + 0.1125 / 0.84)
    assert budgets.rail_at(figures, "n20_10", 0.350) == pytest.approx(0.55 + 0.35 / 0.84)
    with pytest.raises(BudgetError):
        budgets.rail_at(figures, "n20_10", 0.351)
    with pytest.raises(BudgetError):
        budgets.rail_at(figures, "n20_10", 0.049)


@pytest.mark.parametrize("call, name", [
    (lambda: budgets.largest_delay_ns(NAN, 0.7, 0.0315), "peak"),
    (lambda: budgets.largest_delay_ns(0.832, NAN, 0.0315), "rail"),
    (lambda: budgets.largest_delay_ns(0.832, 0.7, NAN), "slope"),
    (lambda: budgets.largest_delay_ns(0.832, 0.7, -0.0315), "slope"),
    (lambda: budgets.slope_v_per_ns(NAN), "vdd"),
    (lambda: budgets.slope_v_per_ns(0.0), "vdd"),
    (lambda: budgets.rail_at(pair_figures(vgs=0.55, knee=0.1), "n20_10", NAN), "headroom"),
    (lambda: budgets.delay_budget({("ss", -40): pair_figures(0.571, 0.101)}, "n20_10", "tn10_10", vdd=NAN), "vdd"),
    (lambda: budgets.delay_budget({("ss", -40): pair_figures(0.571, 0.101)}, "n20_10", "tn10_10",
                                  peak_share=NAN), "peak share"),
    (lambda: budgets.delay_budget({("ss", -40): pair_figures(0.571, 0.101)}, "n20_10", "tn10_10",
                                  peak_share=0.0), "peak share"),
])
def test_delay_names_the_bad_input(call, name):
    with pytest.raises(BudgetError, match=f"^{name} = "):
        call()


@pytest.mark.parametrize("offset", [0.001, -0.001])
def test_margin_just_past_the_knee_is_negative(offset):
    figures = pair_figures(vgs=0.55, knee=0.0)
    figures["vmin_tn10_10"] = figures["tail_n20_10_edge"] - offset
    margin = budgets.margins({("ss", -40): figures}, "n20_10", "tn10_10")[("ss", -40)]
    assert margin == pytest.approx(offset)
    assert (margin > 0) == (offset > 0)


@pytest.mark.parametrize("order", [("ss", "fs"), ("fs", "ss")])
def test_delay_budget_picks_the_slower_corner_in_either_order(order):
    figures = {"ss": pair_figures(vgs=0.571, knee=0.101), "fs": pair_figures(vgs=0.582, knee=0.101)}
    results = {(process, -40): figures[process] for process in order}
    delays = budgets.delay_budget(results, "n20_10", "tn10_10")
    corner, delay = budgets.worst(delays, pick=min)
    assert corner == ("fs", -40)
    assert delay < delays[("ss", -40)]


# drawn comparators

def drawn_results(order, vgs):
    """Figures of every drawn comparator at each corner; vgs maps process to the pairs' Vgs."""
    results = {}
    for process in order:
        figures = {}
        for pair, tail in budgets.DRAWN.values():
            figures.update(pair_figures(vgs=vgs[process], knee=0.12, pair=pair, tail=tail))
        results[(process, -40)] = figures
    return results


@pytest.mark.parametrize("order", [("ss", "fs"), ("fs", "ss")])
def test_drawn_share_is_the_worst_corner_in_either_order(order):
    results = drawn_results(order, {"ss": 0.571, "fs": 0.582})
    report = budgets.drawn_report(results)
    for comparator, (pair, tail) in budgets.DRAWN.items():
        delays = budgets.delay_budget(results, pair, tail)
        corner, share = budgets.comparator_share(results, comparator)
        assert corner == ("fs", -40)
        assert share == pytest.approx(delays[("fs", -40)] - budgets.LATCH_AND_DRIVERS_NS)
        assert share < delays[("ss", -40)] - budgets.LATCH_AND_DRIVERS_NS
        row = next(line for line in report.splitlines() if line.startswith(f"| {comparator} |"))
        assert row.endswith(f"| {delays[('fs', -40)]:.2f} | fs -40 C | {share:.2f} |")


def test_drawn_tail_missing_from_the_results_fails():
    results = drawn_results(("ss", "fs"), {"ss": 0.571, "fs": 0.582})
    del results[("fs", -40)]["vmin_tn20l2_10"]
    with pytest.raises(BudgetError, match="vmin_tn20l2_10"):
        budgets.comparator_share(results, "comp_nin")
    with pytest.raises(BudgetError, match="vmin_tn20l2_10"):
        budgets.drawn_report(results)
    with pytest.raises(BudgetError, match="comp_none"):
        budgets.comparator_share(results, "comp_none")


def test_drawn_tails_are_in_the_deck_and_its_figures():
    lines = (budgets.DECKS / "headroom.sp").read_text().splitlines()
    loops = [line.split()[2:] for line in lines if line.startswith("foreach tag")]
    names = budgets.headroom_names()
    for pair, tail in budgets.DRAWN.values():
        assert pair in budgets.PAIRS
        assert tail in budgets.TAILS
        assert f"vmin_{tail}" in names and f"vdsat_{tail}" in names

        # one loop for vdsat, one for the knee
        assert sum(tail in loop for loop in loops) == 2
        instance = next(line.split() for line in lines if line.startswith(f"X{tail} "))
        assert "length=2" in instance


def test_every_pairing_is_in_the_deck():
    lines = (budgets.DECKS / "headroom.sp").read_text().splitlines()
    loops = [line.split()[2:] for line in lines if line.startswith("foreach tag")]
    pairings = list(budgets.pairings())
    assert ("p40t_20", "tp176l2_20") in pairings and ("p80t_15", "tp132l2_15") in pairings
    assert ("p40t_5", "tp60l2_5") in pairings and ("p40_5", "tp60l2_5") in pairings and ("p40_5", "tp40_5") in pairings
    for pair, tail in pairings:
        assert pair[0] == tail[1]
        assert any(pair in loop for loop in loops)
        assert sum(tail in loop for loop in loops) == 2


# worst-of picks

@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_worst_picks_in_either_order(values):
    assert budgets.worst(values) == ("b", 2.0)
    assert budgets.worst(values, pick=min) == ("a", 1.0)


def test_worst_refuses_empty_and_non_numbers():
    with pytest.raises(BudgetError):
        budgets.worst({})
    with pytest.raises(BudgetError):
        budgets.worst({"a": 1.0, "b": float("nan")})
    with pytest.raises(BudgetError):
        budgets.worst({"a": 1.0, "b": None})


# ngspice output

@pytest.mark.parametrize("log", [
    "",
    "Circuit: a deck\nNote: no figures here\n",
    "tee_na = \n",
    "tee_na = 1.2.3\n",
    "tee_na = nan\n",
    "tee_na = 1\ntee_na = 2\n",
    "tee_na = 1\n meas dc crossing when v(a)=2 failed!\n",
    "Error: no such vector leak\ntee_na = 1\n",
])
def test_garbled_output_fails(log):
    with pytest.raises(BudgetError):
        budgets.parse_figures(log)


def test_figures_read_padded_measurements():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nvmin_tn10_10        =  1.012947e-01\nvdd = 1.35\n"
    assert budgets.parse_figures(log) == {"vmin_tn10_10": 0.1012947, "vdd": 1.35}


def test_missing_figures_fail():
    with pytest.raises(BudgetError):
        budgets.require({"temp_c": 27.0}, ["temp_c", "vdd"])


def test_runnable_refuses_a_bad_deck_or_corner():
    deck = "title\n.param vdd = 1.5\n.control\n.endc\n"
    models = Path("models.spice")
    text = budgets.runnable(deck, "fs", -40, 1.35, models)
    assert text.splitlines()[1:4] == ['.lib "models.spice" fs', ".temp -40", ".param vdd = 1.35"]
    with pytest.raises(BudgetError):
        budgets.runnable(deck, "st", 27, None, models)
    with pytest.raises(BudgetError):
        budgets.runnable("\n" + deck, "tt", 27, None, models)
    with pytest.raises(BudgetError):
        budgets.runnable(deck.replace(".control\n.endc\n", ""), "tt", 27, None, models)
    with pytest.raises(BudgetError):
        budgets.runnable(deck.replace(".param vdd = 1.5\n", ""), "tt", 27, 1.35, models)
    with pytest.raises(BudgetError):
        budgets.runnable(deck + ".param vdd = 1.6\n", "tt", 27, 1.35, models)



@pytest.mark.parametrize("temp_c, vdd, name", [
    (NAN, 1.35, "temperature"), (math.inf, 1.35, "temperature"), ("27", 1.35, "temperature"),
    (27, NAN, "vdd"), (27, 0.0, "vdd"), (27, -1.35, "vdd"),
])
def test_runnable_names_a_bad_temperature_or_vdd(temp_c, vdd, name):
    deck = "title\n.param vdd = 1.5\n.control\n.endc\n"
    with pytest.raises(BudgetError, match=f"^{name} = "):
        budgets.runnable(deck, "tt", temp_c, vdd, Path("models.spice"))


def test_missing_models_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BudgetError):
        budgets.library()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(BudgetError):
        budgets.library()


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BudgetError, match="ngspice"):
        budgets.simulate(budgets.DECKS / "leakage.sp", "tt", 27, tmp_path)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(BudgetError):
        budgets.simulate(tmp_path / "absent.sp", "tt", 27, tmp_path)


@pytest.mark.parametrize("deck, reason", [
    ("failed_measure.sp", "failed!"),
    ("wrong_temperature.sp", "not 27 C"),
    ("without_figures.sp", "no figures"),
])
def test_failing_runs_fail(tmp_path, deck, reason):
    with pytest.raises(BudgetError, match=reason):
        budgets.simulate(CASES / deck, "tt", 27, tmp_path)


def test_leakage_deck_at_tt(tmp_path):
    figures = budgets.simulate(budgets.DECKS / "leakage.sp", "tt", 27, tmp_path, vdd=1.5)
    budgets.require(figures, budgets.leakage_names())
    assert figures["ioff_p_l0p35_0v8_na_um"] == pytest.approx(0.5, rel=0.1)
    assert figures["ioff_p_l1_0v8_na_um"] < figures["ioff_p_l0p5_0v8_na_um"] < figures["ioff_p_l0p35_0v8_na_um"]
    assert abs(figures["tee_na"]) < 1e-3 * figures["plain_na"]


# reference source

TREE = {("tt", 27, 1.5): {"a236": 30.0, "a264": 32.0, "b736": 150.0, "b764": 120.0},
        ("sf", -40, 1.35): {"a236": 20.0, "a264": 25.0, "b736": 330.0, "b764": 260.0}}
UNITS = {("tt", 27): 100.0, ("ll", -40): 80.0, ("hh", 125): 120.0}


def test_source_range_against_a_hand_count():
    sides, string = budgets.source_range(TREE, UNITS)
    # 1.65 V / 3 uA at the lowest unit, scaled by each corner's unit
    assert string[("ll", -40)] == pytest.approx(550.0)
    assert string[("hh", 125)] == pytest.approx(550.0 * 120 / 80)
    assert sides["a"]["least"] == pytest.approx(20.0 + 0.236 * 0.764 * 550.0)
    assert sides["a"]["largest"] == pytest.approx(32.0 + 0.264 * 0.736 * 825.0)
    assert sides["b"]["largest"] == pytest.approx(330.0 + 0.736 * 0.264 * 825.0)
    assert sides["b"]["tree_largest"][1:] == (("sf", -40, 1.35), "b736")


@pytest.mark.parametrize("order", [1, -1])
def test_source_range_picks_in_either_order(order):
    tree = dict(list(TREE.items())[::order])
    units = dict(list(UNITS.items())[::order])
    sides, _ = budgets.source_range(tree, units)
    assert sides["a"]["tree_least"][0] == 20.0 and sides["a"]["tree_largest"][0] == 32.0
    assert sides["b"]["tree_least"][0] == 120.0 and sides["b"]["tree_largest"][0] == 330.0


@pytest.mark.parametrize("tree, units, message", [
    ({}, UNITS, "needs tree paths"),
    (TREE, {}, "needs tree paths"),
    (TREE, {("tt", 27): 0.0}, "unit resistance"),
    (TREE, {("tt", 27): math.nan}, "unit resistance"),
    ({("tt", 27, 1.5): {**TREE[("tt", 27, 1.5)], "b736": -1.0}}, UNITS, "tree b736"),
])
def test_source_range_refuses_bad_inputs(tree, units, message):
    with pytest.raises(BudgetError, match=message):
        budgets.source_range(tree, units)


def test_source_path_is_five_gates(tmp_path):
    """The tree path against a second run of one gate alone, at the same tap."""
    figures = budgets.simulate(budgets.DECKS / "source.sp", "tt", 27, tmp_path / "path", vdd=1.5)
    budgets.require(figures, budgets.source_names())
    gate = (budgets.DECKS / "source.sp").read_text().split("Vdd vdd")[0]
    one = gate + """Vdd vdd 0 {vdd}
Btemp temp_sense 0 v = temper
Vtap tap 0 {0.236*vdd}
Vfar far 0 {0.236*vdd - 1m}
X1 tap far vdd gate
.control
op
let t = v(temp_sense)
let supply = v(vdd)
echo "temp_c = $&t"
echo "vdd = $&supply"
let r = 1m/i(vfar)/1000
echo "gate_kohm = $&r"
.endc
.end
"""
    deck = tmp_path / "one_gate.sp"
    deck.write_text(one)
    single = budgets.simulate(deck, "tt", 27, tmp_path / "gate", vdd=1.5)["gate_kohm"]
    assert figures["tree_a236_kohm"] == pytest.approx(5 * single, rel=0.01)
    # a unit of 100 um at about 1 kOhm per um
    assert figures["unit_kohm"] == pytest.approx(100.0, rel=0.05)
