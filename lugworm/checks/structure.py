"""Structure check of matched groups against the generator's description of them."""

import argparse
import itertools
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import numpy as np

from lugworm import groups as described
from lugworm import tech
from lugworm.tech import RULES as R

CENTROID_TOLERANCE = 1  # nm, in x and in y

# The bench sees the resistor bodies but not the wiring of a cell without MOS, so the wiring
# may take at most half of the array's 0.1 % ratio limit.
WIRING_SPREAD_LIMIT = 0.0005

# Typical values of the kit's Magic technology file (extract section): ohms per square of
# wiring, ohms per cut, and ohms per square of the two precision resistor bodies.
SHEET_OHMS = {"li1": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.029}
CUT_OHMS = {"licon1": 152.0, "mcon": 9.3, "via": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}
BODY_OHMS = {"rpm": 319.8, "urpm": 2000.0}  # res_high_po, res_xhigh_po

# The members of a MiM array may differ by 0.08 % in top-plate wiring against their plates.
# That is half of the arrays' 0.5 % ratio limit, the other half being left for the plates,
# whose gradients the kit does not model, divided by 3. On the built arrays Magic extracts up
# to three times the capacitance taken here on the same nets, so a difference read here may
# stand for three times as much on the bench.
TOP_WIRING_SPREAD_LIMIT = 0.0008

# Plates are taken at the low capacitance corner of the kit's MiM model, fF/um2 and fF/um,
# where the wiring weighs most against them.
MIM_AREA_CAP = 1.778
MIM_EDGE_CAP = 0.03

# Typical values of the kit's Magic technology file (extract section): aF/um2 and aF/um of
# edge from a wire to the nearest conductor below it, nearest first, or to the substrate.
WIRE_CAP = {
    "met3": {"met2": (86.19, 69.85), "met1": (34.54, 54.81), "li1": (20.79, 46.71), None: (12.37, 40.99)},
    "met4": {"met3": (84.03, 70.52), "met2": (20.33, 46.38), "met1": (15.03, 42.56), "li1": (11.67, 39.71),
             None: (8.42, 36.68)},
    "met5": {"met4": (68.33, 82.82), "met3": (19.63, 54.15), "met2": (11.34, 45.59), "met1": (9.48, 43.19),
             "li1": (8.03, 41.15), None: (6.32, 38.85)},
}

# A ring needs a licon1 cut on its tap, and an mcon from its li1 to met1, at least every 1 um
# along each side, counted from the end of each corner. Over half that gap the 340 nm n-tap
# strip (120 ohm/sq) adds 176 ohm, under the 185 ohm of one of its cuts. The p-tap (197 ohm/sq,
# 585 ohm a cut) has more room, and li1 adds 38 ohm, small beside the tap cut in series.
RING_CONTACT_GAP = 1000  # nm

# cut, layer below, layer above, cut size and space; "head" is the contacted end of a resistor
# body. via4 is drawn by no generator yet, and its size and space are the kit's via4.1 and via4.2.
CUTS = [("licon1", "head", "li1", R["licon"], R["licon_space"]),
        ("mcon", "li1", "met1", R["mcon"], R["mcon_space"]),
        ("via", "met1", "met2", R["via1"], R["via1_space"]),
        ("via2", "met2", "met3", R["via2"], R["via2_space"]),
        ("via3", "met3", "met4", R["via3"], R["via3_space"]),
        ("via4", "met4", "met5", 800, 800)]
WIRES = list(SHEET_OHMS)

LAYERS = {
    "nwell": ("nwell", "drawing"), "diff": ("diff", "drawing"), "tap": ("tap", "drawing"),
    "psdm": ("psdm", "drawing"), "nsdm": ("nsdm", "drawing"), "poly": ("poly", "drawing"),
    "polyres": ("poly", "res"), "rpm": ("rpm", "drawing"), "capm": ("capm", "drawing"),
    "licon1": ("licon1", "drawing"), "li1": ("li1", "drawing"), "mcon": ("mcon", "drawing"),
    "met1": ("met1", "drawing"), "via": ("via", "drawing"), "met2": ("met2", "drawing"),
    "via2": ("via2", "drawing"), "met3": ("met3", "drawing"), "via3": ("via3", "drawing"),
    "met4": ("met4", "drawing"), "via4": ("via4", "drawing"), "met5": ("met5", "drawing"),
}
# urpm has no purpose in the kit's layer properties, so it is named by number here.
URPM = (79, 20)


class StructureError(Exception):
    pass


def um(x, y):
    return f"({x / 1000:.3f}, {y / 1000:.3f}) um"


def names(net):
    return set(net.name.split(",")) if net is not None and net.name else set()


def shown(net):
    return "no net" if net is None else net.name or net.expanded_name()


def inner_point(polygon):
    """A point inside a Manhattan polygon: the centre of its first horizontal slice."""
    pieces = polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)
    return (pieces[0] if pieces else polygon).bbox().center()


