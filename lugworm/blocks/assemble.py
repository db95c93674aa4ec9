"""Blocks placed from primitive Designs and routed on met3 spines and met4 tracks."""

from dataclasses import dataclass, field, replace

import klayout.db as kdb
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance

from lugworm.export import flatten
from lugworm.tech import RULES as R
from lugworm.tech import snap
from lugworm.tech import templates as T

SPINE = 400  # met3 width
SPINE_PITCH = 800  # least distance between two spine centres
SPINE_END = 190  # met3 past a via centre, the via3 end enclosure
TRACK = 400  # met4 width
TRACK_SPACE = 400
TRACK_END = 165  # met4 past the outer via3 centre
CHANNEL_CLEARANCE = 400  # child box to the nearest track edge

# least space between the boxes of two children
SPACE = 380  # nsdm.1 and psdm.1, the widest space at the edge of our primitives
NWELL_SPACE = R["nwell_space"]  # nwell.2a, the wells of two children never merge
PLATE_SPACE = 1200  # capm.2b, a MiM bottom plate to other met3

METALS = ("met1", "met2", "met3", "met4")
METAL_SPACE = {"met1": R["m1_space"], "met2": R["m2_space"], "met3": R["m3_space"], "met4": R["m4_space"]}
CUT_SPACE = {"via": R["via1_space"], "via2": R["via2_space"], "via3": R["via3_space"]}
MET3_AREA = 240000  # m3.6, nm2

