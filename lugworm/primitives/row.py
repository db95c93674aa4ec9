"""One MOS row of matched devices in a guard ring, routed on met1 stubs and met2 tracks."""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Text

from lugworm.groups import Group
from lugworm.primitives import rings
from lugworm.tech import RULES as R
from lugworm.tech import grids
from lugworm.tech import templates as T

TRACK = 300  # met2 track width
TRACK_PITCH = 600
STRAP_PITCH = 560

# vertical plan, nm
FAR_TRACK_Y = 700  # lowest track below the row
NO_TRACK_Y = 250  # stand-in when none below
ROW_GAP = 450  # track below to poly end
GATE_TRACK_GAP = 400  # row top to track above
RING_GAP = 400  # highest track to ring


class RowSpec:
    """A row of gates: the net of every gate and of every diffusion region, dummies included."""

    def __init__(self, flavour, w, l, gate_nets, sd_nets, below, above, bulk="bulk",
                 members=None, letters=None, twisted=()):
        if len(sd_nets) != len(gate_nets) + 1:
            raise ValueError("a row needs one more diffusion region than gates")
        self.flavour = flavour
        self.w = w
        self.l = l
        self.gate_nets = list(gate_nets)
        self.sd_nets = list(sd_nets)
        self.below = list(below)
        self.above = list(above)
        self.bulk = bulk
        self.members = members or {}
        self.letters = list(letters) if letters is not None else None
        self.twisted = [tuple(pair) for pair in twisted]
        if self.letters is not None and len(self.letters) != len(self.gate_nets):
            raise ValueError("a row needs one unit letter for every gate")
        for net in self.sd_nets:
            if net not in self.below:
                raise ValueError(f"diffusion net {net} has no track below the row")
        for net in self.gate_nets:
            if net not in self.above and net != bulk:
                raise ValueError(f"gate net {net} has no track above the row")


def unit_nets(order, drains, gates, source, off):
    """Gate nets, diffusion nets and unit letters of a row of source-centred units.

    Each unit is two fingers around its own source, so no finger shares its source with
    another unit or with a dummy, and every unit sees the same source contacts. Units of one
    member next to each other share a drain; units of different members are parted by an off
    gate. The row-end dummies are shorted on the drain of the unit beside them.
    """
    gate_nets, sd_nets, letters = [off], [drains[order[0]]] * 2, ["-"]
    for index, unit in enumerate(order):
        if index and unit != order[index - 1]:
            gate_nets.append(off)
            sd_nets.append(drains[unit])
            letters.append("-")
        gate_nets += [gates[unit], gates[unit]]
        sd_nets += [source, drains[unit]]
        letters += [unit, unit]
    gate_nets.append(off)
    sd_nets.append(drains[order[-1]])
    letters.append("-")
    return gate_nets, sd_nets, letters


