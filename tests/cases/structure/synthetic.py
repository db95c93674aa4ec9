"""Generator of small resistor, capacitor and ring cases for the structure check, drawn with klayout.db.

The tests call it and write the GDS into their own temporary folders; no GDS is committed.
Run it as a script to write the cases into a folder for viewing:
    python tests/cases/structure/synthetic.py FOLDER
"""

import sys
from pathlib import Path

import klayout.db as kdb

from lugworm import groups, tech

RING = 340  # tap width
IMPLANT = 125  # implant past the tap
CUT = 170  # licon1 and mcon on the ring
CUT_PITCH = 340

# resistor array, nm
PITCH = 1000
BODY_W = 350
BODY_L = 2000
HEAD = 500
FIRST_X = 1000
BOTTOM_TRACK = -1500  # branch straps, 300 high
TOP_TRACK = 3500
TRACK = 300
JUMPER_Y = BOTTOM_TRACK + TRACK // 2
JUMPER_X = 3200  # first mcon of the li1 jumper

# capacitor array, nm
PLATE = 2000
PLATE_PITCH = 3000
VIA3 = 200
PAD = 600
TRUNK = 400
BAR = 400
BAR_GAP = 500  # sheet edge to bar


class Drawing:
    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = tech.RESOLUTION_UM
        self.top = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1, purpose="drawing"):
        number = (79, 20) if layer == "urpm" else tech.layer(layer, purpose)
        self.top.shapes(self.layout.layer(*number)).insert(kdb.Box(x0, y0, x1, y1))

    def label(self, metal, text, x, y):
        layer = self.layout.layer(*tech.layer(metal, "label"))
        self.top.shapes(layer).insert(kdb.Text(text, kdb.Trans(x, y)))

    def ring(self, kind, x0, y0, x1, y1, licons=None, mcons=None, met1=True):
        """A closed tap ring whose outer edge is the given box, with li1 and met1 along its middle.

        licons and mcons map a side (bottom, top, left, right) to the offsets of its cuts from
        the corner where the side starts (its left or bottom end); a side left out has a cut
        every CUT_PITCH. Cuts of the bottom and top sides are also drawn in the corners.
        """
        implant = "psdm" if kind == "ptap" else "nsdm"
        for box in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                    (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
            self.box("tap", *box)

        # li1 and met1 bands, then the cuts
        bands = [("li1", 85)] + ([("met1", 40)] if met1 else [])
        for layer, inset in bands:
            self.box(layer, x0 + inset, y0 + inset, x1 - inset, y0 + RING - inset)
            self.box(layer, x0 + inset, y1 - RING + inset, x1 - inset, y1 - inset)
            self.box(layer, x0 + inset, y0 + inset, x0 + RING - inset, y1 - inset)
            self.box(layer, x1 - RING + inset, y0 + inset, x1 - inset, y1 - inset)
        sides = {"bottom": (y0, False), "top": (y1 - RING, False),
                 "left": (x0, True), "right": (x1 - RING, True)}
        for layer, chosen in (("licon1", licons or {}), ("mcon", mcons or {})):
            for side, (across, vertical) in sides.items():
                start, end = (y0 + RING, y1 - RING) if vertical else (x0 + RING, x1 - RING)
                offsets = chosen.get(side, regular_offsets(end - start))
                if not vertical and side not in chosen:
                    offsets = [-RING + 85] + offsets + [end - start + 85]
                for offset in offsets:
                    along = start + offset
                    if vertical:
                        self.box(layer, across + 85, along, across + 85 + CUT, along + CUT)
                    else:
                        self.box(layer, along, across + 85, along + CUT, across + 85 + CUT)
        for box in ((x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + RING + IMPLANT),
                    (x0 - IMPLANT, y1 - RING - IMPLANT, x1 + IMPLANT, y1 + IMPLANT),
                    (x0 - IMPLANT, y0 - IMPLANT, x0 + RING + IMPLANT, y1 + IMPLANT),
                    (x1 - RING - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)):
            self.box(implant, *box)
        if kind == "ntap":
            self.box("nwell", x0 - 180, y0 - 180, x1 + 180, y1 + 180)

    def write(self, path):
        for index in self.layout.layer_indexes():
            region = kdb.Region(self.top.shapes(index)).merged()
            texts = [shape.text for shape in self.top.shapes(index).each() if shape.is_text()]
            self.top.shapes(index).clear()
            self.top.shapes(index).insert(region)
            for text in texts:
                self.top.shapes(index).insert(text)
        self.layout.write(str(path))


def regular_offsets(span, first=CUT_PITCH - CUT, gaps=None):
    """Offsets of cuts along a span: the first after first nm, then one every CUT_PITCH, except
    that gaps maps the number of a space between cuts (0 for the first) to its own width."""
    offsets, position, index = [], first, 0
    while position + CUT <= span:
        offsets.append(position)
        position += CUT + (gaps or {}).get(index, CUT_PITCH - CUT)
        index += 1
    return offsets


def column_x(index):
    return FIRST_X + index * PITCH


def resistor_array(folder, name="res_abba", jumper=0, marker="rpm", ring="ptap"):
    """Two branches A (ra) and B (rb) of two bodies in series, ABBA between dummies, both to com.

    The strap that joins the two A bodies runs on met1 under the row, and B's is shorter and
    nearer the row. With jumper = N, N squares of li1 (170 nm wide) replace part of A's strap.
    """
    drawing = Drawing(name)
    order = "-ABBA-"
    last = len(order) - 1

    for index in range(len(order)):
        x0 = column_x(index)
        xc = x0 + BODY_W // 2
        drawing.box("poly", x0, 0, x0 + BODY_W, BODY_L + 2 * HEAD)
        drawing.box("poly", x0, HEAD, x0 + BODY_W, HEAD + BODY_L, "res")
        for y in (HEAD // 2, HEAD + BODY_L + HEAD // 2):
            drawing.box("licon1", xc - 85, y - 85, xc + 85, y + 85)
            drawing.box("li1", x0, y - 170, x0 + BODY_W, y + 170)
            drawing.box("mcon", xc - 85, y - 85, xc + 85, y + 85)
            drawing.box("met1", x0, y - 170, x0 + BODY_W, y + 170)
            if order[index] == "-":
                drawing.label("met1", "vss", xc, y)
    for layer in (marker, "psdm", "npc"):
        drawing.box(layer, column_x(0) - 200, -200, column_x(last) + BODY_W + 200, BODY_L + 2 * HEAD + 200)

    # far ends: A1 and B1 are labelled on their pads, A2 and B2 meet on com
    top_pad = HEAD + BODY_L + HEAD // 2
    drawing.label("met1", "ra", column_x(1) + BODY_W // 2, top_pad)
    drawing.label("met1", "rb", column_x(2) + BODY_W // 2, top_pad)
    for index in (3, 4):
        drawing.box("met1", column_x(index), top_pad, column_x(index) + BODY_W, TOP_TRACK)
    drawing.box("met1", column_x(3), TOP_TRACK, column_x(4) + BODY_W, TOP_TRACK + TRACK)
    drawing.label("met1", "com", (column_x(3) + column_x(4) + BODY_W) // 2, TOP_TRACK + TRACK // 2)

    # straps between the two bodies of each branch
    bottom_pad = HEAD // 2
    b_track = BOTTOM_TRACK + 2 * TRACK
    for index in (1, 4):
        drawing.box("met1", column_x(index), BOTTOM_TRACK, column_x(index) + BODY_W, bottom_pad)
    for index in (2, 3):
        drawing.box("met1", column_x(index), b_track, column_x(index) + BODY_W, bottom_pad)
    drawing.box("met1", column_x(2), b_track, column_x(3) + BODY_W, b_track + TRACK)
    if jumper:
        far = JUMPER_X + jumper * 170
        drawing.box("met1", column_x(1), BOTTOM_TRACK, JUMPER_X + 150, BOTTOM_TRACK + TRACK)
        drawing.box("met1", far - 150, BOTTOM_TRACK, column_x(4) + BODY_W, BOTTOM_TRACK + TRACK)
        drawing.box("li1", JUMPER_X - 85, JUMPER_Y - 85, far + 85, JUMPER_Y + 85)
        for x in (JUMPER_X, far):
            drawing.box("mcon", x - 85, JUMPER_Y - 85, x + 85, JUMPER_Y + 85)
    else:
        drawing.box("met1", column_x(1), BOTTOM_TRACK, column_x(4) + BODY_W, BOTTOM_TRACK + TRACK)

    drawing.ring(ring, 0, BOTTOM_TRACK - 600, column_x(last) + BODY_W + 1000, TOP_TRACK + TRACK + 600)
    drawing.write(Path(folder) / f"{name}.gds")
    group = groups.Group(name=name, kind="res", ring="ptap", members={"A": "ra", "B": "rb"}, rows=[order],
                         dummies=["vss"], region=[column_x(0), 0, column_x(last) + BODY_W, BODY_L + 2 * HEAD])
    return groups.write(Path(folder) / f"{name}.groups.json", name, [group])


def capacitor_array(folder, name="cap_abba", order="-ABBA-", described=None, shift=None, short=None,
                    bars=False, longer=None, bare=None, spur=False):
    """MiM plates in one row on a shared met3 bottom plate, each top plate labelled on met4.

    Each plate has two via3 cuts side by side under its met4 pad. shift maps a plate's index
    in the row to the (dx, dy) of its pad and cuts, and the plate at index short has only
    its left cut. The plates of member bare have no cuts, pad or label.

    With bars, a met4 trunk takes each A plate up to a bar above the met3 sheet and each B
    plate down to a bar below it, the two drawn as mirror images. longer maps a member to
    the nm its bar is drawn longer at its right end, and spur takes B's bar through via3 and
    via2 down to a piece of met2.
    """
    drawing = Drawing(name)
    nets = {"A": "ca", "B": "cb", "-": "vss"}
    x_first = 2000
    last = x_first + (len(order) - 1) * PLATE_PITCH + PLATE
    sheet = (1500, 1500 + PLATE + 1000)
    drawing.box("met3", x_first - 500, sheet[0], last + 500, sheet[1])
    for index, letter in enumerate(order):
        x0 = x_first + index * PLATE_PITCH
        y0 = 2000
        drawing.box("capm", x0, y0, x0 + PLATE, y0 + PLATE)
        if letter == bare:
            continue
        dx, dy = (shift or {}).get(index, (0, 0))
        xc, yc = x0 + PLATE // 2 + dx, y0 + PLATE // 2 + dy
        for cut in ((-VIA3,) if index == short else (-VIA3, VIA3)):
            drawing.box("via3", xc + cut - VIA3 // 2, yc - VIA3 // 2, xc + cut + VIA3 // 2, yc + VIA3 // 2)
        drawing.box("met4", xc - PAD // 2, yc - PAD // 2, xc + PAD // 2, yc + PAD // 2)
        drawing.label("met4", nets[letter], xc, yc)

    bottom, top = 0, 2000 + PLATE + 2000
    if bars:
        bottom, top = -1000, top + 1000
        middle = (sheet[0] + sheet[1]) // 2
        columns = {letter: [x_first + index * PLATE_PITCH + PLATE // 2 for index, unit in enumerate(order)
                            if unit == letter] for letter in "AB"}
        x0 = min(x for xs in columns.values() for x in xs) - BAR // 2
        x1 = max(x for xs in columns.values() for x in xs) + BAR // 2
        reach = sheet[1] - middle + BAR_GAP
        for letter, sign in (("A", 1), ("B", -1)):
            near, far = middle + sign * reach, middle + sign * (reach + BAR)
            y0, y1 = min(near, far), max(near, far)
            drawing.box("met4", x0, y0, x1 + (longer or {}).get(letter, 0), y1)
            for x in columns[letter]:
                drawing.box("met4", x - TRUNK // 2, min(middle, y0), x + TRUNK // 2, max(middle, y1))
        if spur:
            x, y = x1 - BAR // 2, middle - (reach + BAR // 2)
            drawing.box("via3", x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)
            drawing.box("met3", x - 300, y - 300, x + 300, y + 300)
            drawing.box("via2", x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)
            drawing.box("met2", x - 300, y - 300, x + 300, y + 300)
    drawing.ring("ptap", 0, bottom, last + 2000, top)
    drawing.write(Path(folder) / f"{name}.gds")
    group = groups.Group(name=name, kind="cap", ring="ptap", members={"A": "ca", "B": "cb"},
                         rows=[described or order], dummies=["vss"],
                         region=[x_first, 2000, last, 2000 + PLATE])
    return groups.write(Path(folder) / f"{name}.groups.json", name, [group])


def ring_cell(folder, name="ring_cell", kind="ptap", width=10000, height=6000, **cuts):
    """A tap ring alone, with a description that names no group; cuts go to Drawing.ring."""
    drawing = Drawing(name)
    drawing.ring(kind, 0, 0, width, height, **cuts)
    drawing.write(Path(folder) / f"{name}.gds")
    return groups.write(Path(folder) / f"{name}.groups.json", name, [])


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    resistor_array(out)
    resistor_array(out, name="res_abba_jumper4", jumper=4)
    capacitor_array(out)
    capacitor_array(out, name="cap_aabb", order="-AABB-")
    capacitor_array(out, name="cap_bars", bars=True)
    ring_cell(out)
