"""Interleaved array of equal poly resistors in one row, with dummies and a P-tap ring."""

from fractions import Fraction
from string import ascii_uppercase

import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import OneDimGrid, PlacementGrid

from lugworm.groups import Group
from lugworm.primitives import rings
from lugworm.primitives.row import TRACK, TRACK_PITCH, label
from lugworm.tech import grids
from lugworm.tech import templates as T

# resistors: how many are interleaved; units: series units per resistor

MAX_RESISTORS = len(ascii_uppercase)
TEMPLATES = {"high": T.res_high_po, "xhigh": T.res_xhigh_po}

# plan, nm
STRAP_X = 700  # the column where every track starts
ROW_X = 1400  # left edge of the first dummy's poly
FAR_TRACK_Y = 700
ROW_GAP = 600  # nearest track to the poly end
RING_GAP = 400  # farthest track to the ring


def ports(resistors):
    return [f"{letter.lower()}{end}" for letter in ascii_uppercase[:resistors] for end in (1, 2)] + ["bulk"]


def whole(value, name, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ValueError(f"{name} = {value!r} must be a whole number of at least {least}")


def nanometres(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise ValueError(f"{name} = {value!r} must be a number of um")
    exact = value * 1000
    if abs(exact - round(exact)) > 1e-6:
        raise ValueError(f"{name} = {value} um is not on the 1 nm grid")
    return round(exact)


def centroid(order, letter):
    places = [index for index, unit in enumerate(order) if unit == letter]
    return Fraction(sum(places), len(places))


def pattern(resistors, units, given=None):
    """Unit letters along the row, dummies left out: ABBA-style blocks unless given."""
    letters = ascii_uppercase[:resistors]
    if given is None:
        if units == 1:
            raise ValueError("with 1 unit per resistor each resistor has a place of its own, so no "
                             "order is common-centroid; use 2 or more units")
        if units % 2 and resistors % 2 == 0:
            places = resistors * units
            raise ValueError(
                f"{resistors} resistors of {units} units have no common-centroid order in one row, "
                f"because the places (0 to {places - 1}) of each resistor would have to add up to "
                f"{units * (places - 1) / 2:g}; no odd unit count works with an even number of "
                f"resistors, so use an even unit count")
        if units % 2:
            raise ValueError(f"{units} units per resistor have no derived common-centroid row; "
                             "give a pattern, such as ABCCABBCA for 3 resistors of 3 units")
        return (letters + letters[::-1]) * (units // 2)
    if not isinstance(given, str) or sorted(given) != sorted(letters * units):
        raise ValueError(f"pattern {given!r} must hold each of {letters} exactly {units} times")
    centres = {letter: centroid(given, letter) for letter in letters}
    if len(set(centres.values())) != 1:
        raise ValueError(f"pattern {given} is not common-centroid: centroids "
                         + ", ".join(f"{letter} {float(c):g}" for letter, c in centres.items()))
    return given


def check(kind, w, l, resistors, units, given=None):
    """Unit width and length in nm and the row order, or ValueError."""
    if kind not in TEMPLATES:
        raise ValueError(f"unknown resistor type {kind!r}, use one of {sorted(TEMPLATES)}")
    width = nanometres(w, "w")
    if width not in T.RES_WIDTHS:
        raise ValueError(f"w = {w} um is not one of the kit's widths "
                         + ", ".join(f"{x / 1000:g}" for x in T.RES_WIDTHS))
    length = nanometres(l, "l")
    if length < T.RES_MIN_LENGTH or length % 5:
        raise ValueError(f"l = {l} um must be at least {T.RES_MIN_LENGTH / 1000:g} um on the 5 nm grid")
    whole(resistors, "resistors", 2)
    if resistors > MAX_RESISTORS:
        raise ValueError(f"resistors = {resistors} is more than the {MAX_RESISTORS} letters")
    whole(units, "units", 1)
    return width, length, pattern(resistors, units, given)


def chains(order, units):
    """Tracks of each side, nearest the row first: (net, letter, unit index in the row).

    Every head has a track of its own that starts at the strap column, and the two halves of a
    series link lie on adjacent tracks joined there by a strap. The track lengths of a branch
    then add up to the same sum for every branch of a common-centroid row. The bottom side
    takes the branches in letter order and the top side in reverse, so that the distances of
    the tracks from the row also add up alike.
    """
    letters = sorted(set(order))
    rounds = {"bottom": [], "top": []}
    for letter in letters:
        places = [index + 1 for index, unit in enumerate(order) if unit == letter]  # dummy at 0

        def node(j):
            if j in (0, units):
                return f"{letter.lower()}{1 if j == 0 else 2}"
            return f"{letter.lower()}_{j}"

        # unit j runs from node j to node j+1 and leaves at the top when j is even
        def leaves(j):
            return "top" if j % 2 == 0 else "bottom"

        first = [(node(0), letter, places[0])]
        last = [(node(units), letter, places[-1])]
        groups = {"bottom": [first + last] if leaves(units - 1) == "bottom" else [first], "top": []}
        for j in range(1, units):
            groups[leaves(j - 1)].append([(node(j), letter, places[j - 1]), (node(j), letter, places[j])])
        if leaves(units - 1) == "top":
            groups["top"].append(last)
        for side in rounds:
            rounds[side].append(groups[side])

    tracks = {}
    for side, per_letter in rounds.items():
        sequence = per_letter if side == "bottom" else per_letter[::-1]
        tracks[side] = [track for index in range(len(per_letter[0]))
                        for branch in sequence for track in branch[index]]
    return tracks


def layout(name, kind, w, l, resistors, units, pattern=None):
    """Place and route one resistor array; returns the laygo2 Design."""
    width_nm, length_nm, order = check(kind, w, l, resistors, units, pattern)
    dsn = Design(name=name, libname="lugworm")
    unit = T.ResUnit(kind, width_nm, length_nm)
    row = "-" + order + "-"
    pitch = unit.w + T.RES_SPACE
    tracks = chains(order, units)

    # vertical plan
    bottom = len(tracks["bottom"])
    bottom_y = [FAR_TRACK_Y + (bottom - 1 - depth) * TRACK_PITCH for depth in range(bottom)]
    row_y = bottom_y[0] + ROW_GAP
    row_top = row_y + unit.height
    top_y = [row_top + ROW_GAP + depth * TRACK_PITCH for depth in range(len(tracks["top"]))]
    height = top_y[-1] + RING_GAP + T.TAP

    # horizontal plan
    row_x1 = ROW_X + len(row) * pitch - T.RES_SPACE
    right_ring_x = row_x1 + ROW_X - T.TAP
    width = right_ring_x + T.TAP

    # units on their placement grid, one column per unit
    place = PlacementGrid(
        name="res",
        vgrid=OneDimGrid(name="res_x", scope=[0, pitch], elements=[ROW_X % pitch]),
        hgrid=OneDimGrid(name="res_y", scope=[0, unit.height], elements=[row_y % unit.height]))
    for index in range(len(row)):
        inst = TEMPLATES[kind].generate(name=f"unit{index}", params=dict(w=unit.w, l=unit.l))
        dsn.place(inst=inst, grid=place, mn=[ROW_X // pitch + index, row_y // unit.height])

    rings.draw(dsn, "ptap", width, height)

    # routing grid: met1 columns at the straps and unit centres, met2 rows at the tracks
    pad_x, pad_bottom = unit.pad_centre(0)
    pad_top = unit.pad_centre(1)[1]
    centre = {index: ROW_X + index * pitch + pad_x for index in range(len(row))}
    columns = sorted({STRAP_X, *(centre[index] for index in range(1, len(row) - 1))})
    rows_y = sorted({*bottom_y, *top_y, row_y + pad_bottom, row_y + pad_top})
    grid = grids.routing_grid("met1", "met2", columns, rows_y, vwidth=T.STUB, hwidth=TRACK)
    col = {x: index for index, x in enumerate(columns)}
    line = {y: index for index, y in enumerate(rows_y)}

    # every head down or up to its own track, the track back to the strap column
    wires = {letter: dict(length=0, vias=0) for letter in sorted(set(order))}
    names = ports(resistors)
    for side, ys, pad_y in (("bottom", bottom_y, row_y + pad_bottom), ("top", top_y, row_y + pad_top)):
        for depth, (net, letter, index) in enumerate(tracks[side]):
            x, y = centre[index], ys[depth]
            dsn.route(grid=grid, mn=[[col[x], line[pad_y]], [col[x], line[y]]], via_tag=[False, True])
            dsn.route(grid=grid, mn=[[col[STRAP_X], line[y]], [col[x], line[y]]])
            wires[letter]["length"] += abs(y - pad_y) + x - STRAP_X
            wires[letter]["vias"] += 1
            if depth and tracks[side][depth - 1][0] == net:
                dsn.route(grid=grid, mn=[[col[STRAP_X], line[ys[depth - 1]]], [col[STRAP_X], line[y]]],
                          via_tag=[True, True])
                wires[letter]["length"] += abs(y - ys[depth - 1])
                wires[letter]["vias"] += 2
            elif net in names:
                label(dsn, net, "met2", STRAP_X - grids.ENDCAP["met2"], y - TRACK // 2,
                      STRAP_X + 400, y + TRACK // 2)

    # dummy heads to the ring on met1
    for index, ring_x in ((0, T.TAP // 2), (len(row) - 1, width - T.TAP // 2)):
        for end in (0, 1):
            x0, y0, x1, y1 = unit.pad(end)
            x0, x1 = ROW_X + index * pitch + x0, ROW_X + index * pitch + x1
            yc = row_y + (y0 + y1) // 2
            left, right = sorted((ring_x, (x0 + x1) // 2))
            dsn.append(T.rect(left, yc - 200, right, yc + 200, "met1"))
    label(dsn, "bulk", "met1", width // 2 - 200, 40, width // 2 + 200, 300)

    letters = ascii_uppercase[:resistors]
    group = Group(name=name, kind="res", ring="ptap",
                  members={letter: f"{letter.lower()}1" for letter in letters},
                  rows=[row], dummies=["bulk"],
                  region=[ROW_X, row_y + unit.body[0], row_x1, row_y + unit.body[1]], fingers=1)
    dsn.params = dict(width=width, height=height, row_x=ROW_X, row_y=row_y, pitch=pitch,
                      units=len(row), groups=[group], wiring=wires)
    return dsn
