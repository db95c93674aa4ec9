"""Temperature drift of the poly timing resistors and the xhigh/high share that centres it."""

import argparse
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from lugworm import spice
from lugworm.sizing import choice

from lugworm.tech import KitError

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches/ideal/tc_resistor.sp"

REFERENCE_C = 27
SWEEP_C = (-40, 125, 1)
PROBE_UM = (1.0, 10.0)
AGREEMENT = 0.001
TIMEOUT_S = 120
MAX_ITERATIONS = 20
KINDS = ("xhigh", "high")
CARD_PREFIX = "card_tc__"


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    library: str
    sections: dict
    subcircuits: dict
    widths_um: dict
    min_length_um: float
    grid_um: float


KITS = {
    "sky130": Kit(
        library="sky130A/libs.tech/combined/sky130.lib.spice",
        # hh and ll move resistors and capacitors together, with typical transistors
        sections={"tt": "tt", "res_high": "hh", "res_low": "ll"},
        subcircuits={"xhigh": "sky130_fd_pr__res_xhigh_po", "high": "sky130_fd_pr__res_high_po"},
        widths_um={0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"},
        # least length of the kit's layout generator for both types
        min_length_um=0.5,
        grid_um=0.005,
    ),
}


def kit_named(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}, expected one of {sorted(KITS)}")
    return KITS[name]


@dataclass(frozen=True)
class Unit:
    kind: str
    width_um: float
    length_um: float

    def check(self, kit):
        if self.kind not in kit.subcircuits:
            raise ValueError(f"unknown resistor kind {self.kind!r}, expected one of {sorted(kit.subcircuits)}")
        if self.width_um not in kit.widths_um:
            raise ValueError(f"{self.kind}: width {self.width_um} um is not one of {sorted(kit.widths_um)}")
        length = self.length_um
        if isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length):
            raise ValueError(f"{self.kind}: length {length!r} is not a number of um")
        if length < kit.min_length_um:
            raise ValueError(f"{self.kind}: length {length} um is below the {kit.min_length_um} um minimum")

    def instance(self, name, plus, minus, kit, card_tc):
        self.check(kit)
        base = kit.subcircuits[self.kind]
        if card_tc and self.kind == "xhigh":
            return f"{name} {plus} {minus} 0 {CARD_PREFIX}{base} w={self.width_um} l={self.length_um}"
        return f"{name} {plus} {minus} 0 {base}_{kit.widths_um[self.width_um]} l={self.length_um}"


@dataclass(frozen=True)
class Table:
    celsius: tuple
    ohms: tuple

    def __post_init__(self):
        if len(self.celsius) != len(self.ohms) or len(self.celsius) < 3:
            raise ValueError(f"a table needs at least 3 points and one resistance for each, "
                             f"got {len(self.celsius)} and {len(self.ohms)}")
        if REFERENCE_C not in self.celsius:
            raise ValueError(f"table has no point at {REFERENCE_C} C")
        if any(later <= earlier for earlier, later in zip(self.celsius, self.celsius[1:])):
            raise ValueError("table temperatures do not rise")
        if not all(math.isfinite(ohms) and ohms > 0 for ohms in self.ohms):
            raise ValueError("table holds a resistance that is not a positive number")

    def reference(self):
        return self.ohms[self.celsius.index(REFERENCE_C)]

    def drift(self):
        return np.array(self.ohms) / self.reference() - 1

    def deviation(self):
        return float(np.abs(self.drift()).max())


@dataclass(frozen=True)
class Balance:
    share: float
    deviation: float


def largest_deviation(offset, slope, shares):
    worst = np.empty(len(shares))
    for start in range(0, len(shares), 2048):
        chunk = shares[start:start + 2048]
        worst[start:start + 2048] = np.abs(offset[None, :] + chunk[:, None] * slope[None, :]).max(axis=1)
    return worst


