"""Wiring capacitance balance of the extracted pairs, from the cells.spice of a pair bench run."""

import os
import re
import sys
from pathlib import Path

PORTS = ("ina", "inb", "outa", "outb", "tail", "bulk")
MEASURED = ("ina", "inb", "outa", "outb", "tail")
KINDS = ("out", "in", "tail")
KIND_WORDS = {"out": "output", "in": "input", "tail": "tail coupling"}

# Magic ends some parasitic cards with "**FLOATING". A double star after a blank is therefore read as a comment.
INLINE_COMMENT = re.compile(r";.*|(?:^|\s)\$.*|\s\*\*.*")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)
SCALES = (
    ("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
    ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18),
)
FEMTO = 1e-15


class CapError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise CapError(f"{text!r} is not a number")
    number, letters = float(match[1]), match[2].lower()
    if not letters:
        return number
    for suffix, scale in SCALES:
        if letters.startswith(suffix):
            return number * scale
    raise CapError(f"{text!r} has an unknown scale {letters!r}")


def cards(text):
    """Lines with continuations joined and comments dropped, each with its first line's number."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("*"):
            continue
        line = INLINE_COMMENT.sub("", line).strip()
        if not line:
            continue
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([number, line])
    return joined


def net(node):
    return node.split("__", 1)[0]


def pair_capacitors(text, where="cells.spice"):
    """{cell: [(net, net, farads)]} for every subcircuit with the pair's ports."""
    found = {}
    capacitors = None
    for number, line in cards(text):
        fields = line.split()
        keyword = fields[0].lower()

        if keyword == ".subckt":
            ports = [field.lower() for field in fields[2:] if "=" not in field and field.lower() != "params:"]
            capacitors = [] if len(fields) > 1 and tuple(ports) == PORTS else None
            if capacitors is not None:
                if fields[1] in found:
                    raise CapError(f"{where}:{number}: subcircuit {fields[1]} appears twice")
                found[fields[1]] = capacitors
            continue
        if keyword == ".ends":
            capacitors = None
            continue
        if capacitors is None or not keyword.startswith("c"):
            continue

        if len(fields) != 4:
            raise CapError(f"{where}:{number}: expected 'C<name> <node> <node> <value>', got {line!r}")
        try:
            farads = value(fields[3])
        except CapError as error:
            raise CapError(f"{where}:{number}: {error} in {line!r}") from None
        if farads < 0:
            raise CapError(f"{where}:{number}: negative capacitance in {line!r}")
        capacitors.append((net(fields[1].lower()), net(fields[2].lower()), farads))
    return found


def measure(capacitors):
    """Total capacitance of each measured net to all other nets, and each output's coupling to tail."""
    totals = dict.fromkeys(MEASURED, 0.0)
    couplings = {"outa": 0.0, "outb": 0.0}
    for first, second, farads in capacitors:
        if first == second:
            continue
        for own, other in ((first, second), (second, first)):
            if own in totals:
                totals[own] += farads
            if own in couplings and other == "tail":
                couplings[own] += farads
    return totals, couplings


def imbalance(first, second, mean):
    if mean <= 0:
        raise CapError(f"mean capacitance {mean:g} F is not positive")
    return 100 * (first - second) / mean


def cell_figures(name, capacitors):
    totals, couplings = measure(capacitors)
    missing = [node for node in MEASURED if totals[node] <= 0]
    if missing:
        raise CapError(f"{name}: no capacitance on {', '.join(missing)}")

    output_mean = (totals["outa"] + totals["outb"]) / 2
    input_mean = (totals["ina"] + totals["inb"]) / 2
    try:
        return {
            "totals": totals,
            "couplings": couplings,
            "out": imbalance(totals["outa"], totals["outb"], output_mean),
            "in": imbalance(totals["ina"], totals["inb"], input_mean),
            "tail": imbalance(couplings["outa"], couplings["outb"], output_mean),
        }
    except CapError as error:
        raise CapError(f"{name}: {error}") from None


def figures(path):
    """{cell: figures} and the worst (magnitude, cell, kind), from one cells.spice."""
    path = Path(path)
    if not path.is_file():
        raise CapError(f"{path} not found")
    cells = pair_capacitors(path.read_text(), path.name)
    if not cells:
        raise CapError(f"{path}: no subcircuit with the ports {' '.join(PORTS)}")

    results = {name: cell_figures(name, capacitors) for name, capacitors in cells.items()}

    # ties go to the earlier cell, then to output, input, tail
    worst = None
    for name, result in results.items():
        for kind in KINDS:
            if worst is None or abs(result[kind]) > worst[0]:
                worst = (abs(result[kind]), name, kind)
    return results, worst


def percent(number):
    # Round to 1e-4 %. A balanced pair's sums can differ in the last bit, and signoff takes a figure
    # such as 1e-14 for one that lost its unit's prefix.
    return f"{round(number, 4) + 0.0:.4f}"


def report(results, worst):
    lines = []
    for name, result in results.items():
        totals, couplings = result["totals"], result["couplings"]
        capacitances = ", ".join(f"{node} {totals[node] / FEMTO:.3f}" for node in ("outa", "outb", "ina", "inb"))
        tails = ", ".join(f"{node}-tail {couplings[node] / FEMTO:.3f}" for node in ("outa", "outb"))
        imbalances = ", ".join(f"{KIND_WORDS[kind]} {result[kind]:+.2f}" for kind in KINDS)
        lines.append(f"pair caps {name}: {capacitances}, {tails} fF; A minus B: {imbalances} %")
    for name, result in results.items():
        for kind in KINDS:
            lines.append(f"cap_{kind}_pct_{name} = {percent(result[kind])}")
    magnitude, name, kind = worst
    lines.append(f"worst cap imbalance: {name} {KIND_WORDS[kind]}")
    lines.append(f"cap_imbalance_pct = {percent(magnitude)}")
    return lines


def main(argv=None):
    if argv:
        print(f"usage: {Path(sys.argv[0]).name} (reads $SIGNOFF_DIR/cells.spice)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pair_caps: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        results, worst = figures(Path(folder) / "cells.spice")
    except (CapError, OSError, UnicodeDecodeError) as error:
        print(f"pair_caps: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(results, worst)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
