"""The loop bench against two-pole macromodels of known phase margin."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from lugworm import ota_char

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/loop.sp"
MACROMODEL = ROOT / "tests/cases/loop/two_pole.spice"
COMPARATORS = ROOT / "tests/cases/loop/comparators.spice"
TYPICAL = ota_char.Corner("tt", 27, 1.5)
LOOPS = ("al", "ah", "bl", "bh", "als", "ahs", "bls", "bhs")
RINT = 500e3
CINT = 100e-15
DEFAULTS = dict(a0=1e4, f1=2e3, f2=15e6, kt=0.0, fr=50e6, q=5.0)

# With an ideal Rint and Cint and a macromodel whose input draws nothing and whose output is
# an ideal source, the loop gain is A(s) sRC/(1 + sRC) exactly.
IDEAL_NETWORK = """.subckt integrator_network fb inm src
Cint fb inm 100f
Rint inm src 500k
.ends integrator_network"""


def ideal_bench():
    text, count = re.subn(r"(?ms)^\.subckt integrator_network .*?^\.ends integrator_network",
                          IDEAL_NETWORK, BENCH.read_text())
    assert count == 1, "integrator_network not found in the bench"
    return text


def macromodel(folder, **params):
    """A copy of the macromodel case with some defaults changed in both subcircuits."""
    text = MACROMODEL.read_text()
    for key, value in params.items():
        text, count = re.subn(rf"(?m)^(\.param .*\b{key}=)\S+", rf"\g<1>{value}", text)
        assert count == 2, f"parameter {key} not found twice in {MACROMODEL.name}"
    path = Path(folder) / "macromodel.spice"
    path.write_text(text)
    return path


def loop_gain(frequency, a0, f1, f2, kt, fr, q):
    s = 2j * math.pi * frequency
    resonance = 2 * math.pi * fr
    gain = a0 / (1 + s / (2 * math.pi * f1)) + kt * (s / (q * resonance)) / (1 + s / (q * resonance) + (s / resonance) ** 2)
    return gain / (1 + s / (2 * math.pi * f2)) * s * RINT * CINT / (1 + s * RINT * CINT)


def expected_margin(**params):
    """Lowest phase margin over the falling unity crossings, each refined by bisection."""
    params = {**DEFAULTS, **params}
    frequency = np.logspace(3, 10, 70001)
    gain = loop_gain(frequency, **params)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margins = []
    for index in np.where((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        low, high = frequency[index], frequency[index + 1]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if abs(loop_gain(middle, **params)) >= 1:
                low = middle
            else:
                high = middle
        share = math.log(low / frequency[index]) / math.log(frequency[index + 1] / frequency[index])
        margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))
    return margins


def run(folder, bench=None, **params):
    folder = Path(folder)
    cells = [macromodel(folder, **params), COMPARATORS]
    figures = ota_char.simulate(bench or ideal_bench(), TYPICAL, folder / "run", cells)
    for name in ("pm_deg", "vc_mv", "window_ok", "offset_mv"):
        assert len(figures[name]) == len(LOOPS), name
    return figures


def targets_mv(vdd=1.5):
    # each window end at the largest source, then at the least
    return [1000 * share * vdd for share in (0.519, 0.701, 0.299, 0.481)] * 2


@pytest.mark.parametrize("offset", ["0", "5m"])
def test_two_pole_margin(tmp_path, offset):
    calculated = expected_margin()
    assert len(calculated) == 1 and 58 < calculated[0] < 61
    figures = run(tmp_path, vos=offset)

    for margin in figures["pm_deg"]:
        assert margin == pytest.approx(calculated[0], abs=1.0)
    assert figures["window_ok"] == [1.0] * len(LOOPS)
    assert figures["vc_mv"] == pytest.approx(targets_mv(), abs=0.5)

    # The servo takes up the offset, so the loop is probed at the same point.
    expected_offset = 5.0 if offset == "5m" else 0.0
    assert figures["offset_mv"] == pytest.approx([expected_offset] * len(LOOPS), abs=0.1)


def test_margin_just_under_limit_fails(tmp_path):
    calculated = expected_margin(f2=6.5e6)
    assert len(calculated) == 1 and 49 < calculated[0] < 50
    figures = run(tmp_path, f2="6.5meg")

    for margin in figures["pm_deg"]:
        assert margin == pytest.approx(calculated[0], abs=1.0)
        assert margin < 50


@pytest.mark.parametrize("params, lower", [
    (dict(f1=2e3, f2=1e9, kt=2, fr=60e6, q=3), "first"),
    (dict(f1=1e3, f2=60e6, kt=3, fr=40e6, q=4), "second"),
])
def test_lowest_of_two_crossings(tmp_path, params, lower):
    calculated = expected_margin(**params)
    assert len(calculated) == 2
    assert (calculated[0] < calculated[1]) == (lower == "first")
    assert abs(calculated[0] - calculated[1]) > 3
    figures = run(tmp_path, **{key: f"{value:g}" for key, value in params.items()})

    for margin in figures["pm_deg"]:
        assert margin == pytest.approx(min(calculated), abs=1.0)


def test_no_unity_crossing_reads_zero(tmp_path):
    assert expected_margin(f1=0.1) == []
    figures = run(tmp_path, f1="0.1")

    assert figures["pm_deg"] == [0.0] * len(LOOPS)
    assert figures["window_ok"] == [1.0] * len(LOOPS)


def test_offset_beyond_servo_reads_zero(tmp_path):
    figures = run(tmp_path, vos="0.15")

    assert figures["window_ok"] == [0.0] * len(LOOPS)
    assert figures["pm_deg"] == [0.0] * len(LOOPS)


@pytest.mark.parametrize("shift_mv, held", [(2.5, False), (1.5, True)])
def test_target_outside_window(tmp_path, shift_mv, held):
    """Targets moved out of the window, below it on side a's low end and above it on side b's high end."""
    text = ideal_bench()
    text, count_low = re.subn(r"(?m)^Vtarget_al target_al 0 \{window_a_low\*vdd\}$",
                              f"Vtarget_al target_al 0 {{window_a_low*vdd - {shift_mv}m}}", text)
    text, count_high = re.subn(r"(?m)^Vtarget_bh target_bh 0 \{window_b_high\*vdd\}$",
                               f"Vtarget_bh target_bh 0 {{window_b_high*vdd + {shift_mv}m}}", text)
    assert count_low == count_high == 1
    figures = run(tmp_path, bench=text)

    calculated = expected_margin()[0]
    moved = dict(zip(LOOPS, zip(figures["window_ok"], figures["pm_deg"])))
    for loop in ("al", "bh"):
        if held:
            assert moved[loop][0] == 1.0
            assert moved[loop][1] == pytest.approx(calculated, abs=1.0)
        else:
            assert moved[loop] == (0.0, 0.0)
    for loop in ("ah", "bl", "als", "ahs", "bls", "bhs"):
        assert moved[loop][0] == 1.0
        assert moved[loop][1] == pytest.approx(calculated, abs=1.0)


def test_missing_cell_fails(tmp_path):
    cell = tmp_path / "only_pin.spice"
    text = MACROMODEL.read_text()
    cell.write_text(text[:text.index(".subckt ota_nin")])
    with pytest.raises(ota_char.CharError):
        ota_char.simulate(ideal_bench(), TYPICAL, tmp_path / "run", [cell])

