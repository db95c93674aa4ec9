"""Period, frequency and settling from an ngspice wrdata file."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Written by ngspice with wr_singlescale and wr_vecnames set: one header line
# that starts with "time", then one row of numbers per time point.
HEADER_SCALE = "time"


class ReaderError(ValueError):
    pass


@dataclass
class Waveform:
    path: Path
    names: list
    time: np.ndarray
    values: dict

    def signal(self, name):
        if name not in self.values:
            raise ReaderError(f"{self.path}: no column {name!r} (columns: {', '.join(self.names)})")
        return self.values[name]

    def at(self, name, time):
        """Value of a column at a time inside the record, linearly interpolated."""
        if not self.time[0] <= time <= self.time[-1]:
            raise ReaderError(f"{self.path}: time {time:g} s lies outside the record")
        return float(np.interp(time, self.time, self.signal(name)))


@dataclass
class Measurement:
    signal: str
    edge: str
    threshold: float
    period: float
    settled: bool
    mismatch: float
    periods: int
    end: float
    reason: str = ""
    expected: float = None
    start: dict = field(default_factory=dict)
    edges: np.ndarray = None

    @property
    def frequency(self):
        return 1 / self.period

    @property
    def error_pct(self):
        """Signed error against the expected period, or 100 when not settled."""
        if not self.settled:
            return 100.0
        if self.expected is None:
            return None
        return 100 * (self.period / self.expected - 1)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReaderError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].strip():
        raise ReaderError(f"{path}: empty, expected a wrdata header starting with '{HEADER_SCALE}'")

    names = lines[0].split()
    if names[0] != HEADER_SCALE or len(names) < 2:
        raise ReaderError(f"{path}:1: expected a wrdata header starting with '{HEADER_SCALE}', "
                          f"got {lines[0].strip()[:60]!r}")
    if len(set(names)) != len(names):
        raise ReaderError(f"{path}:1: repeated column name")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise ReaderError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(text) for text in fields]
        except ValueError:
            raise ReaderError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ReaderError(f"{path}:{number}: value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise ReaderError(f"{path}: fewer than two data rows")

    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        step = int(np.argmax(np.diff(time) < 0)) + 3
        raise ReaderError(f"{path}:{step}: time runs backwards")
    values = {name: table[:, index] for index, name in enumerate(names) if index > 0}
    return Waveform(path, names[1:], time, values)


def crossings(time, values, threshold, edge="rising"):
    """Times at which values cross threshold in the given sense, linearly interpolated."""
    if edge not in ("rising", "falling"):
        raise ReaderError(f"edge must be 'rising' or 'falling', not {edge!r}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    before = values[:-1]
    after = values[1:]
    if edge == "rising":
        found = (before < threshold) & (after >= threshold)
    else:
        found = (before > threshold) & (after <= threshold)
    index = np.nonzero(found)[0]
    share = (threshold - before[index]) / (after[index] - before[index])
    return time[index] + share * (time[index + 1] - time[index])


def window_period(edges, start, stop):
    """Mean period of the edges inside [start, stop]."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        raise ReaderError(f"fewer than two edges between {start:g} and {stop:g} s")
    return (inside[-1] - inside[0]) / (len(inside) - 1)


def settle(edges, window=1e-6, tolerance=3e-4, minimum_periods=4):
    """Period of the last window and whether the last two windows agree.

    Returns (period, settled, mismatch, reason). A record shorter than two
    windows is not settled.
    """
    if len(edges) == 0:
        raise ReaderError("no crossing")
    periods = len(edges) - 1
    if periods < 2 * minimum_periods:
        raise ReaderError(f"too few periods: {periods}, need {2 * minimum_periods}")
    if not window > 0:
        raise ReaderError("window must be positive")

    end = edges[-1]
    last = window_period(edges, end - window, end)
    if end - 2 * window < edges[0]:
        return last, False, math.inf, f"record of {1e6 * (end - edges[0]):.3g} us is shorter than two windows"

    earlier = window_period(edges, end - 2 * window, end - window)
    for period in (last, earlier):
        if window / period < minimum_periods:
            raise ReaderError(f"too few periods in a {1e6 * window:g} us window")
    mismatch = abs(last - earlier) / last
    if mismatch > tolerance:
        return last, False, mismatch, f"windows differ by {100 * mismatch:.4g} %"
    return last, True, mismatch, ""


