"""Integrator OTAs ota_pin and ota_nin, assembled from rows, pairs, mirrors, resistor arrays and a MiM unit."""

from dataclasses import dataclass, field

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from lugworm import netlist_res
from lugworm.blocks import assemble as A
from lugworm.groups import Group
from lugworm.netlist import MODELS
from lugworm.netlist_cap import MODEL as CAPACITOR
from lugworm.primitives import mirror, pair, resarray, rings
from lugworm.primitives.row import RowSpec, build_row, label
from lugworm.tech import nm
from lugworm.tech import templates as T

PORTS = ["inp", "inm", "out", "vdd", "vss", "en"]
RAILS = {"n": "vss", "p": "vdd"}
RESISTOR = netlist_res.model(dict(kind="high", w=0.35))

GAP = 1300  # between children, the n-well space rounded up
RING_GAP = 1000  # MiM plate to its ring
TAB = 1800  # MiM plate edge to the centre of its port pins, past the 1.2 um plate space
PIN = 400


class OtaError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One transistor of the schematic, drawn as fingers of the row's width with a shared drain."""
    name: str
    drain: str
    gate: str
    source: str
    fingers: int = 2


@dataclass
class Part:
    """A child of the block with what its schematic lines need."""
    name: str
    design: Design
    nets: dict  # child port: block net
    lines: list = field(default_factory=list)


# MOS rows

def arrange(devices):
    """Gate nets, diffusion nets and the device of every gate of a row, left to right.

    A dummy gate on the row's bulk ends the row at both sides and stands between two units
    whose facing diffusions are on different nets. Row-local names use "bulk" for the rail.
    """
    gates, regions, owners = [], [], []
    for device in devices:
        if device.fingers < 1:
            raise OtaError(f"device {device.name} needs at least one finger, not {device.fingers}")
        # an odd unit starts on its drain, so that a following unit can share its source
        first, second = (device.drain, device.source) if device.fingers % 2 else (device.source, device.drain)
        sequence = [first if i % 2 == 0 else second for i in range(device.fingers + 1)]
        if regions and sequence[0] != regions[-1] and sequence[-1] == regions[-1]:
            sequence.reverse()
        if not regions or sequence[0] != regions[-1]:
            regions += [sequence[0]] if regions else [sequence[0], sequence[0]]
            gates.append("bulk")
            owners.append(None)
        gates += [device.gate] * device.fingers
        owners += [device] * device.fingers
        regions += sequence[1:]
    gates.append("bulk")
    owners.append(None)
    regions.append(regions[-1])
    return gates, regions, owners


def local(device, rail):
    def name(net):
        return "bulk" if net == rail else net
    return Device(device.name, name(device.drain), name(device.gate), name(device.source), device.fingers)


