"""Common-centroid differential pair with dummies and a guard ring."""

from itertools import product

from lugworm.primitives.row import RowSpec, build_row, unit_nets
from lugworm.tech import nm

PORTS = ["ina", "inb", "outa", "outb", "tail", "bulk"]
MOST_UNITS = 16


def pattern(units):
    """Unit order of the row for units per device.

    The row reads the same from the right with A and B exchanged, the centroids of A and B
    meet with the separating gates counted in, and each member holds one row end. Such an
    order exists only for a multiple of 4 units. Among them the one with the fewest changes
    between A and B is taken, which needs the fewest separating gates.
    """
    if isinstance(units, bool) or not isinstance(units, int):
        raise ValueError(f"units={units!r} must be a whole number")
    if units < 4 or units % 4:
        raise ValueError(f"a pair needs a multiple of 4 units per device, not {units}: for other "
                         f"counts no common-centroid order gives each device one row end")
    if units > MOST_UNITS:
        raise ValueError(f"units={units} is over the {MOST_UNITS} this generator searches")
    length = 2 * units
    best = None
    for picks in product((False, True), repeat=units - 1):
        order = ["A"] + [None] * (length - 2) + ["B"]
        for index, low in enumerate(picks, 1):
            order[index] = "A" if low else "B"
            order[length - 1 - index] = "B" if low else "A"
        text = "".join(order)
        if not centred(text):
            continue
        changes = sum(1 for index in range(1, length) if text[index] != text[index - 1])
        if best is None or (changes, text) < best:
            best = (changes, text)
    return best[1]


def centred(order):
    """Whether A and B share a centroid, in gate pitches, one separating gate at each change."""
    x, moments = 0, {"A": 0, "B": 0}
    for index, unit in enumerate(order):
        if index and unit != order[index - 1]:
            x += 1
        moments[unit] += x + 1
        x += 2
    return moments["A"] == moments["B"]


def spec(flavour, w, l, units):
    if w <= 0 or l <= 0:
        raise ValueError("w and l must be positive")
    gates, sd, letters = unit_nets(pattern(units), drains={"A": "outa", "B": "outb"},
                                   gates={"A": "ina", "B": "inb"}, source="tail", off="bulk")
    return RowSpec(flavour, nm(w), nm(l), gates, sd, below=["tail", "outa", "outb"],
                   above=["ina", "inb"], members={"A": "outa", "B": "outb"}, letters=letters,
                   twisted=[("outa", "outb"), ("ina", "inb")])


def layout(name, flavour, w, l, units):
    return build_row(name, spec(flavour, w, l, units), PORTS)
