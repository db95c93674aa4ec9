"""Five-transistor OTA assembled from a pair, a PMOS mirror load and an NMOS tail mirror."""

from lugworm.blocks import assemble as A
from lugworm.primitives import mirror, pair

NAME = "demo_ota5"
PORTS = ["inp", "inm", "out", "ibias", "vdd", "vss"]
ORDER = ["vss", "tail", "d1", "out", "vdd"]

# sizes in um, load 1:1 (ODDO), tail mirror 1:2 (ODO)
PAIR = dict(flavour="n", w=1.0, l=0.5, units=4)
LOAD = dict(flavour="p", w=2.0, l=1.0, diode_units=2, out_units=2)
TAIL = dict(flavour="n", w=2.0, l=1.0, diode_units=1, out_units=2)

NETS = {
    "tail": {"in": "ibias", "out": "tail", "src": "vss", "bulk": "vss"},
    "pair": {"ina": "inp", "inb": "inm", "outa": "d1", "outb": "out", "tail": "tail", "bulk": "vss"},
    "load": {"in": "d1", "out": "out", "src": "vdd", "bulk": "vdd"},
}


def layout(name=NAME):
    tail = mirror.layout(f"{name}_tail", **TAIL)
    differential = pair.layout(f"{name}_pair", **PAIR)
    load = mirror.layout(f"{name}_load", **LOAD)
    tail_box, pair_box, load_box = (A.bounds(design) for design in (tail, differential, load))

    # NMOS row at the bottom, the channel above it, the load above the channel
    pair_x = tail_box[2] + A.SPACE - pair_box[0]
    row_top = max(tail_box[3], pair_box[3])
    channel = row_top + A.CHANNEL_CLEARANCE
    load_y = row_top + A.channel_height(len(ORDER)) - load_box[1]
    row_middle = (tail_box[0] + pair_x + pair_box[2]) // 2
    load_x = row_middle - (load_box[0] + load_box[2]) // 2
    load_x -= load_x % 5

    children = [A.Child("tail", tail, 0, 0, NETS["tail"]),
                A.Child("pair", differential, pair_x, 0, NETS["pair"]),
                A.Child("load", load, load_x, load_y, NETS["load"])]
    return A.assemble(name, children, PORTS, channel=channel, order=ORDER)
