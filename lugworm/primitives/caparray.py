"""MiM unit-capacitor array: two groups interleaved by column, a dummy ring and a P-tap guard ring."""

import math
from fractions import Fraction

from laygo2.object.database import Design
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Rect

from lugworm.groups import Group
from lugworm.primitives import rings
from lugworm.primitives.row import label
from lugworm.tech import snap
from lugworm.tech import templates as T

PORTS = ["ta", "tb", "bot", "bulk"]
GROUPS = {"A": "ta", "B": "tb"}

# side in um, columns left to right (every active row repeats them), active rows

GAP = 1000  # capm to capm
SHIELD = T.MIM_CUT + 2 * T.MIM_M4_ENC
SHEET_MARGIN = 700  # met3 past the outer capm edges, enough for the outer shields' via3
BAR = 400  # met4 bar that joins the trunks of a group
BAR_GAP = 500  # sheet edge to bar
RING_GAP = 1000


def check(side, columns, rows):
    """Refuse a parameter set before anything is drawn."""
    if isinstance(side, bool) or not isinstance(side, (int, float)) or not math.isfinite(side):
        raise ValueError(f"side={side!r} must be a number of um")
    side_nm = snap(side * 1000)
    if abs(side_nm - side * 1000) > 1e-6 or side_nm % T.MIM_GRID:
        raise ValueError(f"side={side} um must be a multiple of {T.MIM_GRID} nm")
    if not T.MIM_MIN_SIDE <= side_nm <= T.MIM_MAX_SIDE:
        raise ValueError(f"side={side} um is outside the kit's cap_mim_m3_1 range of "
                         f"{T.MIM_MIN_SIDE / 1000:g} to {T.MIM_MAX_SIDE / 1000:g} um")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise ValueError(f"rows={rows!r} must be a whole number of 1 or more")
    if not isinstance(columns, str) or not columns:
        raise ValueError(f"columns={columns!r} must be a string of group letters")
    if set(columns) != set(GROUPS):
        raise ValueError(f"columns={columns!r} must use exactly the groups {sorted(GROUPS)}")
    centroids = {letter: centroid(columns, letter) for letter in GROUPS}
    if len(set(centroids.values())) != 1:
        raise ValueError(f"columns={columns!r} is not common-centroid: column centroids "
                         + ", ".join(f"{letter} {float(value):g}" for letter, value in centroids.items()))
    return side_nm


def centroid(columns, letter):
    indices = [index for index, unit in enumerate(columns) if unit == letter]
    return Fraction(sum(indices), len(indices))


def description_rows(columns, rows):
    """Unit letters of every array row, bottom row first, dummies as "-"."""
    edge = "-" * (len(columns) + 2)
    return [edge, *[f"-{columns}-"] * rows, edge]


def bar_spans(columns, pitch):
    """Half-length of each group's bar, in proportion to its column count.

    Every bar is centred on the array. The bar of the group that spreads widest for its
    column count just reaches its outer columns, and the others are stretched to the same
    length per column, so the bars add the same wiring per unit to every group.
    """
    middle = Fraction(len(columns) - 1, 2)
    counts = {letter: columns.count(letter) for letter in GROUPS}
    reach = max(2 * max(abs(index - middle) for index, unit in enumerate(columns) if unit == letter)
                / counts[letter] for letter in GROUPS)
    return {letter: snap(float(reach * counts[letter] * pitch / 2)) for letter in GROUPS}