def minimax_share(xhigh, high):
    """Share of xhigh in the series resistance that gives the least largest drift from 27 C."""
    if xhigh.celsius != high.celsius:
        raise ValueError("the two tables are at different temperatures")
    offset = high.drift()
    slope = xhigh.drift() - offset

    # The largest drift is convex and piecewise linear in the share, so its least value
    # lies at an end of [0, 1] or where two of the lines +-(offset + share*slope) cross.
    offsets = np.concatenate([offset, -offset])
    slopes = np.concatenate([slope, -slope])
    rise = slopes[:, None] - slopes[None, :]
    crossing = rise != 0
    shares = (offsets[None, :] - offsets[:, None])[crossing] / rise[crossing]
    shares = np.unique(np.concatenate([[0.0, 1.0], shares[(shares > 0) & (shares < 1)]]))

    worst = largest_deviation(offset, slope, shares)
    least = worst.min()
    best = shares[worst <= least * (1 + 1e-9) + 1e-15]
    if best.max() - best.min() > 1e-6:
        raise ValueError(f"every share from {best.min():.6f} to {best.max():.6f} gives the least drift")
    return Balance(float(shares[np.argmin(worst)]), float(least))


def coefficients(table):
    """First- and second-order coefficients about 27 C, per K and per K squared."""
    celsius = np.array(table.celsius, dtype=float) - REFERENCE_C
    second, first, _ = np.polyfit(celsius, table.drift(), 2)
    return float(first), float(second)


def composed(tables, counts):
    celsius = tables[0].celsius
    if any(table.celsius != celsius for table in tables):
        raise ValueError("the tables are at different temperatures")
    ohms = sum(count * np.array(table.ohms) for table, count in zip(tables, counts))
    return Table(celsius, tuple(float(value) for value in ohms))


def agree(predicted, simulated, limit=AGREEMENT):
    if not abs(predicted - simulated) <= limit:
        raise SimulationError(f"composed resistor drifts {100 * simulated:.3f} %, "
                              f"the unit tables predict {100 * predicted:.3f} %")


# ngspice

def sweep_celsius(sweep):
    first, last, step = sweep
    return tuple(range(first, last + 1, step))


def kit_subcircuit(library, section, name):
    text = library.read_text()
    body = re.search(rf"(?ms)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text)
    if body is None:
        raise KitError(f"no section {section} in {library}")
    for include in re.findall(r'(?mi)^\.include\s+"?([^"\s]+)"?', body[1]):
        path = library.parent / include
        if not path.is_file():
            raise KitError(f"{library} includes {include}, which does not exist")
        found = re.search(rf"(?msi)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", path.read_text())
        if found:
            return found[0]
    raise KitError(f"no subcircuit {name} in section {section} of {library}")


def with_card_tc(text, name):
    """The subcircuit renamed, with the model card's tc1 and tc2 written into every resistor whose value
    depends on node voltages. ngspice turns such a resistor into a behavioural source and drops the
    coefficients of its model."""
    cards = {}
    for model, parameters in re.findall(r"(?mi)^\.model\s+(\w+)\s+r\b(.*)$", text):
        values = dict(re.findall(r"(?i)\b(tc1|tc2|tnom)\s*=\s*(\{[^}]*\}|[^\s{}]+)", parameters))
        values = {key.lower(): value.strip("{}") for key, value in values.items()}
        if "tc1" in values or "tc2" in values:
            cards[model.lower()] = (values.get("tc1", "0"), values.get("tc2", "0"), values.get("tnom", "27"))

    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])

    lines, patched = [], 0
    for group in groups:
        joined = " ".join(part.split(";")[0].lstrip("+") for part in group)
        element = re.match(r"(?i)\s*(r\w*)\s+(\S+)\s+(\S+)\s+(\w+)\s+r\s*=\s*\{(.*)\}\s*$", joined)
        if element and "v(" in element[5].replace(" ", "").lower() and element[4].lower() in cards:
            if "temper" in element[5].lower():
                raise KitError(f"{name}: {element[1]} already depends on temperature")
            tc1, tc2, tnom = cards[element[4].lower()]
            factor = f"(1+({tc1})*(temper-{tnom})+({tc2})*(temper-{tnom})**2)"
            lines.append(f"{element[1]} {element[2]} {element[3]} r = {{({element[5]})*{factor}}}")
            patched += 1
        else:
            lines.extend(group)
    if not patched:
        raise KitError(f"{name} has no voltage-dependent resistor with a temperature coefficient")

    text = "\n".join(lines)
    text = re.sub(rf"(?mi)^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{CARD_PREFIX}{name}", text)
    return re.sub(rf"(?mi)^(\.ends\s+){re.escape(name)}\b", rf"\g<1>{CARD_PREFIX}{name}", text)


