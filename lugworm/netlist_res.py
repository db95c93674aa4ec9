"""Schematic netlists of the interleaved resistor arrays, written from their parameters."""

import math
from string import ascii_uppercase

MODELS = {"high": "sky130_fd_pr__res_high_po", "xhigh": "sky130_fd_pr__res_xhigh_po"}
WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
MIN_LENGTH_UM = 0.51
REQUIRED = {"kind", "w", "l", "resistors", "units"}
OPTIONAL = {"pattern"}


def check_parameters(name, params):
    if not isinstance(name, str) or not name or any(character.isspace() for character in name):
        raise ValueError(f"cell name {name!r} must be one word")
    if not isinstance(params, dict):
        raise ValueError(f"{name}: parameters must be a dict, got {type(params).__name__}")
    if missing := REQUIRED - params.keys():
        raise ValueError(f"{name}: missing parameters {sorted(missing)}")
    if unknown := params.keys() - REQUIRED - OPTIONAL:
        raise ValueError(f"{name}: unknown parameters {sorted(unknown)}")

    if params["kind"] not in MODELS:
        raise ValueError(f"{name}: unknown resistor type {params['kind']!r}, expected one of {sorted(MODELS)}")
    for key in ("w", "l"):
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name}: {key}={value!r} must be a positive number of um")
    if not any(abs(params["w"] - width) < 1e-9 for width in WIDTHS_UM):
        raise ValueError(f"{name}: w={params['w']} um is not one of the kit's widths {WIDTHS_UM}")
    if params["l"] < MIN_LENGTH_UM:
        raise ValueError(f"{name}: l={params['l']} um is below the {MIN_LENGTH_UM} um minimum")

    for key, least in (("resistors", 2), ("units", 1)):
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise ValueError(f"{name}: {key}={value!r} must be a whole number of at least {least}")
    if params["resistors"] > len(ascii_uppercase):
        raise ValueError(f"{name}: resistors={params['resistors']} is more than {len(ascii_uppercase)}")

    letters = ascii_uppercase[:params["resistors"]]
    given = params.get("pattern")
    if given is not None and (not isinstance(given, str)
                              or sorted(given) != sorted(letters * params["units"])):
        raise ValueError(f"{name}: pattern {given!r} must hold each of {letters} exactly "
                         f"{params['units']} times")


def ports(resistors):
    return [f"{letter.lower()}{end}" for letter in ascii_uppercase[:resistors] for end in (1, 2)] + ["bulk"]


def model(params):
    width = next(width for width in WIDTHS_UM if abs(params["w"] - width) < 1e-9)
    return f"{MODELS[params['kind']]}_{width:.2f}".replace(".", "p")


def write_resarray(name, params):
    check_parameters(name, params)
    card = f"{model(params)} l={params['l']:g}"
    units = params["units"]
    lines = [
        f"* {name}: {params['resistors']} interleaved res_{params['kind']}_po resistors of "
        f"{units} units, w={params['w']:g} l={params['l']:g}, a dummy at each end",
        f".subckt {name} {' '.join(ports(params['resistors']))}",
        f"XDUMMY0 bulk bulk bulk {card}",
    ]

    # each resistor a series chain of units from x1 to x2
    for letter in ascii_uppercase[:params["resistors"]]:
        net = letter.lower()
        nodes = [f"{net}1", *(f"{net}_{j}" for j in range(1, units)), f"{net}2"]
        for j in range(units):
            lines.append(f"X{letter}{j} {nodes[j]} {nodes[j + 1]} bulk {card}")

    lines.append(f"XDUMMY1 bulk bulk bulk {card}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
