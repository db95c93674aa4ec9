import pytest

from lugworm.sizing import choice


def test_fine_codes_fall_in_frequency():
    shares = choice.fine_trim()
    assert len(shares) == choice.FINE_CODES
    assert all(high > low for high, low in zip(shares, shares[1:]))


def test_fine_step_keeps_half_a_step_under_the_trim_row():
    shares = choice.fine_trim()
    largest = max(a / b - 1 for a, b in zip(shares, shares[1:]))
    assert largest / 2 < 0.005


def test_coarse_ranges_reach_the_coverage():
    step, centres, reach, overlap = choice.coarse_trim()
    assert reach[0] == pytest.approx(choice.COVERAGE[0])
    assert reach[1] == pytest.approx(choice.COVERAGE[1])
    assert overlap >= 2
    assert centres == sorted(centres)


def test_too_few_ranges_fail(monkeypatch, capsys):
    monkeypatch.setattr(choice, "RANGES", 2)
    assert choice.main() == 1


def test_nominal_choice_passes(capsys):
    assert choice.main() == 0
    assert "| R1 (kOhm) | 11.57 |" in capsys.readouterr().out


def test_threshold_window_spans_delay_and_trim():
    low, high = choice.threshold_window(1.0)
    assert low == pytest.approx(choice.core(choice.ALPHA_LOW).node.level(choice.PERIOD / 8))
    assert high == pytest.approx(choice.core(choice.ALPHA_HIGH).node.peak)
    assert low < high
