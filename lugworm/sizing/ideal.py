"""Ideal-element benches against the period solver, at the points of use case 1."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lugworm import spice
from lugworm.sizing import choice
from lugworm.sizing import period as p
from lugworm.sizing import reader

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "ideal"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
TIMEOUT_S = 600
WORKERS = 4

MATCH_PCT = 1.0
RINT_MATCH_PCT = 0.1
DELAY_PCT = 1.0
BANDWIDTH_PCT = 0.2
SEEDED_PCT = 0.03


class BenchError(RuntimeError):
    pass


def deck(name, params):
    text = (BENCHES / name).read_text()
    for key, value in params.items():
        text, count = re.subn(rf"(?m)^\.param {key} = .*$", f".param {key} = {value}", text)
        if count != 1:
            raise BenchError(f"{name} has no single .param {key}")
    return text


def parse(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"unreadable figure line {line!r}") from None
    return figures


def run(folder, name, params):
    env = dict(PYTHONPATH=str(ROOT),
               PATH=os.pathsep.join([str(Path(sys.executable).parent), os.environ.get("PATH", "")]))
    log = spice.run(folder, deck(name, params), BenchError, TIMEOUT_S, name="bench.sp",
                    init="set num_threads=1\n", env=env)
    figures = parse(log)

    # ngspice ignores the reader's exit status, so a run counts only with its own figures
    if figures.get("settled") != 1 or "period_ns" not in figures:
        raise BenchError(f"{folder.name}: no settled period, see {folder / 'run.log'}")
    if name.startswith("two_"):
        figures["ripple_mv"] = ripple_mv(folder / "waveform.txt")
    return figures


def ripple_mv(path, periods=4):
    """Peak-to-peak of v(vca) over the last few periods."""
    waveform = reader.read(path)
    last = waveform.time >= waveform.time[-1] - periods * choice.PERIOD
    values = waveform.signal("v(vca)")[last]
    return 1000 * float(values.max() - values.min())


def cases():
    """(folder, deck, parameters, solver period) of every point that use case 1 names."""
    jobs = []
    for alpha in (0.20, 0.25, 0.30):
        core = choice.core(alpha)
        jobs.append((f"two_alpha{alpha:.2f}", "two_integrator.sp",
                     {"alpha": alpha, "tau": f"{core.tau:.9e}", "tstop": "8u"}, choice.PERIOD))
    for multiple, cint in ((14.4, "0.1p"), (3.0, "0.5p")):
        tau = p.solve_tau(choice.PERIOD, choice.ALPHA, choice.RATIO, rint=multiple)
        jobs.append((f"two_rint{multiple:g}", "two_integrator.sp",
                     {"tau": f"{tau:.9e}", "rint": f"{multiple * tau / choice.CAPACITANCE:.6g}",
                      "cint": cint, "gbw": "1g", "gain": "1e5", "tstop": "8u"}, choice.PERIOD))
    nominal = choice.core()
    for delay in ("0", "1n", "2n", "4n"):
        jobs.append((f"two_delay{delay}", "two_integrator.sp",
                     {"tau": f"{nominal.tau:.9e}", "tcomp": delay, "tstop": "8u"}, choice.PERIOD))
    for charge in ("-8f", "8f"):
        jobs.append((f"two_kick{charge}", "two_integrator.sp",
                     {"tau": f"{nominal.tau:.9e}", "qkick": charge, "tstop": "8u"}, choice.PERIOD))
    for bandwidth in ("25meg", "100meg"):
        jobs.append((f"two_gbw{bandwidth}", "two_integrator.sp",
                     {"tau": f"{nominal.tau:.9e}", "gbw": bandwidth, "tstop": "8u"}, choice.PERIOD))
    for alpha in (0.20, 0.25, 0.30):
        rc = p.single_rc(choice.PERIOD, alpha, rint=14)
        jobs.append((f"single_alpha{alpha:.2f}", "single_integrator.sp",
                     {"alpha": alpha, "rc": f"{rc:.9e}", "tstop": "8u"}, choice.PERIOD))
    return jobs


# deck parameter and the waveform that seeds it
STATE = {"vosca0": "v(vosca)", "voscb0": "v(voscb)", "vca0": "v(xa)", "vcb0": "v(xb)",
         "inma0": "v(inma)", "inmb0": "v(inmb)"}
OFFSET_V = 0.05


def seeded_cases(folder):
    """Runs started from the settled state of the nominal run with vca moved by 50 mV."""
    waveform = reader.read(folder / "two_delay1n" / "waveform.txt")
    falling = reader.crossings(waveform.time, waveform.signal("v(sd1)"), 0.5, "falling")
    if len(falling) < 3:
        raise BenchError("the nominal run has too few periods to seed from")
    moment = falling[-3] + choice.PERIOD / 4
    state = {key: waveform.at(name, moment) for key, name in STATE.items()}
    jobs = []
    for offset in (OFFSET_V, -OFFSET_V):
        params = {"tau": f"{choice.core().tau:.9e}", "tstop": "8u", "seeded": 1, "ten": "1p"}
        params.update({key: f"{value:.6f}" for key, value in state.items()})
        params["vca0"] = f"{state['vca0'] + offset:.6f}"
        jobs.append((f"two_seeded{1000 * offset:+.0f}mv", "two_integrator.sp", params, choice.PERIOD))
    return jobs


def judge(results):
    """Rows of (check, figure, limit, passed) from {folder: figures}."""
    def error(name):
        return 100 * (results[name]["period_ns"] * 1e-9 / choice.PERIOD - 1)

    def spread(names):
        periods = [results[name]["period_ns"] for name in names]
        return 100 * (max(periods) / min(periods) - 1)

    rows = []
    for name in ("two_alpha0.20", "two_alpha0.25", "two_alpha0.30",
                 "single_alpha0.20", "single_alpha0.25", "single_alpha0.30"):
        rows.append((f"{name} against the solver (%)", error(name), MATCH_PCT))
    for name in ("two_rint14.4", "two_rint3"):
        rows.append((f"{name} against the solver (%)", error(name), RINT_MATCH_PCT))
    rows.append(("comparator delay 0 to 4 ns, period spread (%)",
                 spread(["two_delay0", "two_delay1n", "two_delay2n", "two_delay4n"]), DELAY_PCT))
    for name in ("two_gbw25meg", "two_gbw100meg"):
        shift = 100 * (results[name]["period_ns"] / results["two_delay1n"]["period_ns"] - 1)
        rows.append((f"{name} against 50 MHz (%)", shift, BANDWIDTH_PCT))
    # A kick at the decision acts like more comparator delay, so it is held to the same line.
    for name in ("two_kick-8f", "two_kick8f"):
        shift = 100 * (results[name]["period_ns"] / results["two_delay1n"]["period_ns"] - 1)
        rows.append((f"{name} against no kickback (%)", shift, DELAY_PCT))
    for name in ("two_seeded+50mv", "two_seeded-50mv"):
        shift = 100 * (results[name]["period_ns"] / results["two_delay1n"]["period_ns"] - 1)
        rows.append((f"{name} against the run from reset (%)", shift, SEEDED_PCT))
    return [(check, value, limit, abs(value) <= limit and math.isfinite(value))
            for check, value, limit in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)

    results, failures = {}, []

    def batch(jobs):
        with ThreadPoolExecutor(WORKERS) as pool:
            futures = {name: pool.submit(run, args.folder / name, deck_name, params)
                       for name, deck_name, params, _ in jobs}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except BenchError as error:
                failures.append(str(error))

    batch(cases())
    if "two_delay1n" in results:
        try:
            batch(seeded_cases(args.folder))
        except (BenchError, reader.ReaderError) as error:
            failures.append(str(error))
    for failure in failures:
        print(f"ideal: {failure}")
    if failures:
        return 1

    print("| run | vca at start (V) | period (ns) | within 0.1 % after (us) | vca ripple (mV) |")
    print("|---|---|---|---|---|")
    for name, figures in results.items():
        start = f"{figures['vca_start']:.4f}" if "vca_start" in figures else "-"
        print(f"| {name} | {start} | {figures['period_ns']:.4f} | "
              f"{figures['settle_us']:.2f} | {figures.get('ripple_mv', float('nan')):.1f} |")
    print()
    print("| check | figure | limit | |")
    print("|---|---|---|---|")
    rows = judge(results)
    for check, value, limit, passed in rows:
        print(f"| {check} | {value:+.4f} | {limit:g} | {'pass' if passed else 'FAIL'} |")
    failed = sum(not passed for *_, passed in rows)
    print(f"ideal: {len(rows) - failed} of {len(rows)} checks met")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