def write_deck(strings, library, section, kit, card_tc, sweep):
    lines, names, resistances = [], [], []
    for index, units in enumerate(strings):
        if not units:
            raise ValueError(f"resistor string {index} is empty")
        lines.append(f"v{index} s{index}_0 0 {{test_volts}}")
        for position, unit in enumerate(units):
            minus = "0" if position == len(units) - 1 else f"s{index}_{position + 1}"
            lines.append(unit.instance(f"x{index}_{position}", f"s{index}_{position}", minus, kit, card_tc))
        names.append(f"r{index}")
        resistances.append(f"let r{index} = -v(s{index}_0)/i(v{index})")

    definitions = ""
    if card_tc:
        name = kit.subcircuits["xhigh"]
        definitions = with_card_tc(kit_subcircuit(library, section, name), name)

    first, last, step = sweep
    return Template(DECK.read_text()).substitute(
        library=library, section=section, definitions=definitions, strings="\n".join(lines),
        first=first, last=last, step=step, resistances="\n".join(resistances), names=" ".join(names))


def read_tables(path, count, celsius):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no table at {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = ["temp-sweep", *(f"r{index}" for index in range(count))]
    if not rows or rows[0] != header:
        raise SimulationError(f"{path}: header {' '.join(rows[0]) if rows else '(empty file)'!r}, "
                              f"expected {' '.join(header)!r}")
    if len(rows) - 1 != len(celsius):
        raise SimulationError(f"{path}: {len(rows) - 1} rows, expected {len(celsius)}")

    values = []
    for number, row in enumerate(rows[1:], 2):
        try:
            numbers = [float(field) for field in row]
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number in {' '.join(row)!r}") from None
        if len(numbers) != count + 1 or not all(map(math.isfinite, numbers)):
            raise SimulationError(f"{path}:{number}: expected {count + 1} finite numbers, got {' '.join(row)!r}")
        values.append(numbers)
    data = np.array(values)

    if np.abs(data[:, 0] - np.array(celsius)).max() > 1e-6:
        raise SimulationError(f"{path}: temperatures do not follow the sweep {celsius[0]} to {celsius[-1]} C")
    if (data[:, 1:] <= 0).any():
        raise SimulationError(f"{path}: a resistance is not positive")
    return [Table(tuple(celsius), tuple(float(value) for value in data[:, index + 1])) for index in range(count)]


def simulate(strings, corner, folder, kit="sky130", card_tc=False, sweep=SWEEP_C):
    """R(T) of each series string of units, from a run of its own under folder."""
    spec = kit_named(kit)
    if not strings:
        raise ValueError("no resistor string to simulate")
    if corner not in spec.sections:
        raise ValueError(f"unknown corner {corner!r}, expected one of {sorted(spec.sections)}")
    library = spice.library(KitError, spec.library)
    deck = write_deck(strings, library, spec.sections[corner], spec, card_tc, sweep)

    Path(folder).mkdir(parents=True, exist_ok=True)
    run = Path(tempfile.mkdtemp(prefix=f"tc_{corner}_", dir=folder))
    log = spice.run(run, deck, SimulationError, TIMEOUT_S, init=spice.KIT + "set rndseed=1\n")
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|warning from checkvalid)", line, re.I)]
    if errors:
        raise SimulationError(f"ngspice reported errors in {run}:\n" + "\n".join(errors))
    return read_tables(run / "tables.txt", len(strings), sweep_celsius(sweep))


# sizing