# Vias from a port's metal up to its spine, and the half size of the pad that must lie on the
# port's own metal. via1 is turned so that its met1 pad runs along a horizontal ring strip.
ACCESS = {
    "met1": ([(T.via1, "R90"), (T.via2, "R0")], (160, 130)),
    "met2": ([(T.via2, "R0")], (185, 140)),
    "met3": ([], (SPINE // 2, SPINE_END)),
    "met4": ([(T.via3, "R0")], (165, 165)),
}


class AssemblyError(ValueError):
    pass


@dataclass
class Child:
    """A primitive's Design placed at (x, y), with the block net of every one of its ports."""
    name: str
    design: Design
    x: int
    y: int
    nets: dict


@dataclass
class Port:
    child: str
    name: str
    net: str
    layer: str
    box: tuple  # pin box in block coordinates
    intervals: list = field(default_factory=list)  # x ranges that can take the spine

    @property
    def key(self):
        return f"{self.child}.{self.name}"

    @property
    def y(self):
        return (self.box[1] + self.box[3]) // 2


@dataclass
class Placed:
    child: Child
    box: tuple
    nwell: bool
    capm: bool
    metal: dict  # layer: merged kdb.Region in block coordinates
    cuts: dict
    ports: dict  # port name: Port


def um(value):
    return f"{value / 1000:.3f}"


# children

def bounds(design):
    """Box of everything a design draws, pins and labels left out: (x0, y0, x1, y1)."""
    boxes, _ = flatten(design)
    corners = np.array([np.sort(np.asarray(xy), axis=0) for _, purpose, xy in boxes
                        if purpose != "pin"])
    if not len(corners):
        raise AssemblyError(f"design {design.name} draws nothing")
    return (int(corners[:, 0, 0].min()), int(corners[:, 0, 1].min()),
            int(corners[:, 1, 0].max()), int(corners[:, 1, 1].max()))


def read_child(child):
    if child.design.params is None or "groups" not in child.design.params:
        raise AssemblyError(f"child {child.name} has no groups in its params")
    boxes, _ = flatten(child.design)
    dx, dy = child.x, child.y
    regions = {}
    for name, purpose, xy in boxes:
        if purpose not in ("drawing", "pin"):
            continue
        xy = np.sort(np.asarray(xy), axis=0)
        box = kdb.Box(int(xy[0][0]) + dx, int(xy[0][1]) + dy, int(xy[1][0]) + dx, int(xy[1][1]) + dy)
        regions.setdefault(name, kdb.Region()).insert(box)
    x0, y0, x1, y1 = bounds(child.design)
    metal = {layer: regions.get(layer, kdb.Region()).merged() for layer in METALS}
    cuts = {layer: regions.get(layer, kdb.Region()).merged() for layer in CUT_SPACE}

    pins = {}
    for _, item in child.design.items():
        if isinstance(item, Pin) and item.netname not in pins:
            xy = np.sort(np.asarray(item.xy), axis=0)
            pins[item.netname] = (str(item.layer[0]), (int(xy[0][0]) + dx, int(xy[0][1]) + dy,
                                                      int(xy[1][0]) + dx, int(xy[1][1]) + dy))
    for port in child.nets:
        if port not in pins:
            raise AssemblyError(f"child {child.name} has no port {port!r}; its ports are "
                                f"{', '.join(sorted(pins))}")
    if missing := sorted(set(pins) - set(child.nets)):
        raise AssemblyError(f"port {', '.join(missing)} of child {child.name} is on no block net")
    ports = {}
    for port, (layer, box) in pins.items():
        if layer not in ACCESS:
            raise AssemblyError(f"port {child.name}.{port} is on {layer}, which the router cannot reach")
        ports[port] = Port(child.name, port, child.nets[port], layer, box)
    return Placed(child, (x0 + dx, y0 + dy, x1 + dx, y1 + dy), not regions.get(
        "nwell", kdb.Region()).is_empty(), not regions.get("capm", kdb.Region()).is_empty(),
        metal, cuts, ports)


def space_between(a, b):
    if a.nwell and b.nwell:
        return NWELL_SPACE
    if a.capm or b.capm:
        return PLATE_SPACE
    return SPACE


def check_overlaps(placed):
    for index, a in enumerate(placed):
        for b in placed[index + 1:]:
            space = space_between(a, b)
            gap_x = max(b.box[0] - a.box[2], a.box[0] - b.box[2])
            gap_y = max(b.box[1] - a.box[3], a.box[1] - b.box[3])
            if max(gap_x, gap_y) < space:
                raise AssemblyError(
                    f"children {a.child.name} and {b.child.name} overlap: their boxes are "
                    f"{um(max(gap_x, gap_y))} um apart, under the {um(space)} um they need")


# spines

def access(port, metal):
    """x ranges where the via pad of a port lies wholly on the port's own metal."""
    half_x, half_y = ACCESS[port.layer][1]
    x0, y0, x1, y1 = port.box
    own = metal.interacting(kdb.Region(kdb.Box(x0, y0, x1, y1)))
    if own.is_empty():
        return []
    y = port.y
    left, right = own.bbox().left, own.bbox().right
    band = kdb.Region(kdb.Box(left, y - half_y, right, y + half_y))
    gaps = band - own
    free = [(left + half_x, right - half_x)]
    for gap in gaps.each():
        free = subtract(free, gap.bbox().left - half_x, gap.bbox().right + half_x)
    return [(snap_up(a), snap_down(b)) for a, b in free if snap_up(a) <= snap_down(b)]


def clear_of(intervals, met3):
    """Intervals less the x of a child's own met3, which a spine rising over the child would touch."""
    reach = SPINE // 2 + METAL_SPACE["met3"]
    for piece in met3.each():
        box = piece.bbox()
        intervals = subtract(intervals, snap_down(box.left - reach), snap_up(box.right + reach))
    return intervals


def snap_up(value):
    return -snap_down(-value)


def snap_down(value):
    return int(value // 5) * 5


def subtract(intervals, low, high):
    """Intervals less the open range (low, high)."""
    out = []
    for a, b in intervals:
        if high <= a or low >= b:
            out.append((a, b))
            continue
        if a <= low:
            out.append((a, low))
        if high <= b:
            out.append((high, b))
    return out


def spine_span(port_y, track_y):
    """Lower and upper end of a spine's met3, grown away from the track to the least area."""
    low, high = sorted((port_y, track_y))
    low, high = low - SPINE_END, high + SPINE_END
    if (high - low) * SPINE < MET3_AREA:
        extra = -(-MET3_AREA // SPINE) - (high - low)
        low, high = (low - extra, high) if port_y < track_y else (low, high + extra)
    return low, high


def place_spines(ports, fixed, targets=None, spans=None):
    """x of every routed port's spine: fixed ones first, then the most constrained port first.

    Each spine goes as near as it can to the middle of its port, or with targets (net: x) to
    the x of its net. With spans (port key: lower and upper end) two spines that are a spine
    pitch apart in y may share an x; without, every spine keeps the whole x to itself.
    """
    def apart(key, other):
        if spans is None:
            return False
        (low, high), (other_low, other_high) = spans[key], spans[other]
        return other_low - high >= SPINE_PITCH - SPINE or low - other_high >= SPINE_PITCH - SPINE

    taken = {}
    for key, x in sorted(fixed.items(), key=lambda item: item[1]):
        port = ports[key]
        if x % 5:
            raise AssemblyError(f"spine of {key} at x = {x} nm is off the 5 nm grid")
        if not any(a <= x <= b for a, b in port.intervals):
            raise AssemblyError(f"spine of {key} at x = {um(x)} um does not land on its {port.layer} "
                                f"(it can take x in {shown(port.intervals)})")
        for other, other_x in taken.items():
            if abs(other_x - x) < SPINE_PITCH and not apart(key, other):
                raise AssemblyError(f"two spines at one x: {other} at {um(other_x)} um and {key} at "
                                    f"{um(x)} um are closer than the {um(SPINE_PITCH)} um pitch")
        taken[key] = x

    def room(port):
        return sum(b - a for a, b in port.intervals)

    for key in sorted((k for k in ports if k not in taken), key=lambda k: (room(ports[k]), k)):
        port = ports[key]
        free = list(port.intervals)
        for other, x in taken.items():
            if not apart(key, other):
                free = subtract(free, x - SPINE_PITCH, x + SPINE_PITCH)
        if not free:
            raise AssemblyError(f"no free x for a spine of {key} on its {port.layer} "
                                f"(it can take x in {shown(port.intervals)}, all within "
                                f"{um(SPINE_PITCH)} um of other spines)")
        if targets and port.net in targets:
            middle = targets[port.net]
        else:
            middle = snap(sum(a + b for a, b in port.intervals) / (2 * len(port.intervals)))
        taken[key] = min((min(max(middle, a), b) for a, b in free), key=lambda x: abs(x - middle))
    return taken


def gathering_points(ports):
    """The x of each net that is nearest, summed, to the x ranges of all its ports.

    That is a median of the ends of the ranges; the lower one is taken, so that a net of two
    ports apart gets the inner end of the left one.
    """
    ends = {}
    for port in ports.values():
        ends.setdefault(port.net, []).extend((min(a for a, _ in port.intervals),
                                              max(b for _, b in port.intervals)))
    return {net: sorted(xs)[(len(xs) - 1) // 2] for net, xs in ends.items()}


def shown(intervals):
    return ", ".join(f"{um(a)} to {um(b)} um" for a, b in intervals) or "nothing"


# drawing

def moved(item, dx, dy):
    if isinstance(item, Rect):
        return Rect(xy=np.asarray(item.xy) + [dx, dy], layer=list(item.layer),
                    hextension=item.hextension, vextension=item.vextension)
    if isinstance(item, VirtualInstance):
        return VirtualInstance(xy=np.asarray(item.xy) + [dx, dy], libname=item.libname,
                               cellname=item.cellname, native_elements=item.native_elements,
                               shape=item.shape, pitch=item.pitch, transform=item.transform,
                               unit_size=item.unit_size, pins=item.pins, params=item.params)
    raise AssemblyError(f"cannot place a {type(item).__name__} of a child")


def via(template, x, y, transform="R0"):
    inst = template.generate(transform=transform, params={})
    inst.xy = np.array([x, y])
    return inst


def box_rect(x0, y0, x1, y1, layer):
    return Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"])


def label(dsn, net, layer, x0, y0, x1, y1, pin=True):
    if pin:
        dsn.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net, name=f"pin_{net}"))
    dsn.append(Text(xy=[(x0 + x1) // 2, (y0 + y1) // 2], layer=[layer, "label"], text=net,
                    name=f"label_{net}"))


def via_shapes(inst):
    """(layer, (x0, y0, x1, y1)) of every shape of a placed via."""
    holder = Design(name="via", libname="lugworm")
    holder.append(inst)
    shapes = []
    for layer, _, xy in flatten(holder)[0]:
        (x0, y0), (x1, y1) = np.sort(np.asarray(xy), axis=0).astype(int)
        shapes.append((layer, (int(x0), int(y0), int(x1), int(y1))))
    return shapes


# channel

def channel_height(count, widths=()):
    """Height of a channel of count tracks, clearances included."""
    widths = list(widths) + [TRACK] * (count - len(widths))
    return sum(widths) + TRACK_SPACE * (count - 1) + 2 * CHANNEL_CLEARANCE


def track_positions(nets, widths, channel, placed):
    widths = [widths.get(net, TRACK) for net in nets]
    span = sum(widths) + TRACK_SPACE * (len(nets) - 1)
    top = max(p.box[3] for p in placed)
    bottom = min(p.box[1] for p in placed)
    if channel == "above":
        start = top + CHANNEL_CLEARANCE
    elif channel == "below":
        start = bottom - CHANNEL_CLEARANCE - span
    elif isinstance(channel, int) and not isinstance(channel, bool):
        start = channel
    else:
        raise AssemblyError(f"channel {channel!r} is not 'above', 'below' or the y of its lower edge")
    for p in placed:
        if p.box[1] < start + span + CHANNEL_CLEARANCE and p.box[3] > start - CHANNEL_CLEARANCE:
            raise AssemblyError(f"the channel from y = {um(start)} to {um(start + span)} um comes "
                                f"within {um(CHANNEL_CLEARANCE)} um of child {p.child.name}")
    ys, y = {}, start
    for net, width in zip(nets, widths):
        ys[net] = y + width // 2
        y += width + TRACK_SPACE
    return ys, dict(zip(nets, widths))


# checks of the drawn routes

def check_clearances(routes, cuts, placed, ports):
    """Every route shape against other nets' routes and the children's metal of other nets."""
    own = {}
    for p in placed:
        for port in p.ports.values():
            own.setdefault((p.child.name, port.net), []).append(port)

    for layer in METALS:
        nets = sorted({net for (net, kind) in routes if kind == layer})
        for net in nets:
            mine = routes[(net, layer)]
            others = kdb.Region()
            for other in nets:
                if other != net:
                    others += routes[(other, layer)]
            problem = near(mine, others, METAL_SPACE[layer])
            if problem:
                raise AssemblyError(f"{layer} of net {net} comes within {um(METAL_SPACE[layer])} um of "
                                    f"another net's route at {problem}")
            for p in placed:
                foreign = p.metal[layer]
                for port in own.get((p.child.name, net), []):
                    if port.layer == layer:
                        foreign = foreign - foreign.interacting(kdb.Region(kdb.Box(*port.box)))
                space = PLATE_SPACE if layer == "met3" and p.capm else METAL_SPACE[layer]
                problem = near(mine, foreign, space)
                if problem:
                    raise AssemblyError(f"{layer} of net {net} comes within {um(space)} um of the "
                                        f"{layer} of child {p.child.name} at {problem}")
    for layer, mine in cuts.items():
        for p in placed:
            problem = near(mine, p.cuts[layer], CUT_SPACE[layer])
            if problem:
                raise AssemblyError(f"a {layer} of the routes comes within {um(CUT_SPACE[layer])} um of "
                                    f"a {layer} of child {p.child.name} at {problem}")
        problem = near_self(mine, CUT_SPACE[layer])
        if problem:
            raise AssemblyError(f"two {layer} cuts of the routes are closer than "
                                f"{um(CUT_SPACE[layer])} um at {problem}")


def near(mine, others, space):
    """Where mine comes within space of others (square corners, so a little strict), or None."""
    if mine.is_empty() or others.is_empty():
        return None
    hit = mine.sized(space) & others
    if hit.is_empty():
        return None
    centre = hit.bbox().center()
    return f"({um(centre.x)}, {um(centre.y)}) um"


def near_self(region, space):
    pieces = list(region.merged().each())
    for index, polygon in enumerate(pieces):
        rest = kdb.Region()
        for other in pieces[:index] + pieces[index + 1:]:
            rest.insert(other)
        problem = near(kdb.Region(polygon), rest, space)
        if problem:
            return problem
    return None


# the block

def moved_group(child, group):
    """A child's matched group moved by the child's offset and named by the block's nets."""
    rename = {}
    for net in [*group.members.values(), *group.dummies]:
        if net not in child.nets:
            raise AssemblyError(f"group {group.name} of child {child.name} names net {net}, "
                                f"which is none of the child's ports")
        rename[net] = child.nets[net]
    x0, y0, x1, y1 = group.region
    name = child.name if group.name == child.design.name else f"{child.name}.{group.name}"
    return replace(group, name=name,
                   members={letter: rename[net] for letter, net in group.members.items()},
                   dummies=sorted({rename[net] for net in group.dummies}),
                   region=[x0 + child.x, y0 + child.y, x1 + child.x, y1 + child.y])


def assemble(name, children, ports, channel="above", order=None, spines=None, widths=None,
             label_nets=True, gather=False):
    """Place children, route every net of two or more ports, and return the block's Design.

    ports are the block's own nets, labelled in its top cell. A block port on one child port
    only keeps that port's place and is labelled there. spines fixes the x of some spines
    ("child.port": x in nm), and widths the met4 width of some nets. With label_nets every
    routed net is named on its track, which the structure check needs for the nets of its groups.
    With gather the spines of a net go to the ends of their ports nearest its other ports, not
    to the middles, and spines on the two sides of the channel may share an x, which keeps the
    tracks short where wide children share a net.
    """
    spines = dict(spines or {})
    widths = dict(widths or {})
    if not children:
        raise AssemblyError("a block needs at least one child")
    names = [child.name for child in children]
    if len(set(names)) != len(names):
        raise AssemblyError(f"child names repeat: {names}")
    if len(set(ports)) != len(ports):
        raise AssemblyError(f"block ports repeat: {list(ports)}")
    for child in children:
        if any(isinstance(v, bool) or not isinstance(v, int) or v % 5 for v in (child.x, child.y)):
            raise AssemblyError(f"child {child.name} at ({child.x!r}, {child.y!r}) is not on "
                                f"the 5 nm grid")
    for net, width in widths.items():
        if isinstance(width, bool) or not isinstance(width, int) or width < TRACK or width % 10:
            raise AssemblyError(f"track width {width!r} of net {net} must be a whole multiple of "
                                f"10 nm and at least {TRACK} nm")
    placed = [read_child(child) for child in children]
    check_overlaps(placed)

    # nets and their ports
    nets = {}
    for p in placed:
        for port in p.ports.values():
            nets.setdefault(port.net, []).append(port)
    for net in ports:
        if net not in nets:
            raise AssemblyError(f"block port {net} is on no child port")
    for net, members in nets.items():
        if len(members) == 1 and net not in ports:
            raise AssemblyError(f"net {net} has one port only ({members[0].key}); route it to "
                                f"another port or make it a block port")
    if order and (unknown := [net for net in order if net not in nets]):
        raise AssemblyError(f"order names nets that no child has: {', '.join(unknown)}")
    routed = [net for net in (order or []) if len(nets[net]) > 1]
    routed += [net for net in nets if len(nets[net]) > 1 and net not in routed]
    block_groups = [moved_group(p.child, group)
                    for p in placed for group in p.child.design.params["groups"]]

    # spines
    by_key = {port.key: port for p in placed for port in p.ports.values() if port.net in routed}
    every_port = {port.key for p in placed for port in p.ports.values()}
    for key in spines:
        if key not in every_port:
            raise AssemblyError(f"a spine is given for {key}, which is no child port")
        if key not in by_key:
            raise AssemblyError(f"a spine is given for {key}, whose net is not routed")
    for p in placed:
        for port in p.ports.values():
            if port.key in by_key:
                port.intervals = access(port, p.metal[port.layer])
                if port.layer in ("met1", "met2"):
                    port.intervals = clear_of(port.intervals, p.metal["met3"])
                if not port.intervals:
                    raise AssemblyError(f"port {port.key} has no place for a via on its {port.layer}")
    tracks, track_widths = track_positions(routed, widths, channel, placed) if routed else ({}, {})
    if gather:
        spans = {key: spine_span(port.y, tracks[port.net]) for key, port in by_key.items()}
        xs = place_spines(by_key, spines, gathering_points(by_key), spans)
    else:
        xs = place_spines(by_key, spines)

    # drawing
    dsn = Design(name=name, libname="lugworm")
    for p in placed:
        for _, item in p.child.design.items():
            if isinstance(item, (Pin, Text)):
                continue
            dsn.append(moved(item, p.child.x, p.child.y))

    routes, cuts = {}, {}

    def add(net, layer, box):
        routes.setdefault((net, layer), kdb.Region()).insert(kdb.Box(*box))

    def add_via(net, template, x, y, transform):
        inst = via(template, x, y, transform)
        dsn.append(inst)
        for layer, box in via_shapes(inst):
            if layer in METALS:
                add(net, layer, box)
            else:
                cuts.setdefault(layer, kdb.Region()).insert(kdb.Box(*box))

    for key, x in sorted(xs.items()):
        port = by_key[key]
        for template, transform in ACCESS[port.layer][0]:
            add_via(port.net, template, x, port.y, transform)
        y_track = tracks[port.net]
        low, high = spine_span(port.y, y_track)
        spine = (x - SPINE // 2, low, x + SPINE // 2, high)
        dsn.append(box_rect(*spine, "met3"))
        add(port.net, "met3", spine)
        add_via(port.net, T.via3, x, y_track, "R0")
    for net, y in tracks.items():
        spread = [xs[port.key] for port in nets[net]]
        half = track_widths[net] // 2
        track = (min(spread) - TRACK_END, y - half, max(spread) + TRACK_END, y + half)
        dsn.append(box_rect(*track, "met4"))
        add(net, "met4", track)
    check_clearances(routes, cuts, placed, ports)

    # labels
    for net in ports:
        if net in tracks:
            x0 = min(xs[port.key] for port in nets[net]) - TRACK_END
            half = track_widths[net] // 2
            label(dsn, net, "met4", x0, tracks[net] - half, x0 + 400, tracks[net] + half)
        else:
            port = nets[net][0]
            label(dsn, net, port.layer, *port.box)
    if label_nets:
        for net in routed:
            if net not in ports:
                x0 = min(xs[port.key] for port in nets[net]) - TRACK_END
                half = track_widths[net] // 2
                label(dsn, net, "met4", x0, tracks[net] - half, x0 + 400, tracks[net] + half, pin=False)

    everything = [p.box for p in placed]
    everything += [(min(xs[port.key] for port in nets[net]) - TRACK_END, y - track_widths[net] // 2,
                    max(xs[port.key] for port in nets[net]) + TRACK_END, y + track_widths[net] // 2)
                   for net, y in tracks.items()]
    x0 = min(box[0] for box in everything)
    y0 = min(box[1] for box in everything)
    x1 = max(box[2] for box in everything)
    y1 = max(box[3] for box in everything)
    dsn.params = dict(width=x1 - x0, height=y1 - y0, origin=(x0, y0), groups=block_groups,
                      spines=xs, tracks=tracks, children={p.child.name: p.box for p in placed},
                      ports={port.key: (port.net, port.layer, port.box)
                             for p in placed for port in p.ports.values()})
    return dsn
