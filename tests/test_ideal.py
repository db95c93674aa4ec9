import pytest

from lugworm import spice
from lugworm.sizing import choice, ideal

NAMES = ["two_alpha0.20", "two_alpha0.25", "two_alpha0.30", "single_alpha0.20", "single_alpha0.25",
         "single_alpha0.30", "two_rint14.4", "two_rint3", "two_delay0", "two_delay1n", "two_delay2n",
         "two_delay4n", "two_gbw25meg", "two_gbw100meg", "two_kick-8f", "two_kick8f", "two_seeded+50mv", "two_seeded-50mv"]
PERIOD_NS = choice.PERIOD * 1e9


def results():
    return {name: {"period_ns": PERIOD_NS, "settle_us": 1.0} for name in NAMES}


def verdicts(figures):
    return {check: passed for check, _, _, passed in ideal.judge(figures)}


def test_all_on_the_solver_pass():
    assert all(verdicts(results()).values())


# match limits, just inside and just past
@pytest.mark.parametrize("error_pct, passed", [(0.99, True), (1.01, False), (-1.01, False)])
def test_alpha_match_limit(error_pct, passed):
    figures = results()
    figures["single_alpha0.25"]["period_ns"] = PERIOD_NS * (1 + error_pct / 100)
    assert verdicts(figures)["single_alpha0.25 against the solver (%)"] is passed


@pytest.mark.parametrize("error_pct, passed", [(0.099, True), (-0.101, False)])
def test_rint_match_limit(error_pct, passed):
    figures = results()
    figures["two_rint3"]["period_ns"] = PERIOD_NS * (1 + error_pct / 100)
    assert verdicts(figures)["two_rint3 against the solver (%)"] is passed


@pytest.mark.parametrize("first, last", [(0.0, 1.01), (1.01, 0.0)])
def test_delay_spread_in_both_orders(first, last):
    figures = results()
    figures["two_delay0"]["period_ns"] = PERIOD_NS * (1 + first / 100)
    figures["two_delay4n"]["period_ns"] = PERIOD_NS * (1 + last / 100)
    assert not verdicts(figures)["comparator delay 0 to 4 ns, period spread (%)"]


def test_bandwidth_limit():
    figures = results()
    figures["two_gbw25meg"]["period_ns"] = PERIOD_NS * 1.0021
    assert not verdicts(figures)["two_gbw25meg against 50 MHz (%)"]


@pytest.mark.parametrize("shift_pct, passed", [(0.99, True), (1.01, False), (-1.01, False)])
def test_kickback_limit(shift_pct, passed):
    figures = results()
    figures["two_kick8f"]["period_ns"] = PERIOD_NS * (1 + shift_pct / 100)
    assert verdicts(figures)["two_kick8f against no kickback (%)"] is passed


def test_missing_run_fails():
    figures = results()
    del figures["two_rint3"]
    with pytest.raises(KeyError):
        ideal.judge(figures)


def test_deck_without_parameter_fails():
    with pytest.raises(ideal.BenchError, match="nosuch"):
        ideal.deck("two_integrator.sp", {"nosuch": 1})


def test_garbled_figure_fails():
    with pytest.raises(ideal.BenchError):
        ideal.parse("period_ns = 31.2.5x\n")


def test_run_without_settled_figure_fails(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "period_ns = 31.25\n"
        stderr = ""

    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(ideal.BenchError, match="no settled period"):
        ideal.run(tmp_path / "run", "two_integrator.sp", {})


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(ideal.sys, "executable", str(tmp_path / "python"))
    with pytest.raises(ideal.BenchError, match="ngspice"):
        ideal.run(tmp_path / "run", "two_integrator.sp", {})


def test_seeded_run_must_agree():
    figures = results()
    figures["two_seeded-50mv"]["period_ns"] = PERIOD_NS * 1.00031
    assert not verdicts(figures)["two_seeded-50mv against the run from reset (%)"]


def test_ripple_of_a_known_triangle(tmp_path):
    path = tmp_path / "waveform.txt"
    step = choice.PERIOD / 40
    rows = [" time v(vca)"]
    for index in range(40 * 12):
        phase = (index % 40) / 40
        rows.append(f" {index * step:.9e} {0.9 + 0.05 * (1 - abs(2 * phase - 1)):.9e}")
    path.write_text("\n".join(rows) + "\n")
    assert ideal.ripple_mv(path) == pytest.approx(50, abs=0.5)


def test_ripple_without_threshold_column_fails(tmp_path):
    path = tmp_path / "waveform.txt"
    path.write_text(" time v(sd1)\n 0 0\n 1e-9 1\n 2e-9 0\n")
    with pytest.raises(ideal.reader.ReaderError):
        ideal.ripple_mv(path)