def settling_time(edges, final_period, tolerance=1e-3, start=0.0, average=16):
    """Time from start until the period stays within tolerance of final_period.

    Periods are averaged over a centred run of average periods first, because
    the simulator puts each digital edge on one of its own time points and a
    single period carries that quantisation. The time returned is the centre of
    the last run that is still off.
    """
    edges = np.asarray(edges)
    edges = edges[edges >= start]
    if average < 1:
        raise ReaderError("average must be at least one period")
    if len(edges) < average + 2:
        raise ReaderError(f"fewer than {average + 1} periods after the start")
    periods = np.diff(edges)
    means = np.convolve(periods, np.ones(average) / average, mode="valid")
    centres = 0.5 * (edges[:len(means)] + edges[average:average + len(means)])
    off = np.nonzero(np.abs(means / final_period - 1) > tolerance)[0]
    if len(off) == 0:
        return float(centres[0] - start)
    if off[-1] == len(means) - 1:
        raise ReaderError(f"the last {average} periods are still off by more than {100 * tolerance:g} %")
    return float(centres[off[-1]] - start)


def measure(path, signal, threshold, edge="rising", window=1e-6, tolerance=3e-4, expected=None,
            start_signals=("v(vca)",), minimum_periods=4):
    waveform = read(path)
    edges = crossings(waveform.time, waveform.signal(signal), threshold, edge)
    if len(edges) == 0:
        raise ReaderError(f"{path}: no {edge} crossing of {signal} at {threshold:g}")
    period, settled, mismatch, reason = settle(edges, window, tolerance, minimum_periods)
    start = {name: float(waveform.signal(name)[0]) for name in start_signals}
    return Measurement(signal, edge, threshold, period, settled, mismatch, len(edges) - 1,
                       float(edges[-1]), reason, expected, start, edges)


def figure_name(signal):
    """A printable figure name for a column, v(vca) becomes vca."""
    match = re.fullmatch(r"[vi]\((\w+)\)", signal)
    return match[1] if match else re.sub(r"\W", "_", signal)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path")
    parser.add_argument("--signal", required=True)
    parser.add_argument("--threshold", type=float, required=True)
    parser.add_argument("--edge", choices=("rising", "falling"), default="rising")
    parser.add_argument("--window", type=float, default=1e-6)
    parser.add_argument("--tolerance", type=float, default=3e-4)
    parser.add_argument("--expect", type=float)
    parser.add_argument("--start", action="append", default=[], help="column whose first value is printed")
    parser.add_argument("--settle-from", type=float, help="print the time to settle from this time")
    parser.add_argument("--settle-tolerance", type=float, default=1e-3)
    options = parser.parse_args(arguments)

    # Every figure is worked out before the first is printed, so that a late
    # error cannot leave a passing figure above the failing one.
    try:
        result = measure(options.path, options.signal, options.threshold, options.edge, options.window,
                         options.tolerance, options.expect, options.start)
        duration = None
        if result.settled and options.settle_from is not None:
            duration = settling_time(result.edges, result.period, options.settle_tolerance,
                                     options.settle_from)
    except ReaderError as error:
        print("settled = 0")
        print("period_error_pct = 100")
        print(f"reader: {error}", file=sys.stderr)
        return 2

    for name, value in result.start.items():
        print(f"{figure_name(name)}_start = {value:.6g}")
    print(f"period_ns = {1e9 * result.period:.6f}")
    print(f"frequency_mhz = {1e-6 * result.frequency:.6f}")
    print(f"window_mismatch_pct = {100 * result.mismatch:.6f}")
    print(f"settled = {int(result.settled)}")
    if result.error_pct is not None:
        print(f"period_error_pct = {result.error_pct:.6f}")
    if duration is not None:
        print(f"settle_us = {1e6 * duration:.6f}")
    if not result.settled:
        print(f"reader: not settled at {1e6 * result.end:.3f} us: {result.reason}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
