"""Schematic characterisation of the integrator OTAs with the kit's models."""

import argparse
import concurrent.futures
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lugworm import spice

ROOT = Path(__file__).resolve().parents[1]
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")
TIMEOUT_S = 600
JOBS = 3

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S*)\s*$")
FAILURE = re.compile(r"^\s*(Error\b|Warning from checkvalid|.*\bfailed!|.*could not find a valid model"
                     r"|.*singular matrix|.*[Tt]imestep too small)")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
SHOWN = re.compile(r"^\s*(device|id)\s+(.*)$")
FINGER = re.compile(r"^m\.xdut\.x(\w+?)_(\d+)\.")  # ngspice cuts names at 20 characters

# reference and output of each OTA, as shares of vdd, at the middle and both ends of its window
OTAS = {
    "ota_pin": dict(points={"middle": (0.25, 0.61), "low": (0.236, 0.519), "high": (0.264, 0.701)},
                    window=(0.519, 0.701)),
    "ota_nin": dict(points={"middle": (0.75, 0.39), "low": (0.736, 0.299), "high": (0.764, 0.481)},
                    window=(0.299, 0.481)),
}
ENDS = ("low", "high")
ALPHA_SENSITIVITY = 9.13  # dT/T per unit alpha
LOAD = "150f"
SWING_DROP_DB = 6.0

OPEN_LOOP = """\
open-loop characterisation of {cell}
.param vdd={vdd}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vref ref 0 {{{reference}*vdd}}
Vtarget target 0 {{{target}*vdd}}
Xdut ref inm out vdd 0 en {cell}

* DC feedback with a time constant of 1e9 s holds the output at the target
Rfeed out slow 1g
Cfeed slow 0 1
Eservo inm_dc ref slow target 1
Vac inm inm_dc dc 0 ac 1
Cload out 0 {load}

.control
set wr_singlescale
set wr_vecnames
op
let idd = -1e6*i(vdd)
let offset = 1000*(v(inm) - v(ref))
echo "idd_ua = $&idd"
echo "offset_mv = $&offset"

ac dec 50 1 1g
let gain = db(v(out))
meas ac a0_db find gain at=1
meas ac ugf when gain=0 fall=last
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"

* open the DC feedback and sweep the input either side of balance, far enough for the
* output to reach both rails at the DC gain
let half = 3/10^(a0_db/20)
let low = op1.offset/1000 - half
let high = op1.offset/1000 + half
let step = half/1000
alter eservo gain = 0
dc vac $&low $&high $&step
wrdata transfer.txt v(out)
.endc
.end
"""

SUPPLY_RAMP = """\
supply ramp and enable of {cell}
.param vdd={vdd}
Vdd vdd 0 pwl(0 0 {ramp} {{vdd}})
Ven en 0 pwl(0 0 {enable} 0 {enable_edge} {{vdd}})
Vref ref 0 {{{reference}*vdd}}
Xdut ref inm out vdd 0 en {cell}
Rfeed out inm 1meg
Cload out 0 {load}

.control
tran 10n {stop}
meas tran held find v(out) at={held_at}
meas tran idd_end find i(vdd) at={stop}
let held_mv = 1000*held
let idd_ua = -1e6*idd_end
echo "held_mv = $&held_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
"""


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float
    passives: str = "typ"
    seed: int = None

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise CharError(f"unknown process corner {self.process!r}, expected one of {', '.join(PROCESSES)}")
        if self.passives not in PASSIVES:
            raise CharError(f"unknown passive corner {self.passives!r}, expected one of {', '.join(PASSIVES)}")
        if not (math.isfinite(self.temp) and math.isfinite(self.vdd) and self.vdd > 0):
            raise CharError(f"corner needs a finite temperature and a positive supply, got {self.temp}, {self.vdd}")

    @property
    def name(self):
        passives = "" if self.passives == "typ" else f"_{self.passives}"
        seed = "" if self.seed is None else f"_s{self.seed}"
        return f"{self.process}{passives}_{self.temp:g}C_{self.vdd:g}V{seed}"


# models and runs