def moments(polygon):
    """Area and first moments of a polygon with holes, nm units."""
    total = [0.0, 0.0, 0.0]
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(h)) for h in range(polygon.holes())]
    for index, points in enumerate(contours):
        twice_area = sum_x = sum_y = 0
        for p, q in zip(points, points[1:] + points[:1]):
            cross = p.x * q.y - q.x * p.y
            twice_area += cross
            sum_x += (p.x + q.x) * cross
            sum_y += (p.y + q.y) * cross
        sign = 1 if twice_area > 0 else -1
        weight = 1 if index == 0 else -1
        total[0] += weight * abs(twice_area) / 2
        total[1] += weight * sign * sum_x / 6
        total[2] += weight * sign * sum_y / 6
    return total


# layout and connectivity

class Cell:
    """One cell of a GDS with its shapes merged flat and its nets extracted."""

    def __init__(self, path, name):
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise StructureError(f"cannot read GDS {path}: {str(error).splitlines()[0]}") from None
        self.top = self.layout.cell(name)
        if self.top is None:
            raise StructureError(f"GDS {path} has no cell {name}")

        indices = {key: self.layout.layer(*tech.layer(*layer)) for key, layer in LAYERS.items()}
        indices["urpm"] = self.layout.layer(*URPM)
        self.flat = {key: kdb.Region(self.top.begin_shapes_rec(index)).merged()
                     for key, index in indices.items()}
        self.flat["head"] = self.flat["poly"] - self.flat["polyres"]

        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        self.l2n = l2n
        deep = {key: l2n.make_layer(index, key) for key, index in indices.items()}
        deep["sd"] = deep["diff"] - deep["poly"]
        deep["head"] = deep["poly"] - deep["polyres"]
        deep["via3_plate"] = deep["via3"] & deep["capm"]
        deep["via3_metal"] = deep["via3"] - deep["capm"]
        for key in ("sd", "head", "via3_plate", "via3_metal"):
            l2n.register(deep[key], key)
        self.deep = deep

        for key in ("sd", "tap", "head", "licon1", "li1", "mcon", "met1", "via", "met2", "via2",
                    "met3", "via3_metal", "via3_plate", "capm", "met4", "via4", "met5"):
            l2n.connect(deep[key])
        for lower, upper in (("sd", "licon1"), ("tap", "licon1"), ("head", "licon1"),
                             ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"),
                             ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
                             ("met3", "via3_metal"), ("via3_metal", "met4"), ("capm", "via3_plate"),
                             ("via3_plate", "met4"), ("met4", "via4"), ("via4", "met5")):
            l2n.connect(deep[lower], deep[upper])
        self.texts = {}
        for metal in WIRES:
            self.texts[metal] = l2n.make_text_layer(self.layout.layer(*tech.layer(metal, "label")),
                                                    f"{metal}.label")
            l2n.connect(deep[metal], self.texts[metal])
        l2n.extract_netlist()

    def net(self, key, point):
        return self.l2n.probe_net(self.deep[key], point)

    def shapes(self, net, key):
        return self.l2n.shapes_of_net(net, self.deep[key], True)

    def labels(self, net, metal):
        return list(self.l2n.shapes_of_net(net, self.texts[metal], True).each())


# units

@dataclass
class Unit:
    letter: str
    polygon: kdb.Polygon
    detail: dict = field(default_factory=dict)

    @property
    def box(self):
        return self.polygon.bbox()


def member_letters(group, nets):
    found = set()
    for net in nets:
        found |= {letter for letter, name in group.members.items() if name in names(net)}
    return sorted(found)


def mos_units(cell, group, area):
    """Gates (poly over diff) with their identity from the diffusion beside them.

    A gate on a dummy net is a dummy or a separator, whatever lies beside it. Any other gate
    belongs to the member whose drain lies beside it, whatever its gate net; rows run along x.
    """
    units, problems = [], []
    gates = (cell.flat["poly"] & cell.flat["diff"]).overlapping(area)
    for polygon in gates.each():
        box = polygon.bbox()
        y = box.center().y
        left = cell.net("sd", kdb.Point(box.left - 1, y))
        right = cell.net("sd", kdb.Point(box.right + 1, y))
        gate = cell.net("head", kdb.Point(box.center().x, y))
        letters = member_letters(group, [left, right])
        where = um(box.center().x, y)
        if names(gate) & set(group.dummies):
            letter = "-"
        elif len(letters) == 1:
            letter = letters[0]
        elif letters:
            letter = "?"
            problems.append(f"gate at {where} lies between the drains of {' and '.join(letters)}")
        else:
            letter = "?"
            problems.append(f"gate at {where} (gate net {shown(gate)}, diffusions {shown(left)} and "
                            f"{shown(right)}) is on no member drain and no dummy net")
        units.append(Unit(letter, polygon))
    return units, problems


@dataclass
class Branch:
    letter: str
    start: str
    bodies: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)  # cluster id: net
    ends: dict = field(default_factory=dict)  # cluster id: net


