"""The offset-change bench against macromodels whose offset moves by a set amount per kelvin."""

from pathlib import Path

import pytest

from lugworm import ota_char
from test_loop import macromodel

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/offset.sp"
TYPICAL = ota_char.Corner("tt", 27, 1.5)
SPAN = 165.0  # -40 to 125 C
SENSITIVITY = 9.13


def run(folder, **params):
    cells = [macromodel(folder, **params)]
    return ota_char.simulate(BENCH.read_text(), TYPICAL, Path(folder) / "run", cells, temperatures=[-40, 125])


def share(change_v, vdd=1.5):
    return 100 * SENSITIVITY * abs(change_v) / vdd


# a change just past and just inside the 0.3 % line
@pytest.mark.parametrize("target", [0.301, 0.299])
def test_change_is_read_as_a_share_of_frequency(tmp_path, target):
    change = target / 100 * 1.5 / SENSITIVITY
    figures = run(tmp_path, vostc=f"{change / SPAN:.6e}")
    for loop in ("al", "ah", "bl", "bh"):
        assert figures[f"change_pct_{loop}"][0] == pytest.approx(target, abs=0.0005)
    assert figures["pin_change_pct"][0] == pytest.approx(target, abs=0.0005)
    assert figures["nin_change_pct"][0] == pytest.approx(target, abs=0.0005)


def test_falling_offset_reads_like_a_rising_one(tmp_path):
    figures = run(tmp_path, vostc="-4e-6", vos="2m")
    assert figures["offset_cold_mv_al"][0] > figures["offset_hot_mv_al"][0]
    assert figures["pin_change_pct"][0] == pytest.approx(share(4e-6 * SPAN), rel=0.002)


# With kref the change depends on inp, so one end of each OTA is worse. The three cases put
# the worse end at each end of each side; each OTA's figure must be its worse end.
@pytest.mark.parametrize("vostc, worse", [(1e-6, ("al", "bh")), (1.5e-5, ("ah", "bh")), (-1.5e-5, ("al", "bl"))])
def test_worse_window_end_is_taken(tmp_path, vostc, worse):
    kref = 2e-5
    figures = run(tmp_path, vostc=f"{vostc:g}", kref=f"{kref:g}")
    references = {"al": 0.236, "ah": 0.264, "bl": 0.736, "bh": 0.764}
    ends = {}
    for loop, reference in references.items():
        expected = share(SPAN * (vostc + kref * (reference - 0.5) * 1.5))
        ends[loop] = figures[f"change_pct_{loop}"][0]
        assert ends[loop] == pytest.approx(expected, rel=0.002)
    assert max(("al", "ah"), key=ends.get) == worse[0]
    assert max(("bl", "bh"), key=ends.get) == worse[1]
    assert figures["pin_change_pct"][0] == pytest.approx(ends[worse[0]], rel=1e-6)
    assert figures["nin_change_pct"][0] == pytest.approx(ends[worse[1]], rel=1e-6)


def test_missing_cell_fails(tmp_path):
    cell = tmp_path / "only_pin.spice"
    text = macromodel(tmp_path).read_text()
    cell.write_text(text[:text.index(".subckt ota_nin")])
    with pytest.raises(ota_char.CharError):
        ota_char.simulate(BENCH.read_text(), TYPICAL, tmp_path / "run", [cell], temperatures=[-40, 125])


def test_run_at_the_corner_temperature_alone_is_refused(tmp_path):
    with pytest.raises(ota_char.CharError, match="was at"):
        ota_char.simulate(BENCH.read_text(), TYPICAL, tmp_path / "run", [macromodel(tmp_path)])