def section(path, name):
    """Cards of a library section with the files it includes given in full."""
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise CharError(f"{path.name} has no section {name}")
    cards = []
    for line in match[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".include "):
            cards.append(f'.include "{path.parent / words[1]}"')
        elif line.startswith(".lib "):
            cards += section(path.parent / words[1], words[2])
        elif line.startswith("."):
            cards.append(line)
    return cards


def models(corner):
    """The kit's cards for a corner; the passive corners are swapped into the transistor section."""
    cards = section(spice.library(CharError), corner.process + ("_mm" if corner.seed is not None else ""))
    if corner.passives == "typ":
        return cards
    text = "\n".join(cards)
    if "res_nom" not in text:
        raise CharError(f"section {corner.process} names no passive corner to replace")
    text = text.replace("res_nom", f"res_{corner.passives}").replace("cap_nom", f"cap_{corner.passives}")
    text = text.replace("res_typical__cap_typical", f"res_{corner.passives}__cap_{corner.passives}")
    return text.split("\n")


def runnable(deck_text, corner, cells):
    """The deck with models, temperature, seed and cells after its title, and vdd last."""
    if "\n" not in deck_text or not deck_text.split("\n", 1)[0].strip():
        raise CharError("the deck has no title line")
    if ".control" not in deck_text:
        raise CharError("the deck has no .control section")
    title, body = deck_text.split("\n", 1)
    body = re.sub(r"(?im)^\.end\s*\Z", "", body.rstrip() + "\n")
    lines = [title, *models(corner), f".option seed={corner.seed or 1}", f".temp {corner.temp:g}"]
    for cell in cells:
        path = Path(cell)
        if not path.is_file():
            raise CharError(f"no cell netlist at {path}")
        lines.append(f'.include "{path.resolve()}"')
    # The deck's own vdd is a default, and the last definition wins.
    lines += [body, f".param vdd={corner.vdd:g}", ".end", ""]
    return "\n".join(lines)


def parse(log):
    """Every 'name = number' line of a log; any failure line or unreadable value fails."""
    figures = {}
    for line in log.splitlines():
        if FAILURE.match(line):
            raise CharError(f"ngspice reported a failure: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise CharError(f"figure {match[1]} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise CharError(f"figure {match[1]} is not finite: {match[2]}")
        figures.setdefault(match[1], []).append(value)
    if not figures:
        raise CharError("the log holds no figures")
    return figures


def simulate(deck_text, corner, folder, cells, timeout=TIMEOUT_S, temperatures=None):
    """One ngspice run in its own folder; returns the figures, each a list in printed order.

    temperatures: those the deck sets itself, in place of the corner's.
    """
    log = spice.run(folder, runnable(deck_text, corner, cells), CharError, timeout,
                    init=spice.KIT + "set numdgt=10\n")
    expected = {float(temp) for temp in temperatures or [corner.temp]}
    seen = {float(value) for value in TEMPERATURE.findall(log)}
    if seen != expected:
        raise CharError(f"the run in {folder} was at {sorted(seen)} C, not {', '.join(f'{t:g}' for t in sorted(expected))} C")
    return parse(log)


def device_currents(log):
    """Drain current (uA) of each device of the cell under test, summed over its fingers.

    Reads the tables of 'show m : id'.
    """
    currents, names = {}, None
    for line in log.splitlines():
        match = SHOWN.match(line)
        if not match:
            continue
        fields = match[2].split()
        if match[1] == "device":
            names = fields
            continue
        if names is None or len(fields) != len(names):
            raise CharError(f"an id line without its device line: {line.strip()!r}")
        for name, value in zip(names, fields):
            finger = FINGER.match(name)
            if not finger:
                raise CharError(f"device {name} is no finger of the cell under test")
            try:
                current = float(value)
            except ValueError:
                raise CharError(f"device {name} has no current: {value!r}") from None
            device = finger[1].upper()
            currents[device] = currents.get(device, 0.0) + 1e6 * current
        names = None
    if names is not None:
        raise CharError("a device line without its id line")
    if not currents:
        raise CharError("the log holds no device currents")
    return currents


def require(figures, names, count=1):
    for name in names:
        if len(figures.get(name, [])) != count:
            raise CharError(f"expected {count} value(s) of {name}, got {len(figures.get(name, []))}")


# figures

def swing(output, gain_db, drop_db=SWING_DROP_DB):
    """Output range around the gain peak over which the gain stays within drop_db of it."""
    output = np.asarray(output, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if output.shape != gain_db.shape or output.size < 3:
        raise CharError("a transfer needs at least three points of output and gain")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(gain_db))):
        raise CharError("the transfer holds a value that is not finite")
    order = np.argsort(output)
    output, gain_db = output[order], gain_db[order]
    peak = int(np.argmax(gain_db))
    inside = gain_db >= gain_db[peak] - drop_db
    low = peak
    while low > 0 and inside[low - 1]:
        low -= 1
    high = peak
    while high < output.size - 1 and inside[high + 1]:
        high += 1
    if low == 0 or high == output.size - 1:
        raise CharError("the gain does not fall off inside the sweep, so the swing is not bounded")
    return float(output[low]), float(output[high])