def resistor_units(cell, group, area):
    """Resistor bodies (poly under poly.res) and the branches that reach them from member nets.

    A branch starts at its member's labelled net and takes in every body on it and on the
    unlabelled nets beyond, up to the labelled nets where it ends.
    """
    units, problems = [], []
    bodies = (cell.flat["poly"] & cell.flat["polyres"]).overlapping(area)
    on_net = {}
    nets = {}
    for index, polygon in enumerate(bodies.each()):
        where = um(polygon.bbox().center().x, polygon.bbox().center().y)
        unit = Unit("?", polygon, dict(heads=[], where=where))
        units.append(unit)
        body = kdb.Region(polygon)
        markers = [key for key in ("rpm", "urpm") if not (body & cell.flat[key]).is_empty()]
        if len(markers) != 1:
            markers = " and ".join(markers) or "neither rpm nor urpm"
            problems.append(f"resistor body at {where} lies under {markers}")
        else:
            unit.detail["marker"] = markers[0]
        heads = list(cell.flat["head"].interacting(body).each())
        if len(heads) != 2:
            problems.append(f"resistor body at {where} has {len(heads)} contacted heads, not 2")
            continue
        for head in heads:
            net = cell.net("head", inner_point(head))
            if net is None:
                problems.append(f"resistor head at {where} has no net")
                continue
            unit.detail["heads"].append((head, net))
            nets[net.cluster_id] = net
            on_net.setdefault(net.cluster_id, []).append(index)
        unit.detail["squares"] = body_squares(polygon, heads)

    # branches from every member net
    branches = {}
    owner = {}
    for letter, name in sorted(group.members.items()):
        starts = {cid: net for cid, net in nets.items() if name in names(net)}
        branch = Branch(letter, name)
        branches[letter] = branch
        if not starts:
            problems.append(f"member {letter} ({name}) reaches no resistor head")
            continue
        todo = list(starts.values())
        branch.nets.update(starts)
        while todo:
            net = todo.pop()
            for index in on_net.get(net.cluster_id, []):
                if index in branch.bodies:
                    continue
                branch.bodies.append(index)
                owner.setdefault(index, set()).add(letter)
                for _, other in units[index].detail["heads"]:
                    if other.cluster_id in branch.nets or other.cluster_id in branch.ends:
                        continue
                    if other.name:
                        branch.ends[other.cluster_id] = other
                    else:
                        branch.nets[other.cluster_id] = other
                        todo.append(other)

    for index, unit in enumerate(units):
        letters = owner.get(index, set())
        if len(letters) == 1:
            unit.letter = letters.pop()
        elif letters:
            both = " and ".join(sorted(letters))
            problems.append(f"resistor body at {unit.detail['where']} is in branches {both}")
        elif any(names(net) & set(group.dummies) for _, net in unit.detail["heads"]):
            unit.letter = "-"
        elif unit.detail["heads"]:
            problems.append(f"resistor body at {unit.detail['where']} is in no branch and on no dummy net")
    for unit in units:
        unit.detail["branches"] = branches
    return units, problems


def body_squares(polygon, heads):
    """Squares of a body, taken along the line from one head to the other."""
    box = polygon.bbox()
    a, b = (head.bbox().center() for head in heads)
    if abs(a.y - b.y) >= abs(a.x - b.x):
        return box.height() / box.width()
    return box.width() / box.height()


def capacitor_units(cell, group, area):
    """MiM plates (capm) with their identity from the top-plate net."""
    units, problems = [], []
    for polygon in cell.flat["capm"].overlapping(area).each():
        net = cell.net("capm", inner_point(polygon))
        letters = member_letters(group, [net])
        where = um(polygon.bbox().center().x, polygon.bbox().center().y)
        if len(letters) == 1:
            letter = letters[0]
        elif letters:
            letter = "?"
            problems.append(f"plate at {where} is on the nets of {' and '.join(letters)}")
        elif names(net) & set(group.dummies):
            letter = "-"
        else:
            letter = "?"
            problems.append(f"plate at {where} (net {shown(net)}) is on no member and no dummy net")
        units.append(Unit(letter, polygon, dict(net=net)))
    return units, problems


FINDERS = {"mos": mos_units, "res": resistor_units, "cap": capacitor_units}


# rings

def ring_regions(cell):
    tap = cell.flat["tap"]
    return {
        "ptap": (tap & cell.flat["psdm"]) - cell.flat["nwell"],
        "ntap": tap & cell.flat["nsdm"] & cell.flat["nwell"],
        "tap": tap,
    }


def encloses(ring, area):
    return any((area - kdb.Region(hole)).is_empty() for hole in ring.holes().each())


def ring_problems(cell, group, area):
    rings = ring_regions(cell)
    if encloses(rings[group.ring], area):
        return []
    other = "ntap" if group.ring == "ptap" else "ptap"
    if encloses(rings[other], area):
        return [f"the closed ring around the region is {other}, not {group.ring}"]
    if encloses(rings["tap"], area):
        return [f"the tap ring around the region is not {group.ring} all round (implant or well)"]
    return [f"no closed {group.ring} ring around the region"]


@dataclass
class Ring:
    polygon: kdb.Polygon
    kind: str
    outer: kdb.Box
    hole: kdb.Box

    @property
    def where(self):
        return um(self.outer.left, self.outer.bottom)


def closed_rings(cell):
    """Every tap shape of the cell as a ring, with problems for those that are not closed rectangles."""
    rings, problems = [], []
    regions = ring_regions(cell)
    for polygon in cell.flat["tap"].each():
        where = um(polygon.bbox().left, polygon.bbox().bottom)
        if not polygon.holes():
            problems.append(f"tap at {where} is not a closed ring")
            continue
        hull = kdb.Polygon(list(polygon.each_point_hull()))
        hole = kdb.Polygon(list(polygon.each_point_hole(0)))
        if polygon.holes() > 1 or not hull.is_box() or not hole.is_box():
            problems.append(f"tap ring at {where} is not a rectangle around one rectangular hole, "
                            "so its sides cannot be told apart")
            continue
        shape = kdb.Region(polygon)
        kind = next((key for key in ("ptap", "ntap") if (shape - regions[key]).is_empty()), "tap")
        rings.append(Ring(polygon, kind, hull.bbox(), hole.bbox()))
    return rings, problems


