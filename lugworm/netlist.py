"""Schematic netlists of the primitive cells, written from their parameters."""

import math
import sys
from pathlib import Path

from lugworm import netlist_cap, netlist_res
from lugworm.cells import CAPARRAYS, MIRRORS, PAIRS, PORTS, RESARRAYS, RINGS
from lugworm.primitives import mirror, pair

MODELS = {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8_lvt"}
MIN_LENGTH_UM = 0.35
MIN_WIDTH_UM = 0.42

SIZES = {"pair": ("units",), "mirror": ("diode_units", "out_units")}

# drain, gate, source of each unit's fingers, and the gate of dummies and separators
DEVICES = {
    "pair": {"A": ("outa", "ina", "tail"), "B": ("outb", "inb", "tail")},
    "mirror": {"D": ("in", "in", "src"), "O": ("out", "in", "src")},
}
OFF = {"pair": "bulk", "mirror": "src"}


def check_parameters(name, kind, params):
    if kind not in SIZES:
        raise ValueError(f"{name}: unknown kind {kind!r}, expected one of {sorted(SIZES)}")
    if not isinstance(name, str) or not name or any(character.isspace() for character in name):
        raise ValueError(f"cell name {name!r} must be one word")
    if not isinstance(params, dict):
        raise ValueError(f"{name}: parameters must be a dict, got {type(params).__name__}")

    expected = {"flavour", "w", "l", *SIZES[kind]}
    if missing := expected - params.keys():
        raise ValueError(f"{name}: missing parameters {sorted(missing)}")
    if unknown := params.keys() - expected:
        raise ValueError(f"{name}: unknown parameters {sorted(unknown)}")

    if params["flavour"] not in MODELS:
        raise ValueError(f"{name}: unknown flavour {params['flavour']!r}, expected one of {sorted(MODELS)}")

    for key in ("w", "l"):
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name}: {key}={value!r} must be a positive number of um")
    if params["l"] < MIN_LENGTH_UM:
        raise ValueError(f"{name}: l={params['l']} um is below the {MIN_LENGTH_UM} um minimum")
    if params["w"] < MIN_WIDTH_UM:
        raise ValueError(f"{name}: w={params['w']} um is below the {MIN_WIDTH_UM} um minimum")

    for key in SIZES[kind]:
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
            raise ValueError(f"{name}: {key}={value!r} must be a positive whole number")

    try:
        order(kind, params)
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None


def order(kind, params):
    if kind == "pair":
        return pair.pattern(params["units"])
    return mirror.pattern(params["diode_units"], params["out_units"])


def row(kind, params):
    """Drain, gate and source of every finger, left to right, dummies and separators included."""
    units = order(kind, params)
    drain = {letter: device[0] for letter, device in DEVICES[kind].items()}
    off = OFF[kind]
    devices = [("DUMMY", (drain[units[0]], off, drain[units[0]]))]
    for index, letter in enumerate(units):
        if index and letter != units[index - 1]:
            devices.append(("SEP", (drain[units[index - 1]], off, drain[letter])))
        devices += [(letter, DEVICES[kind][letter])] * 2
    devices.append(("DUMMY", (drain[units[-1]], off, drain[units[-1]])))
    return devices


def number(value):
    return f"{value:g}"


def write_schematic(name, kind, params):
    check_parameters(name, kind, params)
    model = MODELS[params["flavour"]]
    sizes = f"w={number(params['w'])} l={number(params['l'])}"
    counts = {}
    lines = [
        f"* {name}: {kind}, {params['flavour']} flavour, {sizes}, "
        + ", ".join(f"{key}={params[key]}" for key in SIZES[kind]),
        f".subckt {name} {' '.join(PORTS[kind])}",
    ]

    # one instance per finger, in row order
    for letter, (drain, gate, source) in row(kind, params):
        index = counts.get(letter, 0)
        counts[letter] = index + 1
        lines.append(f"X{letter}{index} {drain} {gate} {source} bulk {model} {sizes}")

    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write_ring(name, params):
    """A guard ring with its witness transistor, whose body is the ring."""
    kind = params.get("kind")
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"{name}: unknown ring kind {kind!r}")
    model = MODELS["n" if kind == "ptap" else "p"]
    return (f"* {name}: {kind} guard ring around a witness transistor\n"
            f".subckt {name} {' '.join(PORTS['ring'])}\n"
            f"XWITNESS d g s bulk {model} w=1 l=0.35\n"
            f".ends {name}\n")


def netlists():
    """(cell name, netlist text) of every primitive."""
    for kind, table in (("pair", PAIRS), ("mirror", MIRRORS)):
        for name, params in table.items():
            yield name, write_schematic(name, kind, params)
    for name, params in RINGS.items():
        yield name, write_ring(name, params)
    for name, params in RESARRAYS.items():
        yield name, netlist_res.write_resarray(name, params)
    for name, params in CAPARRAYS.items():
        yield name, netlist_cap.write_caparray(name, params)


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in netlists():
        path = folder / f"{name}.spice"
        path.write_text(text)
        written.append(path)
    return written


def main(arguments):
    if len(arguments) != 1:
        print("usage: python -m lugworm.netlist FOLDER", file=sys.stderr)
        return 2
    for path in write_all(arguments[0]):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