@dataclass(frozen=True)
class Line:
    """R(T) = head + slope * drawn length, for one kind at one width."""
    kind: str
    width_um: float
    celsius: tuple
    head: tuple
    slope: tuple

    def table(self, length_um):
        return Table(self.celsius, tuple(float(h + s * length_um) for h, s in zip(self.head, self.slope)))

    def at_reference(self):
        index = self.celsius.index(REFERENCE_C)
        return self.head[index], self.slope[index]

    def length_for(self, ohms, kit):
        head, slope = self.at_reference()
        if not slope > 0:
            raise ValueError(f"{self.kind}: resistance does not grow with length")
        length = round(round((ohms - head) / slope / kit.grid_um) * kit.grid_um, 6)
        if length < kit.min_length_um:
            raise ValueError(f"{self.kind}: {ohms:.0f} ohm needs {length} um, below the "
                             f"{kit.min_length_um} um minimum")
        return length


def probe(width_um, corner, folder, kit="sky130", card_tc=False):
    """Straight-line R(T, L) of each kind, from units at two lengths."""
    units = [Unit(kind, width_um, length) for kind in KINDS for length in PROBE_UM]
    tables = simulate([[unit] for unit in units], corner, folder, kit, card_tc)
    short, long = PROBE_UM
    lines = {}
    for index, kind in enumerate(KINDS):
        at_short, at_long = (np.array(table.ohms) for table in tables[2 * index:2 * index + 2])
        slope = (at_long - at_short) / (long - short)
        head = at_short - slope * short
        lines[kind] = Line(kind, width_um, tables[0].celsius, tuple(map(float, head)), tuple(map(float, slope)))
    return lines


@dataclass(frozen=True)
class Design:
    name: str
    target_ohms: float
    xhigh: Unit
    xhigh_count: int
    high: Unit
    high_count: int

    def units(self):
        return [self.xhigh] * self.xhigh_count + [self.high] * self.high_count


def size(name, target_ohms, xhigh_count, high_count, lines, kit="sky130"):
    """Unit lengths that meet target_ohms at 27 C with the minimax share of xhigh at those lengths."""
    spec = kit_named(kit)
    counts = {"xhigh": xhigh_count, "high": high_count}
    for kind, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"{name}: {kind} count {count!r} must be a positive integer")

    # Snapped lengths can swap between two neighbouring grid points; either is taken.
    lengths = {kind: PROBE_UM[1] for kind in KINDS}
    seen = []
    for _ in range(MAX_ITERATIONS):
        balance = minimax_share(lines["xhigh"].table(lengths["xhigh"]), lines["high"].table(lengths["high"]))
        shares = {"xhigh": balance.share, "high": 1 - balance.share}
        settled = {kind: lines[kind].length_for(shares[kind] * target_ohms / counts[kind], spec) for kind in KINDS}
        if settled == lengths or settled in seen:
            lengths = settled
            break
        seen.append(lengths)
        lengths = settled
    else:
        raise ValueError(f"{name}: unit lengths did not settle in {MAX_ITERATIONS} steps")

    return Design(name, target_ohms, Unit("xhigh", lines["xhigh"].width_um, lengths["xhigh"]), xhigh_count,
                  Unit("high", lines["high"].width_um, lengths["high"]), high_count)


@dataclass(frozen=True)
class Figures:
    corner: str
    ohms: float
    share: float
    deviation: float
    best: Balance
    composed_deviation: float


def evaluate(designs, corner, folder, kit="sky130", card_tc=False):
    """Drift of each design from its unit tables, and from a second run of the whole string."""
    units = list(dict.fromkeys(unit for design in designs for unit in (design.xhigh, design.high)))
    tables = dict(zip(units, simulate([[unit] for unit in units], corner, folder, kit, card_tc)))
    strings = simulate([design.units() for design in designs], corner, folder, kit, card_tc)

    figures = []
    for design, string in zip(designs, strings):
        xhigh, high = tables[design.xhigh], tables[design.high]
        predicted = composed([xhigh, high], [design.xhigh_count, design.high_count])
        agree(predicted.deviation(), string.deviation())
        share = design.xhigh_count * xhigh.reference() / predicted.reference()
        figures.append(Figures(corner, predicted.reference(), share, predicted.deviation(),
                               minimax_share(xhigh, high), string.deviation()))
    return figures, tables