def largest_gap(cuts, vertical, start, end):
    """Longest stretch of start..end that no cut covers, along y or x."""
    spans = sorted((box.bottom, box.top) if vertical else (box.left, box.right)
                   for box in (polygon.bbox() for polygon in cuts.each()))
    gap, reached = 0, start
    for low, high in spans:
        low, high = max(low, start), min(high, end)
        if high <= low:
            continue
        gap = max(gap, low - reached)
        reached = max(reached, high)
    return max(gap, end - reached)


def ring_contact_problems(cell, ring):
    """Gaps in the licon1 and mcon cuts along each side of a ring, between its corners."""
    outer, hole = ring.outer, ring.hole
    sides = {
        "bottom": (kdb.Box(outer.left, outer.bottom, outer.right, hole.bottom), False, hole.left, hole.right),
        "top": (kdb.Box(outer.left, hole.top, outer.right, outer.top), False, hole.left, hole.right),
        "left": (kdb.Box(outer.left, outer.bottom, hole.left, outer.top), True, hole.bottom, hole.top),
        "right": (kdb.Box(hole.right, outer.bottom, outer.right, outer.top), True, hole.bottom, hole.top),
    }

    # licon1 wholly on the tap under li1, and mcon on the tap's net under met1
    licons = cell.flat["licon1"].inside(kdb.Region(ring.polygon)).interacting(cell.flat["li1"])
    net = cell.net("tap", inner_point(ring.polygon))
    mcons = kdb.Region() if net is None else cell.shapes(net, "mcon")
    mcons = mcons.merged().interacting(cell.flat["met1"])

    problems = []
    for side, (box, vertical, start, end) in sides.items():
        strip = kdb.Region(box)
        for cuts, what in ((licons, "licon1 on the tap"), (mcons, "mcon from its li1 to met1")):
            gap = largest_gap(cuts.overlapping(strip), vertical, start, end)
            if gap > RING_CONTACT_GAP:
                problems.append(f"{ring.kind} ring at {ring.where}, {side} side: {gap / 1000:.3f} um "
                                f"without {what}, over the {RING_CONTACT_GAP / 1000:.3f} um allowed")
    return problems


# order, dummies and centroids

def unit_rows(units):
    """Units in rows of overlapping y extent, rows bottom to top, units left to right."""
    rows = []
    for unit in sorted(units, key=lambda u: (u.box.bottom, u.box.left)):
        if rows and unit.box.bottom < rows[-1][0]:
            rows[-1][0] = max(rows[-1][0], unit.box.top)
            rows[-1][1].append(unit)
        else:
            rows.append([unit.box.top, [unit]])
    return [sorted(row, key=lambda u: u.box.center().x) for _, row in rows]


def arrange(units):
    return ["".join(u.letter for u in row) for row in unit_rows(units)]


def order_problems(group, rows):
    problems = []
    if rows != list(group.rows):
        problems.append(f"rows read {rows} but the description has {list(group.rows)}")
    for number, row in enumerate(rows, 1):
        if not row.startswith("-"):
            problems.append(f"row {number} has no dummy at its left end")
        if not row.endswith("-"):
            problems.append(f"row {number} has no dummy at its right end")
    return problems


def centroids(units, letters):
    found = {}
    for letter in letters:
        area = sum_x = sum_y = 0.0
        for unit in units:
            if unit.letter == letter:
                a, mx, my = moments(unit.polygon)
                area, sum_x, sum_y = area + a, sum_x + mx, sum_y + my
        if area > 0:
            found[letter] = (sum_x / area, sum_y / area)
    return found


def centroid_problems(group, units, notes):
    letters = sorted(group.members)
    found = centroids(units, letters)
    problems = [f"member {letter} ({group.members[letter]}) has no unit" for letter in letters
                if letter not in found]
    for a, b in itertools.combinations(sorted(found), 2):
        dx = abs(found[a][0] - found[b][0])
        dy = abs(found[a][1] - found[b][1])
        notes.append(f"centroids of {a} and {b} {dx:.2f} nm apart in x, {dy:.2f} nm in y")
        if dx > CENTROID_TOLERANCE or dy > CENTROID_TOLERANCE:
            problems.append(f"centroids of {a} and {b} lie {dx:.1f} nm apart in x and {dy:.1f} nm "
                            f"in y, over the {CENTROID_TOLERANCE} nm allowed")
    return problems


# units drawn alike

ALIKE_LAYERS = {"mos": ("diff", "poly", "licon1"),
                "res": ("diff", "poly", "polyres", "licon1"),
                "cap": ("capm", "via3")}


@dataclass
class Drawn:
    """One unit of a member: the box it is compared in and its shapes there, from the box's corner."""
    name: str
    window: kdb.Box
    shapes: dict = field(default_factory=dict)

    @property
    def where(self):
        centre = self.window.center()
        return um(centre.x, centre.y)


