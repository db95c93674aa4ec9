"""Share of xhigh in the timing resistors: minimax, table reading, ngspice runs and sizing."""

from pathlib import Path

import numpy as np
import pytest

from lugworm.sizing.tc import (
    Line, SimulationError, Table, Unit, agree, coefficients, composed, kit_named, kit_subcircuit, main,
    minimax_share, read_tables, simulate, size, sweep_celsius, with_card_tc,
)
from lugworm.tech import KitError

CASES = Path(__file__).with_name("cases") / "tc"
CELSIUS = sweep_celsius((-40, 125, 1))


def quadratic(first, second, scale=1000.0):
    t = np.array(CELSIUS) - 27
    return Table(CELSIUS, tuple(float(value) for value in scale * (1 + first * t + second * t * t)))


def flat(scale=1000.0):
    return Table(CELSIUS, (scale,) * len(CELSIUS))


# minimax

# With t = T - 27 on [-67, 98], the drift c1 t + c2 t^2 (c2 > 0) is least at its worst when its two ends are
# equal: c1 = -31 c2, worst 67 * 98 * c2 = 6566 c2 at both ends, against 240 c2 at t = 15.5.
# Equal curvatures 1.5 ppm/K2, slopes -2000 and +500 ppm/K: share = (-31 * 1.5 - 500) / (-2000 - 500) = 0.2186.
# Curvatures 2.7 and 1.22, slopes -2470 and +514: share = (-514 - 37.82) / (-2984 + 45.88) = 0.187814,
# c2 = 1.22 + 0.187814 * 1.48 = 1.497965 ppm/K2, worst 6566 c2 = 0.0098356.
@pytest.mark.parametrize("xhigh, high, share, deviation", [
    ((-2000e-6, 1.5e-6), (500e-6, 1.5e-6), 0.2186, 0.009849),
    ((-2470e-6, 2.7e-6), (514e-6, 1.22e-6), 0.187814, 0.0098356),
])
def test_minimax_of_quadratics(xhigh, high, share, deviation):
    balance = minimax_share(quadratic(*xhigh), quadratic(*high))
    assert balance.share == pytest.approx(share, abs=2e-6)
    assert balance.deviation == pytest.approx(deviation, rel=1e-4)

    swapped = minimax_share(quadratic(*high), quadratic(*xhigh))
    assert swapped.share == pytest.approx(1 - share, abs=2e-6)
    assert swapped.deviation == pytest.approx(deviation, rel=1e-4)


def test_minimax_beats_first_order_cancelled_at_27():
    xhigh, high = quadratic(-2470e-6, 2.7e-6), quadratic(514e-6, 1.22e-6)
    cancelled = 514 / 2984
    drift = cancelled * xhigh.drift() + (1 - cancelled) * high.drift()
    assert minimax_share(xhigh, high).deviation < np.abs(drift).max() - 0.002


def test_flat_table_takes_the_whole_resistor():
    curve = quadratic(-2470e-6, 2.7e-6)
    for xhigh, high, share in ((curve, flat(), 0.0), (flat(), curve, 1.0)):
        balance = minimax_share(xhigh, high)
        assert (balance.share, balance.deviation) == pytest.approx((share, 0.0), abs=1e-12)


def test_no_unique_share_fails():
    with pytest.raises(ValueError, match="every share"):
        minimax_share(flat(), flat(2000.0))
    curve = quadratic(514e-6, 1.22e-6)
    with pytest.raises(ValueError, match="every share"):
        minimax_share(curve, curve)


def test_tables_must_share_temperatures():
    shorter = Table(CELSIUS[:-1], flat().ohms[:-1])
    with pytest.raises(ValueError, match="different temperatures"):
        minimax_share(shorter, flat())
    with pytest.raises(ValueError, match="different temperatures"):
        minimax_share(flat(), shorter)


def test_table_needs_27_and_positive_ohms():
    with pytest.raises(ValueError, match="27 C"):
        Table((-40, 0, 125), (1.0, 1.0, 1.0))
    with pytest.raises(ValueError, match="positive"):
        Table((-40, 27, 125), (1.0, 0.0, 1.0))


def test_coefficients_of_quadratic():
    assert coefficients(quadratic(514e-6, 1.22e-6)) == pytest.approx((514e-6, 1.22e-6), rel=1e-9)


@pytest.mark.parametrize("predicted, simulated", [(0.01, 0.01099), (0.01099, 0.01)])
def test_agreement_just_inside(predicted, simulated):
    agree(predicted, simulated)


@pytest.mark.parametrize("predicted, simulated", [(0.01, 0.01101), (0.01101, 0.01), (0.01, float("nan"))])
def test_agreement_just_outside(predicted, simulated):
    with pytest.raises(SimulationError):
        agree(predicted, simulated)


# units and kit

def test_unit_limits():
    kit = kit_named("sky130")
    Unit("xhigh", 1.41, 0.5).check(kit)
    with pytest.raises(ValueError, match="minimum"):
        Unit("xhigh", 1.41, 0.495).check(kit)
    with pytest.raises(ValueError, match="width"):
        Unit("high", 1.4, 10.0).check(kit)
    with pytest.raises(ValueError, match="kind"):
        Unit("low", 1.41, 10.0).check(kit)


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        simulate([[Unit("high", 1.41, 10.0)]], "tt", tmp_path, kit="nokit")


