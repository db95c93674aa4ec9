"""Schematic netlists of the MiM unit-capacitor arrays, written from their parameters."""

import math

MODEL = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ["ta", "tb", "bot", "bulk"]
TOPS = {"A": "ta", "B": "tb"}
SIDE_RANGE_UM = (2.0, 30.0)  # the kit's cap_mim_m3_1 device generator


def check_parameters(name, params):
    if not isinstance(name, str) or not name or any(character.isspace() for character in name):
        raise ValueError(f"cell name {name!r} must be one word")
    if not isinstance(params, dict):
        raise ValueError(f"{name}: parameters must be a dict, got {type(params).__name__}")
    expected = {"side", "columns", "rows"}
    if missing := expected - params.keys():
        raise ValueError(f"{name}: missing parameters {sorted(missing)}")
    if unknown := params.keys() - expected:
        raise ValueError(f"{name}: unknown parameters {sorted(unknown)}")

    side, columns, rows = params["side"], params["columns"], params["rows"]
    if isinstance(side, bool) or not isinstance(side, (int, float)) or not math.isfinite(side):
        raise ValueError(f"{name}: side={side!r} must be a number of um")
    if not SIDE_RANGE_UM[0] <= side <= SIDE_RANGE_UM[1]:
        raise ValueError(f"{name}: side={side} um is outside {SIDE_RANGE_UM[0]} to {SIDE_RANGE_UM[1]} um")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise ValueError(f"{name}: rows={rows!r} must be a whole number of 1 or more")
    if not isinstance(columns, str) or set(columns) != set(TOPS):
        raise ValueError(f"{name}: columns={columns!r} must use exactly the groups {sorted(TOPS)}")


def units(params):
    """Top-plate net of every unit, row by row from the bottom, the dummy ring included."""
    width = len(params["columns"]) + 2
    nets = ["bot"] * width
    for _ in range(params["rows"]):
        nets += ["bot", *(TOPS[letter] for letter in params["columns"]), "bot"]
    return nets + ["bot"] * width


def number(value):
    return f"{value:g}"


def write_caparray(name, params):
    check_parameters(name, params)
    size = f"w={number(params['side'])} l={number(params['side'])}"
    counts = {}
    lines = [
        f"* {name}: MiM array, {size}, columns {params['columns']}, {params['rows']} rows, dummy ring",
        f".subckt {name} {' '.join(PORTS)}",
    ]
    for top in units(params):
        prefix = {"ta": "A", "tb": "B", "bot": "D"}[top]
        index = counts.get(prefix, 0)
        counts[prefix] = index + 1
        lines.append(f"X{prefix}{index} {top} bot {MODEL} {size}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