def member_units(group, rows):
    """Runs of one member's pieces along each row, cut into units of group.fingers."""
    found, problems, count = [], [], {}
    for number, row in enumerate(rows, 1):
        runs = [list(run) for _, run in itertools.groupby(row, key=lambda u: u.letter)]
        for run in runs:
            letter = run[0].letter
            if letter not in group.members:
                continue
            if len(run) % group.fingers:
                problems.append(f"row {number} has a run of {len(run)} {letter} pieces, not a whole "
                                f"number of {group.fingers}-piece units")
                continue
            for start in range(0, len(run), group.fingers):
                count[letter] = count.get(letter, 0) + 1
                found.append((f"{letter}{count[letter]}", run[start:start + group.fingers], row))
    return found, problems


def mos_window(cell, pieces, row):
    """From the gate left of the unit to the gate right of it, over the whole poly of its gates."""
    place = {id(unit): index for index, unit in enumerate(row)}
    first, last = place[id(pieces[0])], place[id(pieces[-1])]
    gates = kdb.Region([piece.polygon for piece in pieces])
    strip = cell.flat["diff"].interacting(gates).bbox()
    x0 = row[first - 1].box.right if first > 0 else strip.left
    x1 = row[last + 1].box.left if last + 1 < len(row) else strip.right
    poly = cell.flat["poly"].interacting(gates).bbox() + gates.bbox()
    return kdb.Box(x0, poly.bottom, x1, poly.top)


def body_window(cell, pieces, row):
    return cell.flat["poly"].interacting(kdb.Region([piece.polygon for piece in pieces])).bbox()


def plate_window(cell, pieces, row):
    return kdb.Region([piece.polygon for piece in pieces]).bbox()


WINDOWS = {"mos": mos_window, "res": body_window, "cap": plate_window}


def mirrors(box):
    """The unit's own frame, and that frame mirrored left to right, top to bottom and both."""
    width, height = box.width(), box.height()
    return [kdb.Trans(0, False, kdb.Vector(0, 0)), kdb.Trans(2, True, kdb.Vector(width, 0)),
            kdb.Trans(0, True, kdb.Vector(0, height)), kdb.Trans(2, False, kdb.Vector(width, height))]


def differing_layers(reference, unit, layers):
    """Layers on which unit differs from reference in the mirror that fits best."""
    best = list(layers)
    for trans in mirrors(unit.window):
        differ = [key for key in layers
                  if not (reference.shapes[key] ^ unit.shapes[key].transformed(trans)).is_empty()]
        if len(differ) < len(best):
            best = differ
    return best


def alike_problems(cell, group, units, notes):
    """Every unit of every member is drawn as the others on the group's device layers.

    The units fall into classes of equal drawing, and every unit outside the largest class
    (the first one in reading order on a tie) is named with the layers on which it differs.
    """
    layers = ALIKE_LAYERS[group.kind]
    found, problems = member_units(group, unit_rows(units))
    drawn = []
    for name, pieces, row in found:
        window = WINDOWS[group.kind](cell, pieces, row)
        unit = Drawn(name, window)
        clip = kdb.Region(window)
        for key in layers:
            unit.shapes[key] = (cell.flat[key] & clip).moved(-window.left, -window.bottom)
        drawn.append(unit)

    classes = []
    for unit in drawn:
        for members in classes:
            if not differing_layers(members[0], unit, layers):
                members.append(unit)
                break
        else:
            classes.append([unit])
    if not classes:
        return problems
    largest = max(classes, key=len)
    reference = largest[0]
    notes.append(f"{len(drawn)} units in {len(classes)} classes of equal drawing, "
                 f"unit {reference.name} {reference.window.width()} x {reference.window.height()} nm")
    for members in classes:
        if members is largest:
            continue
        for unit in members:
            layers_named = " and ".join(differing_layers(reference, unit, layers))
            problems.append(f"unit {unit.name} at {unit.where} differs from unit {reference.name} "
                            f"on {layers_named}")
    return problems


# wiring resistance of resistor branches

class Network:
    def __init__(self):
        self.count = 0
        self.edges = []
        self.joins = []

    def node(self):
        self.count += 1
        return self.count - 1

    def resistor(self, a, b, ohms):
        if ohms > 0:
            self.edges.append((a, b, ohms))
        else:
            self.joins.append((a, b))

    def resistance(self, sources, sinks):
        """Resistance between two groups of nodes, each shorted; None when they are not joined."""
        parent = list(range(self.count))

        def find(n):
            while parent[n] != n:
                parent[n] = parent[parent[n]]
                n = parent[n]
            return n

        for a, b in self.joins + list(zip(sources, sources[1:])) + list(zip(sinks, sinks[1:])):
            parent[find(a)] = find(b)
        source, sink = find(sources[0]), find(sinks[0])
        if source == sink:
            return 0.0
        neighbours = {}
        edges = []
        for a, b, ohms in self.edges:
            a, b = find(a), find(b)
            if a != b:
                edges.append((a, b, ohms))
                neighbours.setdefault(a, set()).add(b)
                neighbours.setdefault(b, set()).add(a)
        reached, todo = {sink}, [sink]
        while todo:
            for n in neighbours.get(todo.pop(), ()):
                if n not in reached:
                    reached.add(n)
                    todo.append(n)
        if source not in reached:
            return None
        index = {n: i for i, n in enumerate(sorted(reached - {sink}))}
        conductance = np.zeros((len(index), len(index)))
        for a, b, ohms in edges:
            if a not in reached:
                continue
            for p, q in ((a, b), (b, a)):
                if p in index:
                    conductance[index[p], index[p]] += 1 / ohms
                    if q in index:
                        conductance[index[p], index[q]] -= 1 / ohms
        current = np.zeros(len(index))
        current[index[source]] = 1.0
        return float(np.linalg.solve(conductance, current)[index[source]])