def test_command_line_wrong_kit(tmp_path, capsys):
    assert main([str(tmp_path), "--resistor", "R1=11583:1:2", "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        simulate([[Unit("high", 1.41, 10.0)]], "tt", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no model library"):
        simulate([[Unit("high", 1.41, 10.0)]], "tt", tmp_path)


# table reading

def test_read_good_table():
    xhigh, high = read_tables(CASES / "good.txt", 2, CELSIUS)
    assert len(xhigh.ohms) == 166
    assert coefficients(xhigh) == pytest.approx((-2.4e-3, 2e-6), rel=1e-6)
    assert high.reference() == pytest.approx(4700.0)


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "not a number"), ("short.txt", "rows"), ("header.txt", "header"), ("absent.txt", "no table"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(SimulationError, match=message):
        read_tables(CASES / case, 2, CELSIUS)


# runs with a stand-in ngspice

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    library = tmp_path / "pdk/sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder))

    def install(script):
        program = folder / "ngspice"
        program.write_text("#!/bin/sh\n" + script)
        program.chmod(0o755)
    return install


STRINGS = [[Unit("xhigh", 1.41, 1.425)], [Unit("high", 1.41, 19.29)]]


def test_stand_in_good_run(stand_in, tmp_path):
    stand_in(f"/bin/cp {CASES / 'good.txt'} tables.txt\n")
    xhigh, high = simulate(STRINGS, "tt", tmp_path / "runs")
    assert xhigh.reference() == pytest.approx(2000.0)


@pytest.mark.parametrize("script, message", [
    (f"/bin/cp {CASES / 'garbled.txt'} tables.txt\n", "not a number"),
    (f"/bin/cp {CASES / 'short.txt'} tables.txt\n", "rows"),
    ("exit 0\n", "no table"),
    ("echo 'Error: unknown subckt' \n/bin/cp " + str(CASES / "good.txt") + " tables.txt\n", "reported errors"),
    ("exit 1\n", "exited with 1"),
])
def test_stand_in_failures(stand_in, tmp_path, script, message):
    stand_in(script)
    with pytest.raises(SimulationError, match=message):
        simulate(STRINGS, "tt", tmp_path / "runs")


def test_no_ngspice_fails(stand_in, tmp_path):
    with pytest.raises(SimulationError, match="not on PATH"):
        simulate(STRINGS, "tt", tmp_path / "runs")


# model-card coefficients

def test_card_coefficients_written_into_the_body():
    name = "bent_po"
    text = with_card_tc(kit_subcircuit(CASES / "library.spice", "tt", name), name)
    assert text.startswith(".subckt card_tc__bent_po ")
    assert text.rstrip().endswith(".ends card_tc__bent_po")
    body = [line for line in text.splitlines() if line.startswith("rbody")]
    assert body == ["rbody t1 t2 r = {(rbody*(1+0.01*sqrt(1+(abs(v(t1,t2)))**2))*  (1+0*v(sub,r1)) )"
                    "*(1+(-1.47e-3-5e-7*sheet)*(temper-25)+(2.7e-6)*(temper-25)**2)}"]
    assert "rend1 r0 t1 head r = {rhead}" in text


def test_card_coefficients_need_a_bent_body():
    with pytest.raises(KitError, match="no voltage-dependent"):
        with_card_tc(kit_subcircuit(CASES / "library.spice", "tt", "plain_po"), "plain_po")
    with pytest.raises(KitError, match="missing.spice"):
        kit_subcircuit(CASES / "library.spice", "hh", "bent_po")
    with pytest.raises(KitError, match="no subcircuit"):
        kit_subcircuit(CASES / "library.spice", "tt", "other_po")


# sizing

def straight_lines():
    t = np.array(CELSIUS) - 27
    xhigh = Line("xhigh", 1.41, CELSIUS, (50.0,) * len(t), tuple(1477 * (1 - 2.47e-3 * t + 2.7e-6 * t * t)))
    high = Line("high", 1.41, CELSIUS, (278.0,) * len(t), tuple(230 * (1 + 5.07e-4 * t + 1.22e-6 * t * t)))
    return {"xhigh": xhigh, "high": high}


def test_size_meets_target_with_minimax_share():
    lines = straight_lines()
    design = size("R1", 11583, 1, 2, lines)
    xhigh, high = lines["xhigh"].table(design.xhigh.length_um), lines["high"].table(design.high.length_um)
    string = composed([xhigh, high], [1, 2])
    assert string.reference() == pytest.approx(11583, abs=0.0025 * 1477 + 2 * 0.0025 * 230)
    share = xhigh.reference() / string.reference()
    assert share == pytest.approx(minimax_share(xhigh, high).share, abs=1e-3)
    for unit in (design.xhigh, design.high):
        assert unit.length_um / 0.005 == pytest.approx(round(unit.length_um / 0.005), abs=1e-6)


def test_size_out_of_reach():
    with pytest.raises(ValueError, match="minimum"):
        size("R", 700, 1, 2, straight_lines())
    with pytest.raises(ValueError, match="count"):
        size("R", 11583, 0, 2, straight_lines())


# kit runs

def test_string_is_the_sum_of_its_units(tmp_path):
    xhigh, high = Unit("xhigh", 1.41, 1.425), Unit("high", 1.41, 19.29)
    tables = simulate([[xhigh], [high], [xhigh, high, high]], "tt", tmp_path)
    assert np.allclose(composed(tables[:2], [1, 2]).ohms, tables[2].ohms, rtol=1e-5)
    assert 400e-6 < coefficients(tables[1])[0] < 600e-6
    # ngspice drops the model's coefficients on the xhigh body, which leaves only its heads to drift
    assert abs(coefficients(tables[0])[0]) < 100e-6


def test_card_coefficients_reach_the_xhigh_body(tmp_path):
    table, = simulate([[Unit("xhigh", 1.41, 10.0)]], "tt", tmp_path, card_tc=True)
    assert -2600e-6 < coefficients(table)[0] < -2200e-6