def layout(name, side, columns, rows):
    side_nm = check(side, columns, rows)
    top = T.MimUnit(side_nm, "top")
    dummy = T.MimUnit(side_nm, "dummy")
    pitch = side_nm + GAP
    ncols = len(columns) + 2
    nrows = rows + 2
    span_x = ncols * pitch - GAP
    span_y = nrows * pitch - GAP

    # plan, from the ring inwards
    sheet_x0 = T.TAP + RING_GAP
    array_x = sheet_x0 + SHEET_MARGIN
    bar_b = T.TAP + RING_GAP
    sheet_y0 = bar_b + BAR + BAR_GAP
    array_y = sheet_y0 + SHEET_MARGIN
    sheet_x1 = array_x + span_x + SHEET_MARGIN
    sheet_y1 = array_y + span_y + SHEET_MARGIN
    bar_a = sheet_y1 + BAR_GAP
    width = sheet_x1 + RING_GAP + T.TAP
    height = bar_a + BAR + RING_GAP + T.TAP

    dsn = Design(name=name, libname="lugworm")

    # units on their placement grid, dummies all round
    place = PlacementGrid(
        name="mim",
        vgrid=OneDimGrid(name="mim_x", scope=[0, pitch], elements=[array_x % pitch]),
        hgrid=OneDimGrid(name="mim_y", scope=[0, pitch], elements=[array_y % pitch]))
    letters = description_rows(columns, rows)
    for j, row in enumerate(letters):
        for i, letter in enumerate(row):
            kind = "dummy" if letter == "-" else "top"
            unit = T.mim_unit.generate(name=f"unit_{i}_{j}", params=dict(side=side_nm, kind=kind))
            dsn.place(inst=unit, grid=place, mn=[array_x // pitch + i, array_y // pitch + j])

    def box(x0, y0, x1, y1, layer, name):
        dsn.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], name=name))

    # common bottom plate
    box(sheet_x0, sheet_y0, sheet_x1, sheet_y1, "met3", "sheet")

    # A met4 shield on the bottom plate runs down every column gap. Each trunk then sees the
    # same neighbours whatever the group beside it, and the two groups hardly couple.
    cuts = T.cut_column(0, T.MIM_CUT, array_y, array_y + span_y, T.MIM_CUT, T.MIM_CUT_SPACE, "via3")
    shield_y0 = int(cuts[0].xy[0][1]) - T.MIM_M4_ENC
    shield_y1 = int(cuts[-1].xy[1][1]) + T.MIM_M4_ENC
    for index in range(ncols + 1):
        xc = array_x - GAP // 2 + index * pitch
        box(xc - SHIELD // 2, shield_y0, xc + SHIELD // 2, shield_y1, "met4", f"shield_{index}")
        for k, cut in enumerate(cuts):
            y = int(cut.xy[0][1])
            box(xc - T.MIM_CUT // 2, y, xc + T.MIM_CUT // 2, y + T.MIM_CUT, "via3", f"shield_{index}_{k}")

    # dummy top plates tied sideways to the shields
    strip_y0, strip_y1 = dummy.strip()
    for j, row in enumerate(letters):
        for i, letter in enumerate(row):
            if letter != "-":
                continue
            x0 = array_x + i * pitch
            y0 = array_y + j * pitch
            box(x0 - GAP // 2 - SHIELD // 2, y0 + strip_y0, x0 + T.MIM_TIE, y0 + strip_y1, "met4", f"tie_{i}_{j}_l")
            box(x0 + side_nm - T.MIM_TIE, y0 + strip_y0, x0 + side_nm + GAP // 2 + SHIELD // 2, y0 + strip_y1,
                "met4", f"tie_{i}_{j}_r")

    # trunks: group A leaves through the top dummy row to its bar, group B through the bottom
    unit_y0, unit_y1 = top.strip()
    first_y = array_y + pitch + unit_y0
    last_y = array_y + rows * pitch + unit_y1
    for index, letter in enumerate(columns):
        xc = array_x + (index + 1) * pitch + side_nm // 2
        if letter == "A":
            box(xc - top.trunk // 2, first_y, xc + top.trunk // 2, bar_a + BAR, "met4", f"trunk_{index}")
        else:
            box(xc - top.trunk // 2, bar_b, xc + top.trunk // 2, last_y, "met4", f"trunk_{index}")

    # bars of equal wiring per unit, with the port labels at their centres
    middle = array_x + span_x // 2
    for letter, half in bar_spans(columns, pitch).items():
        y0 = bar_a if letter == "A" else bar_b
        box(middle - half, y0, middle + half, y0 + BAR, "met4", f"bar_{letter}")
        label(dsn, GROUPS[letter], "met4", middle - BAR // 2, y0, middle + BAR // 2, y0 + BAR)

    label(dsn, "bot", "met3", sheet_x0, sheet_y0, sheet_x0 + BAR, sheet_y0 + BAR)
    rings.draw(dsn, "ptap", width, height)
    label(dsn, "bulk", "met1", width // 2 - 200, 40, width // 2 + 200, 300)

    group = Group(name=name, kind="cap", ring="ptap", members=dict(GROUPS), rows=letters,
                  dummies=["bot"], region=[array_x, array_y, array_x + span_x, array_y + span_y],
                  fingers=1, extra=dict(pitch=[pitch, pitch], side=side_nm))
    dsn.params = dict(width=width, height=height, pitch=pitch, groups=[group])
    return dsn
