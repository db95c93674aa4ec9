"""Common-centroid differential pair with dummies and a guard ring."""

from lugworm.primitives.row import RowSpec, build_row
from lugworm.tech import nm

PORTS = ["ina", "inb", "outa", "outb", "tail", "bulk"]


def pattern(units):
    """Unit order of the row, ABBA repeated."""
    if units < 2 or units % 2:
        raise ValueError(f"a common-centroid pair needs an even unit count of 2 or more, not {units}")
    return "ABBA" * (units // 2)


def spec(flavour, w, l, units):
    if w <= 0 or l <= 0:
        raise ValueError("w and l must be positive")
    order = pattern(units)
    gates = ["bulk"]
    sd = ["tail", "tail"]
    for unit in order:
        gate = "ina" if unit == "A" else "inb"
        drain = "outa" if unit == "A" else "outb"
        gates += [gate, gate]
        sd += [drain, "tail"]
    gates.append("bulk")
    sd.append("tail")
    return RowSpec(flavour, nm(w), nm(l), gates, sd, below=["tail", "outa", "outb"],
                   above=["ina", "inb"], members={"A": "outa", "B": "outb"})


def layout(name, flavour, w, l, units):
    return build_row(name, spec(flavour, w, l, units), PORTS)