class Piece:
    """A rectangle of wiring with nodes along its long axis."""

    def __init__(self, metal, box):
        self.metal = metal
        self.box = box
        self.horizontal = box.width() >= box.height()
        self.stops = {}

    def along(self, x, y):
        if self.horizontal:
            return min(max(x, self.box.left), self.box.right)
        return min(max(y, self.box.bottom), self.box.top)

    @property
    def thickness(self):
        return self.box.height() if self.horizontal else self.box.width()

    def node(self, network, coordinate):
        if coordinate not in self.stops:
            self.stops[coordinate] = network.node()
        return self.stops[coordinate]

    def finish(self, network):
        stops = sorted(self.stops)
        for a, b in zip(stops, stops[1:]):
            network.resistor(self.stops[a], self.stops[b], SHEET_OHMS[self.metal] * (b - a) / self.thickness)


def shared_side(a, b):
    """The segment where two touching boxes meet: (vertical, position, low, high), or None."""
    if a.right == b.left or b.right == a.left:
        low, high = max(a.bottom, b.bottom), min(a.top, b.top)
        if high > low:
            return True, a.right if a.right == b.left else a.left, low, high
    if a.top == b.bottom or b.top == a.bottom:
        low, high = max(a.left, b.left), min(a.right, b.right)
        if high > low:
            return False, a.top if a.top == b.bottom else a.bottom, low, high
    return None


def attach(network, piece, side):
    """Node of a piece where a neighbour meets it, and the resistance across the piece to it."""
    vertical, position, low, high = side
    middle = (low + high) / 2
    if vertical == piece.horizontal:
        return piece.node(network, position), 0.0
    ohms = SHEET_OHMS[piece.metal] * (piece.thickness / 2) / (high - low)
    return piece.node(network, piece.along(middle, middle)), ohms


