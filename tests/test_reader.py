"""Bench reader on synthetic and written waveforms, and one run of each ideal bench."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lugworm.sizing import period, reader

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/sizing"
FIGURE = re.compile(r"^(\w+) = (\S*)\s*$")
P = 31.25e-9


def write_wrdata(path, time, columns):
    names = " ".join(columns)
    rows = np.column_stack([time, *columns.values()])
    with open(path, "w") as handle:
        handle.write(f" time {names}\n")
        for row in rows:
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def sine_clock(path, length, phase=0.3, seed=1):
    """A sine clock of period P on an irregular time grid, about 64 points a period."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, int(64 * length / P)) * P / 64
    time = np.concatenate([[0.0], np.cumsum(steps)])
    clock = 0.5 + 0.5 * np.sin(2 * math.pi * time / P + phase)
    return write_wrdata(path, time, {"v(sd1)": clock, "v(vca)": np.full_like(time, 0.987)})


def edges_of(periods, start=10e-9):
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def two_windows(earlier, last, window=1e-6):
    """Edges whose last window holds only periods `last` and the one before only `earlier`."""
    count_last = int(window // last)
    count_earlier = int(window // earlier) + 4
    return edges_of([earlier] * count_earlier + [last] * count_last)


# known period, both edge senses

@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_known_period(tmp_path, edge):
    path = sine_clock(tmp_path / "clock.txt", 2.5e-6)
    result = reader.measure(path, "v(sd1)", 0.5, edge, expected=P)
    assert result.settled
    assert result.period == pytest.approx(P, rel=1e-4)
    assert result.frequency == pytest.approx(1 / P, rel=1e-4)
    assert abs(result.error_pct) < 1e-2
    assert result.start == {"v(vca)": pytest.approx(0.987)}


def test_edge_senses_differ_by_half_a_period(tmp_path):
    path = sine_clock(tmp_path / "clock.txt", 0.5e-6, phase=0.0)
    waveform = reader.read(path)
    rising = reader.crossings(waveform.time, waveform.signal("v(sd1)"), 0.5, "rising")
    falling = reader.crossings(waveform.time, waveform.signal("v(sd1)"), 0.5, "falling")
    assert rising[0] == pytest.approx(P, rel=1e-4)
    assert falling[0] == pytest.approx(P / 2, rel=1e-4)


def test_written_by_ngspice():
    waveform = reader.read(CASES / "sine_10meg.txt")
    assert waveform.names == ["v(a)"]
    rising = reader.crossings(waveform.time, waveform.signal("v(a)"), 0.75, "rising")
    falling = reader.crossings(waveform.time, waveform.signal("v(a)"), 0.75, "falling")
    assert rising == pytest.approx([100e-9, 200e-9], rel=1e-4)
    assert falling[:2] == pytest.approx([50e-9, 150e-9], rel=1e-4)


def test_unknown_edge_sense():
    with pytest.raises(reader.ReaderError, match="edge"):
        reader.crossings([0, 1], [0, 1], 0.5, "both")


# settling

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset, settled", [(2.9e-4, True), (3.1e-4, False)])
def test_window_limit(sign, offset, settled):
    edges = two_windows(P * (1 + sign * offset), P)
    found, is_settled, mismatch, reason = reader.settle(edges)
    assert found == pytest.approx(P, rel=1e-12)
    assert mismatch == pytest.approx(offset, rel=1e-3)
    assert is_settled == settled
    assert bool(reason) != settled


def test_window_too_short(tmp_path):
    path = sine_clock(tmp_path / "clock.txt", 1.9e-6)
    result = reader.measure(path, "v(sd1)", 0.5, expected=P)
    assert not result.settled
    assert result.error_pct == 100
    assert "shorter than two windows" in result.reason


def test_unsettled_is_a_failing_figure(tmp_path):
    time = np.linspace(0, 3e-6, 60001)
    drifting = P * (1 + 2e-3 * time / 3e-6)
    phase = np.cumsum(np.concatenate([[0.0], np.diff(time) / drifting[1:]]))
    path = write_wrdata(tmp_path / "drift.txt", time,
                        {"v(sd1)": 0.5 + 0.5 * np.sin(2 * math.pi * phase), "v(vca)": time})
    result = reader.measure(path, "v(sd1)", 0.5, expected=P)
    assert not result.settled
    assert result.error_pct == 100


def test_too_few_periods():
    with pytest.raises(reader.ReaderError, match="too few periods"):
        reader.settle(edges_of([P] * 7))


def test_no_crossing():
    waveform = reader.read(CASES / "flat.txt")
    with pytest.raises(reader.ReaderError, match="no rising crossing"):
        reader.measure(CASES / "flat.txt", "v(sd1)", 0.5)
    assert len(reader.crossings(waveform.time, waveform.signal("v(sd1)"), 0.5)) == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_by_hand(sign):
    # Period error 1 % decaying with 0.5 us reaches 0.1 % after 0.5 us ln 10.
    # The centred 16-period average moves that by about 20 ns.
    time_constant = 0.5e-6
    edges = [0.0]
    while edges[-1] < 6e-6:
        edges.append(edges[-1] + P * (1 + sign * 0.01 * math.exp(-edges[-1] / time_constant)))
    settled = reader.settling_time(np.array(edges), P, 1e-3, 0.0)
    assert settled == pytest.approx(time_constant * math.log(10), abs=50e-9)


def test_settling_time_not_reached():
    edges = edges_of([P] * 40 + [P * 1.01] * 40)
    with pytest.raises(reader.ReaderError, match="still off"):
        reader.settling_time(edges, P, 1e-3)


# inputs that must fail

@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty"),
    ("header_only.txt", "fewer than two data rows"),
    ("garbled.txt", "not a number"),
    ("ragged.txt", "fields"),
    ("no_header.txt", "header"),
    ("backwards.txt", "backwards"),
    ("not_finite.txt", "not finite"),
])
def test_bad_file(name, message):
    with pytest.raises(reader.ReaderError, match=message):
        reader.read(CASES / name)


