"""One MOS row of matched devices in a guard ring, routed on met1 stubs and met2 tracks."""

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


class RowSpec:
    """A row of gates: the net of every gate and of every diffusion region, dummies included."""

    def __init__(self, flavour, w, l, gate_nets, sd_nets, below, above, bulk="bulk",
                 members=None):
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
        for net in self.sd_nets:
            if net not in self.below:
                raise ValueError(f"diffusion net {net} has no track below the row")
        for net in self.gate_nets:
            if net not in self.above and net != bulk:
                raise ValueError(f"gate net {net} has no track above the row")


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
    below_y = [700 + index * TRACK_PITCH for index in range(len(spec.below))]
    row_y = (below_y[-1] if below_y else 250) + 450 + R["poly_endcap"]
    above_y = [row_y + row.top + 400 + index * TRACK_PITCH for index in range(len(above))]
    top_ring_y = (above_y[-1] if above_y else row_y + row.top) + 400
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

    # diffusion stubs down to their tracks
    for k, net in enumerate(spec.sd_nets):
        x = row_x + row.sd_x(k)
        y = below_y[spec.below.index(net)]
        dsn.route(grid=grid, mn=[[col[x], line[sd_end]], [col[x], line[y]]], via_tag=[False, True])

    # gate stubs up to their tracks
    for k, net in enumerate(spec.gate_nets):
        x = row_x + row.gate_x(k)
        y = above_y[above.index(net)]
        dsn.route(grid=grid, mn=[[col[x], line[gate_end]], [col[x], line[y]]], via_tag=[False, True])

    # tracks, all of one length, straps and ring taps at both ends
    x_left = strap_x[0] if strap_x else row_x + row.sd_x(0)
    x_right = right_strap_x[0] if right_strap_x else row_x + row.sd_x(row.gates)
    for net, y in list(zip(spec.below, below_y)) + list(zip(above, above_y)):
        if net == spec.bulk:
            dsn.route(grid=grid, mn=[[col[ring // 2], line[y]], [col[right_ring_x + ring // 2], line[y]]],
                      via_tag=[True, True])
        else:
            dsn.route(grid=grid, mn=[[col[x_left], line[y]], [col[x_right], line[y]]])
    for index, net in enumerate(straps):
        y0 = below_y[spec.below.index(net)]
        y1 = above_y[above.index(net)]
        for x in (strap_x[index], right_strap_x[index]):
            dsn.route(grid=grid, mn=[[col[x], line[y0]], [col[x], line[y1]]], via_tag=[True, True])

    # port labels on metal
    labelled = set()
    for net, y in list(zip(spec.below, below_y)) + list(zip(above, above_y)):
        if net in ports and net != spec.bulk and net not in labelled:
            labelled.add(net)
            label(dsn, net, "met2", x_right - 400, y - TRACK // 2, x_right, y + TRACK // 2)
    label(dsn, spec.bulk, "met1", width // 2 - 200, 40, width // 2 + 200, 300)

    letters = {net: letter for letter, net in spec.members.items()}
    gate_letters = ["-"] * row.gates
    for k in range(row.dummies, row.gates - row.dummies):
        # a finger belongs to the unit whose drain lies beside it
        left, right = spec.sd_nets[k], spec.sd_nets[k + 1]
        gate_letters[k] = letters.get(left) or letters[right]
    group = Group(name=name, kind="mos", ring="ptap" if spec.flavour == "n" else "ntap",
                  members=dict(spec.members), rows=["".join(gate_letters)],
                  dummies=sorted({spec.gate_nets[0], spec.gate_nets[-1]}),
                  region=[row_x, row_y, row_x1, row_y + row.w], fingers=2)
    dsn.params = dict(width=width, height=height, row_x=row_x, row_y=row_y,
                      pitch=row.pitch, gates=row.gates, groups=[group])
    return dsn


def label(dsn, net, metal, x0, y0, x1, y1):
    dsn.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[metal, "pin"], netname=net, name=f"pin_{net}"))
    dsn.append(Text(xy=[(x0 + x1) // 2, (y0 + y1) // 2], layer=[metal, "label"], text=net,
                    name=f"label_{net}"))