def cut_count(box, size, space):
    """Cuts that a larger cut stands for, as many as fit at the kit's size and space."""
    across = max(1, (box.width() + space) // (size + space))
    along = max(1, (box.height() + space) // (size + space))
    return across * along


def wire_net(cell, net, network, heads):
    """Add one net's wiring to the network; heads maps head polygons to their nodes."""
    pieces = {}
    for metal in WIRES:
        pieces[metal] = []
        for polygon in cell.shapes(net, metal).merged().each():
            for part in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
                pieces[metal].append(Piece(metal, part.bbox()))

    for metal, items in pieces.items():
        for a, b in itertools.combinations(items, 2):
            side = shared_side(a.box, b.box)
            if side:
                node_a, ohms_a = attach(network, a, side)
                node_b, ohms_b = attach(network, b, side)
                network.resistor(node_a, node_b, ohms_a + ohms_b)

    def piece_at(metal, point):
        for piece in pieces.get(metal, []):
            if piece.box.contains(point):
                return piece
        return None

    def node_at(level, point):
        if level == "head":
            for polygon, node in heads:
                if polygon.inside(point):
                    return node
            return None
        piece = piece_at(level, point)
        return None if piece is None else piece.node(network, piece.along(point.x, point.y))

    for cut, lower, upper, size, space in CUTS:
        key = "via3_metal" if cut == "via3" else cut
        for polygon in cell.shapes(net, key).merged().each():
            centre = polygon.bbox().center()
            below, above = node_at(lower, centre), node_at(upper, centre)
            if below is not None and above is not None:
                network.resistor(below, above, CUT_OHMS[cut] / cut_count(polygon.bbox(), size, space))

    labels = {}
    for metal in WIRES:
        for text in cell.labels(net, metal):
            node = node_at(metal, kdb.Point(text.x, text.y))
            if node is not None:
                labels.setdefault(text.string, []).append(node)
    for items in pieces.values():
        for piece in items:
            piece.finish(network)
    return labels


def branch_resistance(cell, units, branch, wired):
    """Resistance from the branch's member label to its far label, wiring drawn or ideal."""
    network = Network()
    head_nodes = {}
    for index in branch.bodies:
        unit = units[index]
        ends = []
        for polygon, net in unit.detail["heads"]:
            head_nodes.setdefault(net.cluster_id, []).append((polygon, network.node()))
            ends.append(head_nodes[net.cluster_id][-1][1])
        network.resistor(ends[0], ends[1], unit.detail["squares"] * BODY_OHMS[unit.detail["marker"]])

    labels = {}
    for cid, net in list(branch.nets.items()) + list(branch.ends.items()):
        heads = head_nodes.get(cid, [])
        if wired:
            found = wire_net(cell, net, network, heads)
        else:
            node = network.node()
            for _, head in heads:
                network.resistor(node, head, 0)
            found = {name: [node] for name in names(net)}
        for name, nodes in found.items():
            labels.setdefault((cid, name), []).extend(nodes)

    sources = [n for (cid, name), nodes in labels.items() if cid in branch.nets and name == branch.start
               for n in nodes]
    sinks = [n for (cid, name), nodes in labels.items() if cid in branch.ends for n in nodes]
    if not sources or not sinks:
        return None
    return network.resistance(sources, sinks)


def wiring_spread(shares, limit=WIRING_SPREAD_LIMIT, what="branch wiring", of="each branch"):
    """Largest difference of wiring share between members, as a problem or None."""
    worst = max(shares.values()) - min(shares.values())
    if worst <= limit:
        return None
    listed = ", ".join(f"{letter} {share:.4%}" for letter, share in sorted(shares.items()))
    return f"{what} spread {worst:.4%} over the {limit:.2%} allowed (wiring as a share of {of}: {listed})"


def spread_problems(figures, *spread):
    """The spread of {letter: (whole, wiring)} as a list of at most one problem."""
    if len(figures) < 2:
        return []
    problem = wiring_spread({letter: wiring / whole for letter, (whole, wiring) in figures.items()}, *spread)
    return [problem] if problem else []


def branch_wiring(cell, units):
    """Body and wiring resistance of every branch, {letter: (bodies, wiring)}, and problems."""
    branches = units[0].detail["branches"] if units else {}
    figures, problems = {}, []
    for letter, branch in sorted(branches.items()):
        if not branch.bodies:
            continue
        if any("marker" not in units[index].detail or len(units[index].detail["heads"]) != 2
               for index in branch.bodies):
            problems.append(f"branch {letter} has a body whose resistance cannot be taken")
            continue
        if len({net.name for net in branch.ends.values()}) != 1:
            problems.append(f"branch {letter} ends on {len(branch.ends)} labelled nets, not exactly one")
            continue
        ideal = branch_resistance(cell, units, branch, wired=False)
        total = branch_resistance(cell, units, branch, wired=True)
        if not ideal or total is None:
            problems.append(f"branch {letter} has no resistance from its label {branch.start} to "
                            f"{next(iter(branch.ends.values())).name}")
            continue
        figures[letter] = (ideal, total - ideal)
    return figures, problems


def wiring_problems(cell, group, units, notes):
    figures, problems = branch_wiring(cell, units)
    for letter, (ideal, wiring) in figures.items():
        notes.append(f"branch {letter}: {ideal:.1f} ohm of bodies, {wiring:.3f} ohm of wiring "
                     f"({wiring / ideal:.4%})")
    return problems + spread_problems(figures)


# wiring capacitance of MiM top plates

def plate_capacitance(plates):
    """fF of MiM plates at the corner of least capacitance."""
    return sum(polygon.area() / 1e6 * MIM_AREA_CAP + polygon.perimeter() / 1e3 * MIM_EDGE_CAP
               for polygon in plates.each())


def wire_capacitance(cell, layer, wire, edges, own):
    """fF of one layer of a net to the conductors below it, wire and edges outside the plates."""
    total = 0.0
    for below, (area_cap, edge_cap) in WIRE_CAP[layer].items():
        if below is None:
            total += wire.area() / 1e6 * area_cap + edges.length() / 1e3 * edge_cap
            break
        conductor = cell.flat[below] - own[below]
        outside = edges.outside_part(conductor)
        total += (wire & conductor).area() / 1e6 * area_cap + (edges - outside).length() / 1e3 * edge_cap
        wire, edges = wire - conductor, outside
    return total / 1000


def top_wiring(cell, group, units):
    """Plate and top-plate wiring capacitance of every member, {letter: (plates, wiring)}, and problems.

    The wiring is every shape of the member's top-plate nets outside its plates, each layer
    taken against the nearest conductor of another net below it.
    """
    figures, problems = {}, []
    for letter, name in sorted(group.members.items()):
        mine = [unit for unit in units if unit.letter == letter]
        nets = {unit.detail["net"].cluster_id: unit.detail["net"] for unit in mine
                if unit.detail.get("net") is not None}
        if not nets:
            problems.append(f"top-plate wiring of {letter} ({name}) cannot be taken: no plate on its net")
            continue
        plates = kdb.Region([unit.polygon for unit in mine]).merged()

        own = {}
        for layer in WIRES:
            own[layer] = kdb.Region()
            for net in nets.values():
                own[layer] += cell.shapes(net, layer)
            own[layer].merge()
        untaken = [layer for layer in WIRES if layer not in WIRE_CAP and not own[layer].is_empty()]
        if untaken:
            problems.append(f"top-plate net {name} of {letter} runs on {' and '.join(untaken)}, "
                            "whose capacitance is not taken")
            continue
        if own["met4"].is_empty():
            problems.append(f"top-plate net {name} of {letter} has no met4")
            continue

        wiring = 0.0
        for layer in WIRE_CAP:
            wire = own[layer] - plates
            edges = own[layer].edges().outside_part(plates)
            wiring += wire_capacitance(cell, layer, wire, edges, own)
        figures[letter] = (plate_capacitance(plates), wiring)
    return figures, problems


def top_wiring_problems(cell, group, units, notes):
    figures, problems = top_wiring(cell, group, units)
    for letter, (plates, wiring) in figures.items():
        notes.append(f"member {letter}: {plates:.2f} fF of plates, {wiring:.3f} fF of top-plate wiring "
                     f"outside them ({wiring / plates:.4%})")
    return problems + spread_problems(figures, TOP_WIRING_SPREAD_LIMIT, "top-plate wiring",
                                      "each member's plates")


EXTRA_CHECKS = {"res": [wiring_problems], "cap": [top_wiring_problems]}


# description and files

def description_problems(group):
    problems = []
    region = group.region
    if (not isinstance(region, list) or len(region) != 4
            or not all(isinstance(v, int) and not isinstance(v, bool) for v in region)
            or region[0] >= region[2] or region[1] >= region[3]):
        problems.append(f"region {region!r} is not [x0, y0, x1, y1] in whole nm with x0 < x1 and y0 < y1")
    rows = group.rows
    if not isinstance(rows, list) or not rows or not all(isinstance(row, str) and row for row in rows):
        problems.append(f"rows {group.rows!r} is not a list of unit letters")
    if not isinstance(group.members, dict) or not all(isinstance(v, str) for v in group.members.values()):
        problems.append(f"members {group.members!r} do not map letters to net names")
    if not isinstance(group.dummies, list) or not all(isinstance(v, str) for v in group.dummies):
        problems.append(f"dummies {group.dummies!r} is not a list of net names")
    if isinstance(group.fingers, bool) or not isinstance(group.fingers, int) or group.fingers < 1:
        problems.append(f"fingers {group.fingers!r} is not a whole number of pieces per unit")
    return problems


def check_group(cell, group, notes):
    problems = description_problems(group)
    if problems:
        return problems
    outline = cell.top.bbox()
    if not kdb.Box(*group.region).inside(outline):
        return [f"region {group.region} reaches outside the cell, which spans "
                f"[{outline.left}, {outline.bottom}, {outline.right}, {outline.top}]"]
    area = kdb.Region(kdb.Box(*group.region))
    problems += ring_problems(cell, group, area)
    units, found = FINDERS[group.kind](cell, group, area)
    if not units:
        return problems + [f"no {group.kind} unit found in its region {group.region}"]
    problems += found
    rows = arrange(units)
    notes.append(f"rows {rows}")
    problems += order_problems(group, rows)
    problems += centroid_problems(group, units, notes)
    problems += alike_problems(cell, group, units, notes)
    for extra in EXTRA_CHECKS.get(group.kind, []):
        problems += extra(cell, group, units, notes)
    return problems


@dataclass
class Report:
    groups: int = 0
    rings: int = 0
    problems: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def lines(self, verbose=False):
        if verbose:
            yield from self.notes
        yield from self.problems
        yield f"structure: {self.groups} groups, {self.rings} rings, {len(self.problems)} problems"


def check_file(path, gds_folder, report):
    path = Path(path)
    label = path.name.removesuffix(".groups.json")
    try:
        data = json.loads(path.read_text())
        cell_name = data["cell"]
        items = data["groups"]
        if not isinstance(cell_name, str) or not isinstance(items, list):
            raise ValueError("'cell' must be a name and 'groups' a list")
    except (OSError, ValueError, KeyError, TypeError) as error:
        report.problems.append(f"{label}: cannot read description {path}: {error}")
        return

    groups = []
    for number, item in enumerate(items, 1):
        report.groups += 1
        name = item.get("name", f"group {number}") if isinstance(item, dict) else f"group {number}"
        try:
            groups.append(described.Group(**item))
        except (TypeError, ValueError) as error:
            report.problems.append(f"{cell_name}/{name}: cannot read description: {error}")

    gds = Path(gds_folder or path.parent) / f"{cell_name}.gds"
    if not gds.is_file():
        report.problems.append(f"{cell_name}: no GDS {gds}")
        return
    try:
        cell = Cell(gds, cell_name)
    except StructureError as error:
        report.problems.append(f"{cell_name}: {error}")
        return
    for group in groups:
        notes = []
        problems = check_group(cell, group, notes)
        report.notes.extend(f"{cell_name}/{group.name}: {note}" for note in notes)
        report.problems.extend(f"{cell_name}/{group.name}: {message}" for message in problems)

    # every ring of the cell, whether a group names it or not
    rings, problems = closed_rings(cell)
    for ring in rings:
        problems += ring_contact_problems(cell, ring)
    report.rings += len(rings)
    report.problems.extend(f"{cell_name}: {message}" for message in problems)


def check_files(paths, gds_folder=None):
    report = Report()
    if not paths:
        report.problems.append(f"{gds_folder}: no *.groups.json")
    for path in paths:
        check_file(path, gds_folder, report)
    return report


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python -m lugworm.checks.structure",
        description="Fails unless every matched group is drawn as its description says.")
    parser.add_argument("--gds-folder", help="folder of the GDS files (default: beside each description, "
                                             "and build/gds when no description is named)")
    parser.add_argument("-v", "--verbose", action="store_true", help="print the figures of every group too")
    parser.add_argument("files", nargs="*", metavar="CELL.groups.json")
    options = parser.parse_args(arguments)

    paths = options.files
    if not paths:
        options.gds_folder = options.gds_folder or "build/gds"
        paths = sorted(Path(options.gds_folder).glob("*.groups.json"))
    report = check_files(paths, options.gds_folder)
    for line in report.lines(options.verbose):
        print(line)
    return 0 if not report.problems else 1


if __name__ == "__main__":
    sys.exit(main())