# command line

def resistor_argument(text):
    match = re.fullmatch(r"(\w+)=([0-9.eE+]+):(\d+):(\d+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"expected NAME=OHMS:XHIGH_UNITS:HIGH_UNITS, got {text!r}")
    return match[1], float(match[2]), int(match[3]), int(match[4])


def unit_rows(corner, model, lines, tables):
    rows = []
    for unit, table in tables.items():
        head, slope = lines[unit.kind].at_reference()
        first, second = coefficients(table)
        body_first, body_second = coefficients(Table(lines[unit.kind].celsius, lines[unit.kind].slope))
        rows.append(f"{corner:9} {model:5} {unit.kind:6} {unit.length_um:7.3f} {table.reference():9.1f} "
                    f"{slope * unit.width_um:7.1f} {100 * head / table.reference():7.2f} {1e6 * first:8.1f} "
                    f"{1e6 * second:7.3f} {1e6 * body_first:8.1f} {1e6 * body_second:7.3f}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lugworm.sizing.tc",
                                     description="Size xhigh/high timing resistors for least drift over temperature.")
    parser.add_argument("folder", type=Path, help="folder for the ngspice runs")
    parser.add_argument("--resistor", type=resistor_argument, action="append",
                        metavar="NAME=OHMS:XHIGH_UNITS:HIGH_UNITS",
                        help="default: R1 and R2 of the chosen timing core")
    parser.add_argument("--width", type=float, default=1.41, help="drawn width of every unit, um")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corners", nargs="+", default=["tt", "res_high", "res_low"])
    parser.add_argument("--card-tc", action="store_true",
                        help="size with the xhigh body coefficients of the model card, which ngspice drops")
    args = parser.parse_args(argv)
    if not args.resistor:
        core = choice.core()
        args.resistor = [("R1", core.r1, *choice.R1_UNITS), ("R2", core.r2, *choice.R2_UNITS)]

    # Both models are evaluated whichever sizes, since they disagree on the xhigh body.
    models = {"kit": False, "card": True}
    try:
        lines = probe(args.width, "tt", args.folder, args.kit, args.card_tc)
        designs = [size(name, ohms, xhigh, high, lines, args.kit) for name, ohms, xhigh, high in args.resistor]
        drift_rows, unit_table_rows = [], []
        for corner in args.corners:
            for model, card_tc in models.items():
                corner_lines = probe(args.width, corner, args.folder, args.kit, card_tc)
                figures, tables = evaluate(designs, corner, args.folder, args.kit, card_tc)
                for design, figure in zip(designs, figures):
                    drift_rows.append(
                        f"{design.name:5} {corner:9} {model:5} {figure.ohms:9.1f} {figure.share:7.4f} "
                        f"{100 * figure.deviation:7.4f} {figure.best.share:7.4f} {100 * figure.best.deviation:7.4f} "
                        f"{100 * figure.composed_deviation:8.4f}")
                unit_table_rows += unit_rows(corner, model, corner_lines, tables)
    except (KitError, SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"sized at tt with the {'card' if args.card_tc else 'kit'} model")
    for design in designs:
        print(f"{design.name}: {design.target_ohms:.0f} ohm = {design.xhigh_count} x res_xhigh_po "
              f"{design.xhigh.width_um}/{design.xhigh.length_um} + {design.high_count} x res_high_po "
              f"{design.high.width_um}/{design.high.length_um}")
    print(f"\n{'name':5} {'corner':9} {'model':5} {'R27 ohm':>9} {'share':>7} {'drift%':>7} "
          f"{'best':>7} {'best%':>7} {'string%':>8}")
    print("\n".join(drift_rows))
    print(f"\n{'corner':9} {'model':5} {'kind':6} {'L um':>7} {'R27 ohm':>9} {'ohm/sq':>7} {'fixed%':>7} "
          f"{'tc1':>8} {'tc2':>7} {'body1':>8} {'body2':>7}")
    print("\n".join(unit_table_rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