def build_row(name, spec, ports):
    """Place and route one matched row; returns the laygo2 Design."""
    dsn = Design(name=name, libname="lugworm")
    template = T.nmos_lvt if spec.flavour == "n" else T.pmos_lvt
    row = T.MosRow(spec.flavour, spec.w, spec.l, len(spec.gate_nets) - 2, dummies=1)

    straps = [net for net in spec.below if net in spec.above]
    above = list(spec.above)
    if spec.bulk in spec.gate_nets and spec.bulk not in above:
        above.append(spec.bulk)

    # vertical plan
    ring = T.TAP
    below_y = [FAR_TRACK_Y + index * TRACK_PITCH for index in range(len(spec.below))]
    row_y = (below_y[-1] if below_y else NO_TRACK_Y) + ROW_GAP + R["poly_endcap"]
    above_y = [row_y + row.top + GATE_TRACK_GAP + index * TRACK_PITCH for index in range(len(above))]
    top_ring_y = (above_y[-1] if above_y else row_y + row.top) + RING_GAP
    height = top_ring_y + ring

    # horizontal plan
    strap_x = [700 + index * STRAP_PITCH for index in range(len(straps))]
    row_x = (strap_x[-1] + 300 if strap_x else 400) + 400
    row_x1 = row_x + row.width
    right_strap_x = [row_x1 + (row_x - x) for x in strap_x]
    right_ring_x = row_x1 + row_x - ring
    width = right_ring_x + ring

    # device row on its placement grid
    place = grids.placement_grid("mos", row.pitch, row.top, origin=(row_x, row_y))
    mos = template.generate(name="row", params=dict(w=row.w, l=row.l, nf=row.nf))
    dsn.place(inst=mos, grid=place, mn=[0, 0])

    # ring
    rings.draw(dsn, "ptap" if spec.flavour == "n" else "ntap", width, height)

    # routing grid: met1 columns at every stub and strap, met2 rows at every track
    columns = sorted({*(row_x + row.sd_x(k) for k in range(row.gates + 1)),
                      *(row_x + row.gate_x(k) for k in range(row.gates)),
                      *strap_x, *right_strap_x, ring // 2, right_ring_x + ring // 2})
    sd_end = row_y + row.sd_metal()[0] + 100
    gate_end = row_y + (row.gate_pad()[0] + row.gate_pad()[1]) // 2
    rows_y = sorted({*below_y, *above_y, sd_end, gate_end})
    grid = grids.routing_grid("met1", "met2", columns, rows_y, vwidth=T.STUB, hwidth=TRACK)
    col = {x: index for index, x in enumerate(columns)}
    line = {y: index for index, y in enumerate(rows_y)}

    twists = twist_plan(spec, row, row_x, dict(zip(spec.below, below_y)), dict(zip(above, above_y)))

    def level(net, x, levels):
        if net in twists:
            return twists[net]["left" if x < twists[net]["centre"] else "right"]
        return levels[net]

    # diffusion stubs down to their tracks
    for k, net in enumerate(spec.sd_nets):
        x = row_x + row.sd_x(k)
        y = level(net, x, dict(zip(spec.below, below_y)))
        dsn.route(grid=grid, mn=[[col[x], line[sd_end]], [col[x], line[y]]], via_tag=[False, True])

    # gate stubs up to their tracks
    for k, net in enumerate(spec.gate_nets):
        x = row_x + row.gate_x(k)
        y = level(net, x, dict(zip(above, above_y)))
        dsn.route(grid=grid, mn=[[col[x], line[gate_end]], [col[x], line[y]]], via_tag=[False, True])

    # tracks, all of one length, straps and ring taps at both ends
    x_left = strap_x[0] if strap_x else row_x + row.sd_x(0)
    x_right = right_strap_x[0] if right_strap_x else row_x + row.sd_x(row.gates)
    right_end = {}
    for net, y in list(zip(spec.below, below_y)) + list(zip(above, above_y)):
        if net in twists:
            continue
        right_end[net] = y
        if net == spec.bulk:
            dsn.route(grid=grid, mn=[[col[ring // 2], line[y]], [col[right_ring_x + ring // 2], line[y]]],
                      via_tag=[True, True])
        else:
            dsn.route(grid=grid, mn=[[col[x_left], line[y]], [col[x_right], line[y]]])
    for net, twist in twists.items():
        right_end[net] = twist["right"]
        draw_twist(dsn, grid, col, line, twist, x_left, x_right)
    for index, net in enumerate(straps):
        y0 = below_y[spec.below.index(net)]
        y1 = above_y[above.index(net)]
        for x in (strap_x[index], right_strap_x[index]):
            dsn.route(grid=grid, mn=[[col[x], line[y0]], [col[x], line[y1]]], via_tag=[True, True])

    # port labels on metal
    for net, y in right_end.items():
        if net in ports and net != spec.bulk:
            label(dsn, net, "met2", x_right - 400, y - TRACK // 2, x_right, y + TRACK // 2)
    label(dsn, spec.bulk, "met1", width // 2 - 200, 40, width // 2 + 200, 300)

    if spec.letters is not None:
        gate_letters = list(spec.letters)
    else:
        letters = {net: letter for letter, net in spec.members.items()}
        gate_letters = ["-"] * row.gates
        for k in range(row.dummies, row.gates - row.dummies):
            # a finger belongs to the unit whose drain lies beside it
            left, right = spec.sd_nets[k], spec.sd_nets[k + 1]
            gate_letters[k] = letters.get(left) or letters[right]
    group = Group(name=name, kind="mos", ring="ptap" if spec.flavour == "n" else "ntap",
                  members=dict(spec.members), rows=["".join(gate_letters)],
                  dummies=sorted({net for net, letter in zip(spec.gate_nets, gate_letters) if letter == "-"}),
                  region=[row_x, row_y, row_x1, row_y + row.w], fingers=2)
    dsn.params = dict(width=width, height=height, row_x=row_x, row_y=row_y,
                      pitch=row.pitch, gates=row.gates, groups=[group])
    return dsn


def label(dsn, net, metal, x0, y0, x1, y1):
    dsn.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[metal, "pin"], netname=net, name=f"pin_{net}"))
    dsn.append(Text(xy=[(x0 + x1) // 2, (y0 + y1) // 2], layer=[metal, "label"], text=net,
                    name=f"label_{net}"))


def twist_plan(spec, row, row_x, below, above):
    """Track levels of each twisted pair of nets, swapped at the centre gate of the row.

    The net that meets the centre from the left takes the level farther from the row on the
    left half and the nearer one on the right half, and the other net the reverse, so a row
    whose unit order reads the same from the right with the members exchanged has equal
    wiring on both nets. The centre gate must be a separator between the two.
    """
    plans = {}
    if not spec.twisted:
        return plans
    if row.gates % 2 == 0:
        raise ValueError("a twisted row needs a gate at its centre")
    centre = row.gates // 2
    x_centre = row_x + row.gate_x(centre)
    for first, second in spec.twisted:
        if first in below and second in below:
            levels, sign = below, -1
            left, right = spec.sd_nets[centre], spec.sd_nets[centre + 1]
            stubs = (row.sd_x(centre), row.sd_x(centre + 1))
            bridge = (row.gate_x(centre - 1), row.gate_x(centre + 2))
        elif first in above and second in above:
            levels, sign = above, 1
            left, right = spec.gate_nets[centre - 1], spec.gate_nets[centre + 1]
            stubs = (row.gate_x(centre - 1), row.gate_x(centre + 1))
            bridge = (row.sd_x(centre - 1), row.gate_x(centre + 2))
        else:
            raise ValueError(f"nets {first} and {second} are not on tracks of one side of the row")
        if {left, right} != {first, second}:
            raise ValueError(f"the centre of the row lies between {left} and {right}, "
                             f"not between {first} and {second}")
        ys = sorted((levels[first], levels[second]))
        far, near = (ys[0], ys[1]) if sign < 0 else (ys[1], ys[0])
        plans[left] = dict(centre=x_centre, left=far, right=near, stub=row_x + stubs[0],
                           bridge=(row_x + bridge[0], row_x + bridge[1]))
        # The other net gets a met3 tab on its own far track, farther right, half as long as
        # the bridge: it lies over the first net's track all along, where the bridge lies
        # over a gap, and at full length it gave the other net twice the bridge's capacitance.
        start = row_x + bridge[0] + 5 * row.pitch
        tab = (start, start + (bridge[1] - bridge[0]) // 2)
        if tab[1] + BRIDGE > row_x + row.sd_x(row.gates):
            raise ValueError("the row is too short for the twisted tracks' balancing tab")
        plans[right] = dict(centre=x_centre, left=near, right=far, stub=row_x + stubs[1], tab=tab)
    return plans


BRIDGE = 400  # met3 width


def draw_twist(dsn, grid, col, line, twist, x_left, x_right):
    """Both halves of one twisted net; the net on the far level at the left crosses on met3."""
    stub = twist["stub"]
    if "bridge" not in twist:
        dsn.route(grid=grid, mn=[[col[x_left], line[twist["left"]]], [col[stub], line[twist["left"]]]])
        dsn.route(grid=grid, mn=[[col[stub], line[twist["right"]]], [col[x_right], line[twist["right"]]]])
        dsn.route(grid=grid, mn=[[col[stub], line[twist["left"]]], [col[stub], line[twist["left"]]]],
                  via_tag=[True, False])
        x0, x1 = twist["tab"]
        bridge(dsn, x0, x1, twist["right"], twist["left"], ends=[(x0, twist["right"])])
        return

    x0, x1 = twist["bridge"]
    far, near = twist["left"], twist["right"]
    dsn.route(grid=grid, mn=[[col[x_left], line[far]], [col[stub], line[far]]])
    dsn.route(grid=grid, mn=[[col[x1], line[near]], [col[x_right], line[near]]])
    bridge(dsn, x0, x1, far, near, ends=[(x0, far), (x1, near)])


def bridge(dsn, x0, x1, start, end, ends):
    """met3 up from level start at x0, along level end to x1, with via2 at the given ends."""
    half = BRIDGE // 2
    dsn.append(T.rect(x0 - half, min(start, end) - half, x0 + half, max(start, end) + half, "met3"))
    dsn.append(T.rect(x0 - half, end - half, x1 + half, end + half, "met3"))
    for x, y in ends:
        via = T.via2.generate(name=None, params={})
        via.xy = np.array([x, y])
        dsn.append(via)