def test_missing_column():
    with pytest.raises(reader.ReaderError, match="no column"):
        reader.measure(CASES / "sine_10meg.txt", "v(sd1)", 0.75)


def test_command_line(tmp_path, capsys):
    path = sine_clock(tmp_path / "clock.txt", 2.5e-6)
    assert reader.main([str(path), "--signal", "v(sd1)", "--threshold", "0.5", "--expect", str(P),
                        "--start", "v(vca)", "--settle-from", "0"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["period_ns"] == pytest.approx(31.25, rel=1e-4)
    assert printed["settled"] == 1
    assert printed["vca_start"] == pytest.approx(0.987)

    assert reader.main([str(tmp_path / "none.txt"), "--signal", "v(sd1)", "--threshold", "0.5"]) == 2
    printed = figures(capsys.readouterr().out)
    assert printed == {"settled": 0, "period_error_pct": 100}

    short = sine_clock(tmp_path / "short.txt", 1.5e-6)
    assert reader.main([str(short), "--signal", "v(sd1)", "--threshold", "0.5"]) == 1
    assert figures(capsys.readouterr().out)["period_error_pct"] == 100


def figures(text):
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line):
            found[match[1]] = float(match[2])
    return found


# the ideal benches, one short run each

def deck_parameters(text):
    return {match[1]: match[2] for match in re.finditer(r"(?m)^\.param (\w+) = (\S+)$", text)}


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?", text.lower())
    return float(match[1]) * scale.get(match[2], 1)


def test_bench_defaults_match_the_solver():
    two = deck_parameters((ROOT / "benches/ideal/two_integrator.sp").read_text())
    core = period.size(spice_number(two["expect"]), spice_number(two["alpha"]), 1 / spice_number(two["ratio"]),
                       spice_number(two["cap"]), rint=spice_number(two["rint"]))
    assert spice_number(two["tau"]) == pytest.approx(core.tau, rel=1e-5)

    single = deck_parameters((ROOT / "benches/ideal/single_integrator.sp").read_text())
    assert single["rint"] == "{14*res}"
    rc = period.single_rc(spice_number(single["expect"]), spice_number(single["alpha"]), rint=14)
    assert spice_number(single["rc"]) == pytest.approx(rc, rel=1e-5)


def test_benches_against_the_solver(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    runs = {}
    for name in ("two_integrator", "single_integrator"):
        folder = tmp_path / name
        folder.mkdir()
        shutil.copy(ROOT / f"benches/ideal/{name}.sp", folder / "bench.sp")
        runs[name] = subprocess.Popen(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    printed = {}
    for name, run in runs.items():
        log, _ = run.communicate(timeout=120)
        assert run.returncode == 0, log[-2000:]
        printed[name] = figures(log)
        assert printed[name].get("settled") == 1, log[-2000:]
        assert abs(printed[name]["period_error_pct"]) < 1
        assert printed[name]["period_meas_ns"] == pytest.approx(printed[name]["period_ns"], rel=1e-4)

    # both start from reset
    assert printed["two_integrator"]["vca_start"] == 1.5
    assert printed["two_integrator"]["vcb_start"] == 0
    assert printed["single_integrator"]["vc_start"] == 1.5

    # peak of vosca, and its level at the comparator crossing against the loop delay
    waveform = reader.read(tmp_path / "two_integrator/waveform.txt")
    last = waveform.time > waveform.time[-1] - 1e-6
    time = waveform.time[last]
    vosca = waveform.signal("v(vosca)")[last] / 1.5
    crossing = reader.crossings(time, vosca - waveform.signal("v(vca)")[last] / 1.5, 0.0)
    switching = reader.crossings(time, waveform.signal("v(sd1)")[last], 0.5)
    delays = [edge - before for before in crossing for edge in switching if 0 < edge - before < P / 2]

    two = deck_parameters((ROOT / "benches/ideal/two_integrator.sp").read_text())
    tau = spice_number(two["tau"])
    rint = spice_number(two["rint"]) / (tau / spice_number(two["cap"]))
    node = period.timing_node(1e-9 * printed["two_integrator"]["period_ns"], tau, 1 / spice_number(two["ratio"]),
                              spice_number(two["alpha"]), rint=rint)
    assert vosca.max() == pytest.approx(node.peak, abs=2e-3)
    assert np.interp(crossing, time, vosca).mean() == pytest.approx(node.level(np.mean(delays)), abs=2e-3)