def finger_lines(child, flavour, w, l, gates, regions, owners, nets):
    """One schematic instance per gate, dummies included, in row order."""
    model = MODELS[flavour]
    rail = nets["bulk"]
    area, perimeter = round(0.17 * w, 4), round(w + 0.34, 4)
    lines, count = [], {}
    for k, gate in enumerate(gates):
        left, right = nets[regions[k]], nets[regions[k + 1]]
        owner = owners[k]
        if owner is None:
            name = f"XD_{child}_{k}"
            drain, source = left, right
        else:
            index = count.get(owner.name, 0)
            count[owner.name] = index + 1
            name = f"X{owner.name}_{index}"
            drain = nets[owner.drain]
            source = right if left == drain else left
        lines.append(f"{name} {drain} {nets[gate]} {source} {rail} {model} w={w:g} l={l:g} "
                     f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    return lines


def device_row(child, flavour, w, l, devices, letters=None, internal=()):
    """A row of any devices; letters (device name: unit letter) makes it a matched group.

    Nets in internal stay inside the row, on its own tracks, and get no port.
    """
    if flavour not in RAILS:
        raise OtaError(f"unknown flavour {flavour!r}, use 'n' or 'p'")
    rail = RAILS[flavour]
    gates, regions, owners = arrange([local(device, rail) for device in devices])
    below = list(dict.fromkeys(regions))
    above = [net for net in dict.fromkeys(gates) if net != "bulk"]
    members = {}
    if letters:
        members = {letters[d.name]: local(d, rail).drain for d in devices}
    # build_row names every inner gate after the diffusion on its left, so each such net gets a
    # placeholder letter here; the row's real group is written below.
    inner = list(dict.fromkeys(regions[1:len(gates) - 1]))
    placeholders = {chr(ord("a") + index): net for index, net in enumerate(inner)}
    spec = RowSpec(flavour, nm(w), nm(l), gates, regions, below=below, above=above,
                   members=placeholders)
    nets = {net: net for net in below + above}
    nets["bulk"] = rail
    if stray := sorted(set(internal) - set(nets)):
        raise OtaError(f"internal net {', '.join(stray)} is on no device of row {child}")
    ports = {net: block for net, block in nets.items() if net not in internal}
    design = build_row(child, spec, list(ports))
    if letters:
        p = design.params
        row = "".join("-" if owner is None else letters[owner.name] for owner in owners)
        x1 = p["row_x"] + T.SD + p["gates"] * p["pitch"]
        design.params["groups"] = [Group(name=child, kind="mos", ring="ptap" if flavour == "n" else "ntap",
                                         members=members, rows=[row], dummies=["bulk"],
                                         region=[p["row_x"], p["row_y"], x1, p["row_y"] + nm(w)],
                                         fingers=2)]
    else:
        design.params["groups"] = []
    part = Part(child, design, ports)
    part.lines = finger_lines(child, flavour, w, l, gates, regions, owners, nets)
    return part


def primitive_lines(child, spec, devices, nets, w, l):
    """Schematic lines of a pair or mirror, each unit finger owned by the member whose drain it touches."""
    by_drain = {device.drain: device for device in devices}
    owners = []
    for k, letter in enumerate(spec.letters):
        if letter == "-":
            owners.append(None)
        else:
            owners.append(by_drain[spec.members[letter]])
    return finger_lines(child, spec.flavour, w, l, spec.gate_nets, spec.sd_nets, owners, nets)


def input_pair(child, flavour, w, l, units, minus, plus, drains=("d1", "o1")):
    """Pair with ina on inm (the device named minus) and inb on inp (plus); drains are theirs in that order."""
    design = pair.layout(child, flavour, w, l, units)
    nets = {"ina": "inm", "inb": "inp", "outa": drains[0], "outb": drains[1], "tail": "tail",
            "bulk": RAILS[flavour]}
    spec = pair.spec(flavour, w, l, units)
    devices = [Device(minus, "outa", "ina", "tail"), Device(plus, "outb", "inb", "tail")]
    part = Part(child, design, nets)
    part.lines = primitive_lines(child, spec, devices, nets, w, l)
    return part


def current_mirror(child, flavour, w, l, diode_units, out_units, diode, output, nets):
    design = mirror.layout(child, flavour, w, l, diode_units, out_units)
    spec = mirror.spec(flavour, w, l, diode_units, out_units)
    devices = [Device(diode, "in", "in", "src"), Device(output, "out", "in", "src")]
    part = Part(child, design, nets)
    part.lines = primitive_lines(child, spec, devices, nets, w, l)
    return part


# resistors and the Miller capacitor

def resistors(child, l, units, chains):
    """Two interleaved resistors; chains gives the device name and the two end nets of each."""
    design = resarray.layout(child, "high", 0.35, l, 2, units)
    nets = {"bulk": "vss"}
    lines = []
    for letter, (device, start, end) in zip("ab", chains):
        nets[f"{letter}1"], nets[f"{letter}2"] = start, end
        nodes = [start, *(f"{device.lower()}_{j}" for j in range(1, units)), end]
        lines += [f"X{device}_{j} {nodes[j]} {nodes[j + 1]} vss {RESISTOR} l={l:g}" for j in range(units)]
    lines = [f"XD_{child}_0 vss vss vss {RESISTOR} l={l:g}", *lines,
             f"XD_{child}_1 vss vss vss {RESISTOR} l={l:g}"]
    # Two halves of one resistor in series are no matched pair, so the array keeps no group.
    if nets["a2"] == nets["b1"]:
        design.params["groups"] = []
    part = Part(child, design, nets)
    part.lines = lines
    return part


def miller(child, side, top, bottom):
    """One MiM unit in a P-tap ring, its top plate and bottom plate brought up to pins above it."""
    if isinstance(side, bool) or not isinstance(side, (int, float)) or not np.isfinite(side):
        raise OtaError(f"side={side!r} must be a number of um")
    unit = T.MimUnit(nm(side), "top")
    side_nm = unit.side
    x0 = y0 = T.TAP + RING_GAP + T.MIM_M3_ENC
    plate_top = y0 + side_nm + T.MIM_M3_ENC
    pin_y = plate_top + TAB
    trunk_x0 = x0 + side_nm // 2 - unit.trunk // 2
    middle = trunk_x0 + unit.trunk // 2

    # The bottom-plate tab keeps the plate space from the spine that will sit on the trunk.
    plate_x1 = x0 + side_nm + T.MIM_M3_ENC
    tab_x1 = max(plate_x1, middle + PIN // 2 + A.PLATE_SPACE + PIN)
    width = tab_x1 + RING_GAP + T.TAP
    height = pin_y + PIN // 2 + A.PLATE_SPACE + PIN + T.TAP

    dsn = Design(name=child, libname="lugworm")
    inst = T.mim_unit.generate(name="unit", params=dict(side=side_nm, kind="top"))
    inst.xy = np.array([x0, y0])
    dsn.append(inst)

    # top plate: the trunk carried on up; bottom plate: a met3 tab at the right
    strip_y0 = y0 + unit.strip()[0]
    dsn.append(Rect(xy=[[trunk_x0, strip_y0], [trunk_x0 + unit.trunk, pin_y + PIN // 2]],
                    layer=["met4", "drawing"], name="top_tab"))
    dsn.append(Rect(xy=[[plate_x1 - PIN, plate_top - PIN], [tab_x1, plate_top]],
                    layer=["met3", "drawing"], name="bottom_bridge"))
    dsn.append(Rect(xy=[[tab_x1 - PIN, plate_top - PIN], [tab_x1, pin_y + PIN // 2]],
                    layer=["met3", "drawing"], name="bottom_tab"))
    label(dsn, "top", "met4", middle - PIN // 2, pin_y - PIN // 2, middle + PIN // 2, pin_y + PIN // 2)
    label(dsn, "bot", "met3", tab_x1 - PIN, pin_y - PIN // 2, tab_x1, pin_y + PIN // 2)

    # The ring is tapped on its top side, so that the spine to vss does not cross the plate, and
    # that side keeps the plate space above the pins wherever the spine lands on it.
    rings.draw(dsn, "ptap", width, height)
    label(dsn, "bulk", "met1", T.TAP + 200, height - 300, T.TAP + 600, height - 40)
    dsn.params = dict(width=width, height=height, groups=[])
    part = Part(child, dsn, {"top": top, "bot": bottom, "bulk": "vss"})
    part.lines = [f"XCC {top} {bottom} {CAPACITOR} w={side:g} l={side:g}"]
    return part


# the two OTAs

def bias(pbias_w=1):
    """Constant-gm reference and start-up, alike in all four blocks but for the PMOS mirror's finger width."""
    parts = [
        device_row("nbias", "n", 1, 2,
                   [Device("MB2", "bp", "bn", "rs", 4), Device("MB1", "bn", "bn", "vss", 2),
                    Device("MB2", "bp", "bn", "rs", 4)], letters={"MB1": "A", "MB2": "B"}),
        current_mirror("pbias", "p", pbias_w, 2, 2, 2, "MB4", "MB3",
                       {"in": "bp", "out": "bn", "src": "vdd", "bulk": "vdd"}),
        device_row("nstart1", "n", 0.42, 1, [Device("MS1", "bp", "st", "bn", 1)]),
        device_row("nstart3", "n", 1, 1, [Device("MS3", "st", "bn", "vss", 1)]),
        device_row("pstart", "p", 0.42, 20, [Device("MS2", "st", "bn", "vdd", 1)]),
        resistors("rbias", 8.125, 4, [("RS_A", "rs", "rs_mid"), ("RS_B", "rs_mid", "vss")]),
    ]
    return parts


def parts_pin():
    parts = bias()
    parts += [
        input_pair("pair", "p", 5, 4, 4, "MP1", "MP2"),
        device_row("ptail", "p", 4, 2,
                   [Device("MP7", "out", "bp", "vdd"), Device("MP5", "tail", "bp", "vdd"),
                    Device("MP7", "out", "bp", "vdd"), Device("MP5", "tail", "bp", "vdd"),
                    Device("MP7", "out", "bp", "vdd")], letters={"MP5": "T", "MP7": "O"}),
        device_row("nload", "n", 8, 1,
                   [Device("MN3", "d1", "d1", "s3"), Device("MN4", "o1", "d1", "s4"),
                    Device("MN4", "o1", "d1", "s4"), Device("MN3", "d1", "d1", "s3")],
                   letters={"MN3": "A", "MN4": "B"}),
        resistors("rload", 9.825, 4, [("R3", "s3", "vss"), ("R4", "s4", "vss")]),
        device_row("nsecond", "n", 3.5, 1, [Device("MN6", "out", "o1", "vss", 4)]),
        device_row("nenable", "n", 0.42, 0.35,
                   [Device("MI1", "enb", "en", "vss", 1), Device("MH1", "o1", "enb", "vss", 1)]),
        device_row("penable", "p", 0.42, 1,
                   [Device("MI2", "enb", "en", "vdd", 1), Device("MH2", "out", "en", "vdd", 1)]),
        resistors("rzero", 5, 2, [("RZ_A", "cz", "rz_mid"), ("RZ_B", "rz_mid", "o1")]),
        miller("cc", 8, "out", "cz"),
    ]
    return parts


def parts_nin():
    parts = bias()
    parts += [
        input_pair("pair", "n", 3, 2, 4, "MN1", "MN2"),
        device_row("ntail", "n", 2, 2,
                   [Device("MN5", "tail", "bn", "vss", 3), Device("MN7", "out", "bn", "vss", 4)]),
        device_row("pload", "p", 8, 1,
                   [Device("MP3", "d1", "d1", "s3"), Device("MP4", "o1", "d1", "s4"),
                    Device("MP4", "o1", "d1", "s4"), Device("MP3", "d1", "d1", "s3")],
                   letters={"MP3": "A", "MP4": "B"}),
        resistors("rload", 7.325, 4, [("R3", "s3", "vdd"), ("R4", "s4", "vdd")]),
        device_row("psecond", "p", 3.1, 1, [Device("MP6", "out", "o1", "vdd", 6)]),
        device_row("nenable", "n", 0.42, 0.35,
                   [Device("MI1", "enb", "en", "vss", 1), Device("MH2", "out", "enb", "vss", 1)]),
        device_row("penable", "p", 0.42, 1,
                   [Device("MI2", "enb", "en", "vdd", 1), Device("MH1", "o1", "en", "vdd", 1)]),
        resistors("rzero", 5, 2, [("RZ_A", "cz", "rz_mid"), ("RZ_B", "rz_mid", "o1")]),
        miller("cc", 10, "out", "cz"),
    ]
    return parts


PLANS = {"ota_pin": parts_pin, "ota_nin": parts_nin}


# Each tier is a list of columns left to right, and each column a list of layers from the
# channel outwards, each layer a list of children side by side. Only the layer next to the
# channel may hold the MiM unit, because no spine may cross its plate.
FLOORPLANS = {
    "ota_pin": {
        "below": [[["nbias"], ["nstart1", "nstart3", "nsecond", "nenable"]], [["rbias"]], [["nload"]],
                  [["rload"]], [["rzero"]], [["cc"]]],
        "above": [[["pair"], ["pstart"]], [["ptail"], ["pbias"]], [["penable"]]],
    },
    "ota_nin": {
        "below": [[["nbias"], ["nstart1", "nstart3", "nenable"]], [["rbias"]], [["pair"], ["ntail"]],
                  [["rload"]], [["rzero"]], [["cc"]]],
        "above": [[["pbias"], ["pstart"]], [["pload"]], [["psecond"], ["penable"]]],
    },
}


def place(parts, plan, order):
    """Children of both tiers at their places, and the lower edge of the channel."""
    by_name = {p.name: p for p in parts}
    named = [name for tier in plan.values() for column in tier for layer in column for name in layer]
    if sorted(named) != sorted(by_name):
        raise OtaError(f"the floorplan places {sorted(named)}, but the children are {sorted(by_name)}")
    boxes = {name: A.bounds(p.design) for name, p in by_name.items()}

    def size(layer):
        widths = [boxes[n][2] - boxes[n][0] for n in layer]
        return sum(widths) + GAP * (len(layer) - 1), max(boxes[n][3] - boxes[n][1] for n in layer)

    def depth(column):
        return sum(size(layer)[1] for layer in column) + GAP * (len(column) - 1)

    below = max(depth(column) for column in plan["below"])
    channel = below + A.CHANNEL_CLEARANCE
    above = below + A.channel_height(len(order))

    children = []
    for tier, columns in plan.items():
        x = 0
        for column in columns:
            edge = below if tier == "below" else above
            for layer in column:
                width, height = size(layer)
                left = x
                for name in layer:
                    x0, y0, x1, y1 = boxes[name]
                    y = edge - y1 if tier == "below" else edge - y0
                    children.append(A.Child(name, by_name[name].design, left - x0, y, by_name[name].nets))
                    left += x1 - x0 + GAP
                edge = edge - height - GAP if tier == "below" else edge + height + GAP
            x += max(size(layer)[0] for layer in column) + GAP
    return children, channel


ORDERS = {
    "ota_pin": ["vss", "rs_mid", "rs", "s3", "s4", "cz", "rz_mid", "st", "enb", "en", "o1", "d1",
                "bn", "bp", "out", "tail", "vdd"],
    "ota_nin": ["vss", "rs_mid", "rs", "cz", "rz_mid", "st", "enb", "en", "tail", "bn", "o1", "d1",
                "out", "bp", "s3", "s4", "vdd"],
}


def layout(name):
    if name not in PLANS:
        raise OtaError(f"unknown OTA {name!r}, use one of {sorted(PLANS)}")
    parts = PLANS[name]()
    children, channel = place(parts, FLOORPLANS[name], ORDERS[name])
    return A.assemble(name, children, PORTS, channel=channel, order=ORDERS[name])


def layout_pin():
    return layout("ota_pin")


def layout_nin():
    return layout("ota_nin")


def schematic_lines(name):
    """Device lines of the schematic in the layout's own terms, child by child."""
    if name not in PLANS:
        raise OtaError(f"unknown OTA {name!r}, use one of {sorted(PLANS)}")
    return {p.name: p.lines for p in PLANS[name]()}