def transfer(path):
    """Output and gain in dB from the wrdata file of the open-loop deck."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[:1] != ["v-sweep"]:
        raise CharError(f"{path}: expected a header starting with v-sweep")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise CharError(f"{path}: a row holds something other than numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or rows.shape[0] < 3:
        raise CharError(f"{path}: expected rows of {len(names)} numbers")
    columns = dict(zip(names, rows.T))
    if "v(out)" not in columns:
        raise CharError(f"{path}: needs the column v(out)")
    drive, output = columns["v-sweep"], columns["v(out)"]
    if np.any(np.diff(drive) <= 0):
        raise CharError(f"{path}: the sweep does not rise")
    gain = np.abs(np.gradient(output, drive))
    with np.errstate(divide="ignore"):
        gain_db = 20 * np.log10(np.maximum(gain, 1e-30))
    return output, gain_db


def worst(rows, key, highest=False):
    """The row with the least value of key, or the greatest; a row without the key fails."""
    if not rows:
        raise CharError("no rows to choose from")
    for row in rows:
        if key not in row or not math.isfinite(row[key]):
            raise CharError(f"row {row.get('corner', '?')} has no finite {key}")
    return (max if highest else min)(rows, key=lambda row: row[key])


def spread(values):
    """Mean and sample sigma of at least two finite values."""
    values = list(values)
    if len(values) < 2:
        raise CharError(f"a spread needs two samples or more, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise CharError("a sample is not finite")
    return statistics.mean(values), statistics.stdev(values)


# runs

def cell_path(cell):
    return ROOT / "cells" / f"{cell}.spice"


def open_loop(cell, corner, folder, cells=None, currents=False, point="middle"):
    """Gain, UGF, current, input offset and swing of one OTA with its output held at a point of its window.

    point: middle, low or high, each with the reference that goes with it.
    currents: also the drain current of each device at the operating point.
    """
    settings = OTAS[cell]
    if point not in settings["points"]:
        raise CharError(f"unknown window point {point!r}, expected one of {', '.join(settings['points'])}")
    reference, target = settings["points"][point]
    deck = OPEN_LOOP.format(cell=cell, vdd=corner.vdd, load=LOAD, reference=reference, target=target)
    if currents:
        deck = deck.replace("\nop\n", "\nop\nshow m : id\n", 1)
    figures = simulate(deck, corner, folder, cells or [cell_path(cell)])
    require(figures, ["idd_ua", "offset_mv", "a0_db", "ugf_mhz"])
    low, high = swing(*transfer(Path(folder) / "transfer.txt"))
    row = {name: values[0] for name, values in figures.items()}
    row.update(cell=cell, corner=corner.name, point=point, process=corner.process, passives=corner.passives,
               temp=corner.temp, vdd=corner.vdd, swing_low=low / corner.vdd, swing_high=high / corner.vdd)
    window = settings["window"]
    row["covers_window"] = int(row["swing_low"] <= window[0] and row["swing_high"] >= window[1])
    if currents:
        row["currents"] = device_currents((Path(folder) / "run.log").read_text())
    return row


def offset_changes(rows, cold=-40, hot=125):
    """Offset change from cold to hot for each process, passive corner, supply and window point, largest first.

    Each change is also given as a share of frequency, at the period's sensitivity to alpha.
    """
    by_key = {}
    for row in rows:
        for name in ("offset_mv", "process", "vdd", "point", "temp"):
            if name not in row:
                raise CharError(f"row {row.get('corner', '?')} has no {name}")
        if not math.isfinite(row["offset_mv"]):
            raise CharError(f"row {row.get('corner', '?')} has no finite offset")
        key = (row["process"], row.get("passives", "typ"), row["vdd"], row["point"])
        offsets = by_key.setdefault(key, {})
        if row["temp"] in offsets:
            raise CharError(f"row {row.get('corner', '?')} ({row['point']}) is given twice")
        offsets[row["temp"]] = row["offset_mv"]
    changes = []
    for (process, passives, vdd, point), offsets in by_key.items():
        if cold not in offsets or hot not in offsets:
            raise CharError(f"{process} at {vdd:g} V, {point}: needs offsets at {cold:g} and {hot:g} C")
        change = offsets[hot] - offsets[cold]
        changes.append(dict(process=process, passives=passives, vdd=vdd, point=point, change_mv=change,
                            frequency_pct=100 * ALPHA_SENSITIVITY * abs(change) / (1000 * vdd)))
    if not changes:
        raise CharError("no rows to compare")
    return sorted(changes, key=lambda change: change["frequency_pct"], reverse=True)


def supply_ramp(cell, corner, folder, cells=None):
    """Output while en is low after a supply ramp, and supply current once en has risen."""
    reference = OTAS[cell]["points"]["middle"][0]
    deck = SUPPLY_RAMP.format(cell=cell, vdd=corner.vdd, load=LOAD, reference=reference,
                              ramp="10u", enable="30u", enable_edge="30.01u", held_at="29u", stop="60u")
    figures = simulate(deck, corner, folder, cells or [cell_path(cell)])
    require(figures, ["held_mv", "idd_ua"])
    return dict(cell=cell, corner=corner.name, held_mv=figures["held_mv"][0], idd_ua=figures["idd_ua"][0])


def parallel(tasks, jobs=JOBS):
    """Run (function, args) tasks, at most jobs at a time, in order."""
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
        return [future.result() for future in futures]


def matrix(supplies=(1.35, 1.65), temps=(-40, 27, 125), passives=("typ",)):
    """Every process corner at each temperature, supply and passive corner."""
    return [Corner(process, temp, vdd, passive) for process in PROCESSES for passive in passives
            for temp in temps for vdd in supplies]


# commands

def command_char(arguments):
    folder = Path(arguments.folder)
    nominal = Corner("tt", 27, 1.5)
    corners = matrix(passives=tuple(arguments.passives)) + [nominal]
    cells = arguments.cells
    tasks = [(open_loop, (cell, corner, folder / "char" / cell / point / corner.name, None, False, point))
             for cell in cells for point in ENDS for corner in corners]
    tasks += [(open_loop, (cell, nominal, folder / "char" / cell / "middle" / nominal.name, None, True))
              for cell in cells]
    rows = parallel(tasks, arguments.jobs)
    print("| cell | end | corner | A0 (dB) | UGF (MHz) | offset (mV) | swing (vdd) | current (uA) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['cell']} | {row['point']} | {row['corner']} | {row['a0_db']:.1f} | {row['ugf_mhz']:.1f} | "
              f"{row['offset_mv']:.2f} | {row['swing_low']:.3f} to {row['swing_high']:.3f} | {row['idd_ua']:.2f} |")
    print()
    failed = False
    for cell in cells:
        middle = next(row for row in rows if row["cell"] == cell and row["point"] == "middle")
        print(f"{cell}: drain currents at tt 27 C 1.5 V, mid-window (uA): "
              + ", ".join(f"{device} {current:.3f}" for device, current in sorted(middle["currents"].items())
                          if not device.startswith("D_")))
        print(f"{cell}: supply current at tt 27 C 1.5 V {middle['idd_ua']:.2f} uA, largest "
              + "{idd_ua:.2f} uA ({corner})".format(**worst([row for row in rows if row["cell"] == cell],
                                                            "idd_ua", highest=True)))
        for point in ENDS:
            own = [row for row in rows if row["cell"] == cell and row["point"] == point]
            typical = next(row for row in own if row["corner"] == nominal.name)
            gain, ugf = worst(own, "a0_db"), worst(own, "ugf_mhz")
            low, high = worst(own, "swing_low", highest=True), worst(own, "swing_high")
            offsets = [row["offset_mv"] for row in own]
            change = offset_changes([row for row in own if row is not typical])[0]
            print(f"{cell}, {point} end: at tt 27 C 1.5 V A0 {typical['a0_db']:.1f} dB, UGF {typical['ugf_mhz']:.1f} MHz, "
                  f"offset {typical['offset_mv']:.2f} mV; least A0 {gain['a0_db']:.1f} dB ({gain['corner']}), "
                  f"least UGF {ugf['ugf_mhz']:.1f} MHz ({ugf['corner']}); swing at least "
                  f"{low['swing_low']:.3f} ({low['corner']}) to {high['swing_high']:.3f} vdd ({high['corner']}); "
                  f"systematic offset {min(offsets):.2f} to {max(offsets):.2f} mV; largest change from -40 to 125 C "
                  f"{change['change_mv']:+.2f} mV ({change['process']}, {change['passives']} passives, {change['vdd']:g} V), "
                  f"{change['frequency_pct']:.2f} % of frequency")
            missed = [row["corner"] for row in own if not row["covers_window"]]
            if missed:
                failed = True
                print(f"{cell}, {point} end: the swing misses the threshold window at {', '.join(missed)}")
    return 1 if failed else 0


def command_offset(arguments):
    folder = Path(arguments.folder)
    seeds = range(arguments.first_seed, arguments.first_seed + arguments.samples)
    tasks = [(open_loop, (cell, Corner("tt", 27, 1.5, seed=seed), folder / "offset" / cell / f"s{seed}"))
             for cell in arguments.cells for seed in seeds]
    rows = parallel(tasks, arguments.jobs)
    for cell in arguments.cells:
        offsets = [row["offset_mv"] for row in rows if row["cell"] == cell]
        mean, sigma = spread(offsets)
        print(f"{cell}: {len(offsets)} samples (tt_mm, seeds {seeds[0]} to {seeds[-1]}), input offset mean "
              f"{mean:.3f} mV, sigma {sigma:.3f} mV, extremes {min(offsets):.2f} and {max(offsets):.2f} mV")
    return 0


def command_ramp(arguments):
    folder = Path(arguments.folder)
    corners = [Corner("tt", 27, 1.5), Corner("ss", -40, 1.35), Corner("sf", -40, 1.35),
               Corner("fs", 125, 1.65), Corner("ff", 125, 1.65)]
    tasks = [(supply_ramp, (cell, corner, folder / "ramp" / cell / corner.name)) for cell in arguments.cells for corner in corners]
    rows = parallel(tasks, arguments.jobs)
    for row in rows:
        print(f"{row['cell']} {row['corner']}: output with en low {row['held_mv']:.1f} mV, "
              f"supply current 30 us after en {row['idd_ua']:.2f} uA")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    char = commands.add_parser("char", help="open-loop gain, UGF, offset, swing and current over the corners")
    char.add_argument("--passives", nargs="+", default=["typ"], choices=PASSIVES)
    offset = commands.add_parser("offset", help="input offset over mismatch samples at tt")
    offset.add_argument("--samples", type=int, default=30)
    offset.add_argument("--first-seed", type=int, default=1)
    commands.add_parser("ramp", help="supply ramp from 0 V with en low, then en high")
    for command in (char, offset, commands.choices["ramp"]):
        command.add_argument("folder")
        command.add_argument("--cells", nargs="+", default=list(OTAS), choices=list(OTAS))
        command.add_argument("--jobs", type=int, default=JOBS)
    arguments = parser.parse_args(arguments)
    try:
        return {"char": command_char, "offset": command_offset, "ramp": command_ramp}[arguments.command](arguments)
    except CharError as error:
        print(f"ota_char: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
