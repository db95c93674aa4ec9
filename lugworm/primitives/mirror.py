"""Current mirror with the diode at the centre, dummies and a guard ring."""

from lugworm.primitives.row import RowSpec, build_row, unit_nets
from lugworm.tech import nm

PORTS = ["in", "out", "src", "bulk"]


def pattern(diode_units, out_units):
    if diode_units < 1:
        raise ValueError(f"a mirror needs at least one diode unit, not {diode_units}")
    if out_units < 2 or out_units % 2:
        raise ValueError(f"output units are split to both sides of the diode, so their count "
                         f"must be even and 2 or more, not {out_units}")
    side = "O" * (out_units // 2)
    return side + "D" * diode_units + side


def spec(flavour, w, l, diode_units, out_units):
    if w <= 0 or l <= 0:
        raise ValueError("w and l must be positive")
    gates, sd, letters = unit_nets(pattern(diode_units, out_units), drains={"D": "in", "O": "out"},
                                   gates={"D": "in", "O": "in"}, source="src", off="src")
    return RowSpec(flavour, nm(w), nm(l), gates, sd, below=["src", "in", "out"],
                   above=["in", "src"], members={"D": "in", "O": "out"}, letters=letters)


def layout(name, flavour, w, l, diode_units, out_units):
    return build_row(name, spec(flavour, w, l, diode_units, out_units), PORTS)
