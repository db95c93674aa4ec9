"""Templates drawn by our own code: MOS rows, tap strips and vias."""

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from lugworm.tech import RULES as R
from lugworm.tech import snap

# one diffusion region between two gates, and at the row ends
SD = 340
# gate contact: li pad wide along the row, so li keeps off the S/D strips
GATE_PAD_W = 340
GATE_CONTACT_GAP = 250  # diffusion top to poly licon bottom
STUB = 260  # met1 width that holds a via1


def rect(x0, y0, x1, y1, name, purpose="drawing"):
    return Rect(xy=[[snap(x0), snap(y0)], [snap(x1), snap(y1)]], layer=[name, purpose])


def cut_column(x0, x1, y0, y1, size, space, layer_name):
    """Cuts of one size centred in x0..x1, spread evenly over y0..y1."""
    count = max(1, int((y1 - y0 - size) // (size + space)) + 1)
    span = count * size + (count - 1) * space
    start = snap(y0 + (y1 - y0 - span) / 2)
    xc = (x0 + x1) / 2
    cuts = []
    for index in range(count):
        y = start + index * (size + space)
        cuts.append(rect(xc - size / 2, y, xc + size / 2, y + size, layer_name))
    return cuts


def cut_row(x0, x1, y0, y1, size, space, layer_name):
    cuts = cut_column(y0, y1, x0, x1, size, space, layer_name)
    return [rect(c.xy[0][1], c.xy[0][0], c.xy[1][1], c.xy[1][0], layer_name) for c in cuts]


def template(name, cellname, elements, bbox, pins, fixed=None):
    """A laygo2 template whose instances carry the rectangles that elements(params) draws.

    fixed: parameters that the template sets itself, such as the flavour.
    """
    def full(params):
        return dict(params, **fixed) if fixed else params

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        params = full(params)
        box = bbox(params)
        return VirtualInstance(
            name=name, libname="lugworm", cellname=cellname(params), xy=np.array([0, 0]),
            native_elements={f"e{index}": e for index, e in enumerate(elements(params))},
            shape=shape, pitch=pitch, unit_size=box[1] - box[0], pins=pins(params),
            transform=transform, params=params)

    return UserDefinedTemplate(name=name, bbox_func=lambda p: bbox(full(p)),
                               pins_func=lambda p: pins(full(p)), generate_func=generate)


class MosRow:
    """Geometry of one row of gates of equal w and l, dummies included.

    Gate i (0 is the left dummy) spans x = SD + i*pitch .. + l, and diffusion region k lies
    left of gate k. The row origin is the lower left corner of the diffusion.
    """

    def __init__(self, flavour, w, l, nf, dummies=1):
        if flavour not in ("n", "p"):
            raise ValueError(f"unknown flavour {flavour!r}, use 'n' or 'p'")
        self.flavour = flavour
        self.w = snap(w)
        self.l = snap(l)
        self.nf = int(nf)
        self.dummies = int(dummies)
        if self.l < R["min_l"]:
            raise ValueError(f"L = {l} nm is under the {R['min_l']} nm that we allow")
        if self.w < R["min_w"]:
            raise ValueError(f"W = {w} nm is under the {R['min_w']} nm minimum")
        if self.nf < 1 or self.dummies < 0:
            raise ValueError("a row needs at least one active finger and no negative dummy count")
        self.gates = self.nf + 2 * self.dummies
        self.pitch = self.l + SD
        self.width = SD + self.gates * self.pitch
        self.pad_y0 = self.w + GATE_CONTACT_GAP
        self.pad_y1 = self.pad_y0 + R["licon"]
        self.top = self.pad_y1 + R["licon_poly_enc_end"]

    def gate_x(self, index):
        return SD + index * self.pitch + self.l // 2

    def sd_x(self, index):
        return index * self.pitch + SD // 2

    def gate_pad(self):
        return self.pad_y0, self.pad_y1

    def sd_metal(self):
        """Vertical extent of the met1 strip on each diffusion region."""
        y0 = R["licon_diff_enc_end"]
        y1 = self.w - R["licon_diff_enc_end"]
        return y0, y1

    def elements(self):
        r = []
        flavour = self.flavour
        w, l = self.w, self.l

        # diffusion, implant, threshold
        r.append(rect(0, 0, self.width, w, "diff"))
        enc = R["sdm_diff_enc"]
        r.append(rect(-enc, -enc, self.width + enc, w + enc, "nsdm" if flavour == "n" else "psdm"))
        lvt = R["lvtn_gate_enc"]
        r.append(rect(SD - lvt, -lvt, self.width - SD + lvt, w + lvt, "lvtn"))

        # gates with contacts at the top
        npc_y0 = self.pad_y0 - R["npc_licon_enc"]
        npc_y1 = self.pad_y1 + R["npc_licon_enc"]
        r.append(rect(SD - 100, npc_y0, self.width - SD + 100, npc_y1, "npc"))
        for index in range(self.gates):
            x0 = SD + index * self.pitch
            xc = x0 + l / 2
            r.append(rect(x0, -R["poly_endcap"], x0 + l, self.top, "poly"))
            head = max(l, R["licon"] + 2 * R["licon_poly_enc"])
            if head > l:
                r.append(rect(xc - head / 2, self.pad_y0 - R["licon_poly_enc_end"],
                              xc + head / 2, self.top, "poly"))
            r.append(rect(xc - 85, self.pad_y0, xc + 85, self.pad_y1, "licon1"))
            r.append(rect(xc - GATE_PAD_W / 2, self.pad_y0, xc + GATE_PAD_W / 2, self.pad_y1, "li1"))
            r.append(rect(xc - 85, self.pad_y0, xc + 85, self.pad_y1, "mcon"))
            r.append(rect(xc - STUB / 2, self.pad_y0 - R["m1_mcon_enc_end"],
                          xc + STUB / 2, self.pad_y1 + R["m1_mcon_enc_end"], "met1"))

        # source and drain strips
        y0, y1 = self.sd_metal()
        for index in range(self.gates + 1):
            xc = self.sd_x(index)
            licons = cut_column(xc - 85, xc + 85, y0, y1, R["licon"], R["licon_space"], "licon1")
            r += licons
            ly0 = licons[0].xy[0][1] - R["li_licon_enc_end"]
            ly1 = licons[-1].xy[1][1] + R["li_licon_enc_end"]
            r.append(rect(xc - 85, ly0, xc + 85, ly1, "li1"))
            mcons = cut_column(xc - 85, xc + 85, max(y0, ly0), min(y1, ly1), R["mcon"],
                               R["mcon_space"], "mcon")
            r += mcons
            r.append(rect(xc - STUB / 2, mcons[0].xy[0][1] - R["m1_mcon_enc_end"],
                          xc + STUB / 2, mcons[-1].xy[1][1] + R["m1_mcon_enc_end"], "met1"))
        return r


def _mos_params(params):
    return MosRow(params["flavour"], params["w"], params["l"], params["nf"], params.get("dummies", 1))


def _mos_bbox(params):
    row = _mos_params(params)
    return np.array([[0, -R["poly_endcap"]], [row.width, row.top]])


def _mos_pins(params):
    row = _mos_params(params)
    pins = {}
    pad_y0, pad_y1 = row.gate_pad()
    for index in range(row.gates):
        xc = row.gate_x(index)
        pins[f"g{index}"] = Pin(xy=[[xc - STUB // 2, pad_y0], [xc + STUB // 2, pad_y1]],
                                layer=["met1", "pin"], netname=f"g{index}")
    y0, y1 = row.sd_metal()
    for index in range(row.gates + 1):
        xc = row.sd_x(index)
        pins[f"sd{index}"] = Pin(xy=[[xc - STUB // 2, y0], [xc + STUB // 2, y1]],
                                 layer=["met1", "pin"], netname=f"sd{index}")
    return pins


nmos_lvt, pmos_lvt = (
    template(f"{flavour}mos_lvt", lambda p: f"{p['flavour']}mos_lvt",
             lambda p: _mos_params(p).elements(), _mos_bbox, _mos_pins, fixed={"flavour": flavour})
    for flavour in "np")


# tap strips
TAP = 340


def tap_elements(kind, length, vertical, skip=0):
    """A contacted tap strip TAP wide, from the origin along x (or y when vertical).

    skip leaves cuts out of that much of each end, where a crossing strip has its own.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown tap kind {kind!r}")
    r = []
    enc = R["sdm_diff_enc"]
    implant = "psdm" if kind == "ptap" else "nsdm"

    def box(x0, y0, x1, y1, name):
        if vertical:
            return rect(y0, x0, y1, x1, name)
        return rect(x0, y0, x1, y1, name)

    r.append(box(0, 0, length, TAP, "tap"))
    r.append(box(-enc, -enc, length + enc, TAP + enc, implant))
    r.append(box(0, 85, length, 255, "li1"))
    r.append(box(0, 170 - STUB / 2, length, 170 + STUB / 2, "met1"))
    cut0 = skip + 120
    cut1 = length - skip - 120
    if cut1 - cut0 >= R["licon"]:
        for cut in cut_column(85, 255, cut0, cut1, R["licon"], R["licon_space"], "licon1"):
            (x0, y0), (x1, y1) = cut.xy
            r.append(box(y0, x0, y1, x1, "licon1"))
        for cut in cut_column(85, 255, cut0, cut1, R["mcon"], R["mcon_space"], "mcon"):
            (x0, y0), (x1, y1) = cut.xy
            r.append(box(y0, x0, y1, x1, "mcon"))
    return r


def _tap_bbox(params):
    length = snap(params["length"])
    if params.get("vertical", False):
        return np.array([[0, 0], [TAP, length]])
    return np.array([[0, 0], [length, TAP]])


def _tap_pins(params):
    length = snap(params["length"])
    xy = [[85, 0], [255, length]] if params.get("vertical", False) else [[0, 85], [length, 255]]
    return {"tap": Pin(xy=xy, layer=["met1", "pin"], netname="tap")}


ptap, ntap = (
    template(kind, lambda p, kind=kind: kind,
             lambda p, kind=kind: tap_elements(kind, snap(p["length"]), p.get("vertical", False),
                                               p.get("skip", 0)),
             _tap_bbox, _tap_pins)
    for kind in ("ptap", "ntap"))


# vias, centred on the origin
VIAS = {
    # name: cut layer, cut size, lower layer and enclosures (side, end), upper layer and enclosures
    "mcon": ("mcon", 170, ("li1", 0, 80), ("met1", 30, 60)),
    "via1": ("via", 150, ("met1", 55, 85), ("met2", 55, 85)),
    "via2": ("via2", 200, ("met2", 40, 85), ("met3", 65, 65)),
    "via3": ("via3", 200, ("met3", 60, 90), ("met4", 65, 65)),
}


def via_elements(kind, lower_vertical=True, upper_vertical=False):
    cut_layer, size, (lower, l_side, l_end), (upper, u_side, u_end) = VIAS[kind]
    half = size / 2
    r = [rect(-half, -half, half, half, cut_layer)]
    for name, side, end, vertical in ((lower, l_side, l_end, lower_vertical),
                                      (upper, u_side, u_end, upper_vertical)):
        if vertical:
            r.append(rect(-half - side, -half - end, half + side, half + end, name))
        else:
            r.append(rect(-half - end, -half - side, half + end, half + side, name))
    return r


def _via_template(kind, lower_vertical=True, upper_vertical=False):
    return template(kind, lambda p: kind, lambda p: via_elements(kind, lower_vertical, upper_vertical),
                    lambda p: np.array([[0, 0], [0, 0]]), lambda p: {})


via1 = _via_template("via1")
via2 = _via_template("via2", lower_vertical=False, upper_vertical=True)
via3 = _via_template("via3", lower_vertical=True, upper_vertical=False)
mcon = _via_template("mcon", lower_vertical=True, upper_vertical=True)


# poly resistor units, body along y between two contact heads
RES_MARKERS = {"high": "rpm", "xhigh": "urpm"}
RES_WIDTHS = (350, 690, 1410, 2850, 5730)
RES_MIN_LENGTH = 510  # Magic reads the body 0.08 um shorter at each end, and it must be 0.35 um long
RES_CUT_WIDTH = 190
RES_CUT_LENGTH = 2000
RES_CUT_SPACE = 520
RES_CUT_ENC = 80  # poly and li past the cut at the head end
RES_HEAD = RES_CUT_LENGTH + RES_CUT_ENC  # poly beyond the body at each end
RES_SPACE = 480  # poly to poly between units
RES_END_MARGINS = {"npc": 95, "psdm": 110, "marker": 200}
RES_MCON_ENC = 80


class ResUnit:
    """One res_high_po or res_xhigh_po unit of width w and body length l (nm).

    The origin is the lower left corner of the poly. The body marker (poly.res) spans exactly
    l between the inner edges of the contact cuts, which is the length the kit's model and
    Magic's extraction use. The implants reach side nm past the poly on both sides, so units
    placed at a pitch of w + 2*side abut and merge into one implant.
    """

    def __init__(self, kind, w, l, side=RES_SPACE // 2):
        if kind not in RES_MARKERS:
            raise ValueError(f"unknown resistor type {kind!r}, use one of {sorted(RES_MARKERS)}")
        if w not in RES_WIDTHS:
            raise ValueError(f"w = {w} nm is not one of the kit's widths {RES_WIDTHS}")
        if l < RES_MIN_LENGTH or l % 5:
            raise ValueError(f"l = {l} nm must be at least {RES_MIN_LENGTH} nm on the 5 nm grid")
        self.kind = kind
        self.w = w
        self.l = l
        self.side = side
        self.height = l + 2 * RES_HEAD
        self.body = (RES_HEAD, RES_HEAD + l)

    def cuts_x(self):
        """Left edges of the contact cuts across the head, centred."""
        room = self.w - 2 * RES_CUT_ENC
        count = (room + RES_CUT_SPACE) // (RES_CUT_WIDTH + RES_CUT_SPACE)
        span = count * RES_CUT_WIDTH + (count - 1) * RES_CUT_SPACE
        start = snap((self.w - span) / 2)
        return [start + index * (RES_CUT_WIDTH + RES_CUT_SPACE) for index in range(count)]

    def head(self, end):
        """y extent of the contact cut of the bottom (0) or top (1) head."""
        if end == 0:
            return RES_CUT_ENC, RES_HEAD
        return self.body[1], self.body[1] + RES_CUT_LENGTH

    def mcons(self, end):
        y0, y1 = self.head(end)
        columns = cut_row(RES_MCON_ENC, self.w - RES_MCON_ENC, 0, R["mcon"], R["mcon"],
                          R["mcon_space"], "mcon")
        rows = cut_column(0, R["mcon"], y0, y1, R["mcon"], R["mcon_space"], "mcon")
        return [(int(c.xy[0][0]), int(r.xy[0][1])) for c in columns for r in rows]

    def pad(self, end):
        """met1 over the mcons of one head, at least a via stub wide."""
        corners = self.mcons(end)
        x0 = min(x for x, _ in corners) - R["m1_mcon_enc"]
        x1 = max(x for x, _ in corners) + R["mcon"] + R["m1_mcon_enc"]
        if x1 - x0 < STUB:
            x0, x1 = self.w // 2 - STUB // 2, self.w // 2 + STUB // 2
        y0 = min(y for _, y in corners) - R["m1_mcon_enc_end"]
        y1 = max(y for _, y in corners) + R["mcon"] + R["m1_mcon_enc_end"]
        return x0, y0, x1, y1

    def pad_centre(self, end):
        x0, y0, x1, y1 = self.pad(end)
        return (x0 + x1) // 2, (y0 + y1) // 2

    def elements(self):
        w, height = self.w, self.height
        r = [rect(0, 0, w, height, "poly"), rect(0, self.body[0], w, self.body[1], "poly", "res")]

        # implants and the resistor marker, past the poly ends and half the unit space aside
        for name, margin in RES_END_MARGINS.items():
            layer_name = RES_MARKERS[self.kind] if name == "marker" else name
            r.append(rect(-self.side, -margin, w + self.side, height + margin, layer_name))

        # contact heads
        for end in (0, 1):
            y0, y1 = self.head(end)
            for x in self.cuts_x():
                r.append(rect(x, y0, x + RES_CUT_WIDTH, y1, "licon1"))
            r.append(rect(0, y0 - RES_CUT_ENC, w, y1 + RES_CUT_ENC, "li1"))
            for x, y in self.mcons(end):
                r.append(rect(x, y, x + R["mcon"], y + R["mcon"], "mcon"))
            r.append(rect(*self.pad(end), "met1"))
        return r


def _res_unit(params):
    return ResUnit(params["kind"], snap(params["w"]), snap(params["l"]))


def _res_bbox(params):
    unit = _res_unit(params)
    return np.array([[0, 0], [unit.w, unit.height]])


def _res_pins(params):
    unit = _res_unit(params)
    pins = {}
    for end in (0, 1):
        x0, y0, x1, y1 = unit.pad(end)
        pins[f"r{end}"] = Pin(xy=[[x0, y0], [x1, y1]], layer=["met1", "pin"], netname=f"r{end}")
    return pins


res_high_po, res_xhigh_po = (
    template(f"res_{kind}_po", lambda p: f"res_{p['kind']}_po", lambda p: _res_unit(p).elements(),
             _res_bbox, _res_pins, fixed={"kind": kind})
    for kind in ("high", "xhigh"))


# MiM units: a cap_mim_m3_1 square on its own met3 plate, top plate taken up through via3
MIM_MIN_SIDE = 2000  # wmin and wmax of the kit's cap_mim_m3_1 device generator
MIM_MAX_SIDE = 30000
MIM_M3_ENC = 140  # capm.3
MIM_VIA3_ENC = 140  # capm.4, and capm.5 for via3 outside the capm
MIM_SPACE = 840  # capm.2a
MIM_CUT = R["via3"]
MIM_CUT_SPACE = R["via3_space"]
MIM_M4_ENC = R["m4_via3_enc"]
MIM_GRID = 10  # keeps the centre of a unit on the 5 nm grid
MIM_TIE = MIM_VIA3_ENC + MIM_CUT + MIM_M4_ENC  # reach of a dummy's tie strip into its capm


class MimUnit:
    """One capm square of the given side (nm), origin at its lower left corner.

    A "top" unit has one or two via3 columns down its centre under a met4 trunk. A "dummy"
    unit has a via3 column along its left and right edges instead, so a trunk of another unit
    can pass over its centre while its top plate is tied aside.
    """

    def __init__(self, side, kind="top"):
        if kind not in ("top", "dummy"):
            raise ValueError(f"unknown MiM unit kind {kind!r}, use 'top' or 'dummy'")
        if not MIM_MIN_SIDE <= side <= MIM_MAX_SIDE:
            raise ValueError(f"a MiM side of {side} nm is outside the kit's {MIM_MIN_SIDE} to "
                             f"{MIM_MAX_SIDE} nm")
        if side % MIM_GRID:
            raise ValueError(f"a MiM side of {side} nm must be a multiple of {MIM_GRID} nm")
        self.side = side
        self.kind = kind

        # two via3 columns where the trunk still clears a dummy's tie strips
        two = 3 * MIM_CUT + 2 * MIM_M4_ENC
        self.columns = 2 if side - 2 * (MIM_TIE + R["m4_space"]) >= two else 1
        self.trunk = (2 * self.columns - 1) * MIM_CUT + 2 * MIM_M4_ENC
        self.cut_y = [int(c.xy[0][1]) for c in cut_column(0, MIM_CUT, MIM_VIA3_ENC,
                                                          side - MIM_VIA3_ENC, MIM_CUT,
                                                          MIM_CUT_SPACE, "via3")]

    def strip(self):
        """y extent of the met4 over a via3 column."""
        return self.cut_y[0] - MIM_M4_ENC, self.cut_y[-1] + MIM_CUT + MIM_M4_ENC

    def cut_x(self):
        if self.kind == "dummy":
            return [MIM_VIA3_ENC, self.side - MIM_VIA3_ENC - MIM_CUT]
        first = self.side // 2 - self.trunk // 2 + MIM_M4_ENC
        return [first + index * (MIM_CUT + MIM_CUT_SPACE) for index in range(self.columns)]

    def met4(self):
        y0, y1 = self.strip()
        if self.kind == "dummy":
            return [(MIM_VIA3_ENC - MIM_M4_ENC, y0, MIM_TIE, y1),
                    (self.side - MIM_TIE, y0, self.side - MIM_VIA3_ENC + MIM_M4_ENC, y1)]
        x0 = self.side // 2 - self.trunk // 2
        return [(x0, y0, x0 + self.trunk, y1)]

    def elements(self):
        side = self.side
        r = [rect(0, 0, side, side, "capm"),
             rect(-MIM_M3_ENC, -MIM_M3_ENC, side + MIM_M3_ENC, side + MIM_M3_ENC, "met3")]
        for x in self.cut_x():
            for y in self.cut_y:
                r.append(rect(x, y, x + MIM_CUT, y + MIM_CUT, "via3"))
        r += [rect(*box, "met4") for box in self.met4()]
        return r


def _mim_unit(params):
    return MimUnit(snap(params["side"]), params.get("kind", "top"))


def _mim_bbox(params):
    side = snap(params["side"])
    return np.array([[0, 0], [side, side]])


def _mim_pins(params):
    unit = _mim_unit(params)
    pins = {f"top{index}": Pin(xy=[[x0, y0], [x1, y1]], layer=["met4", "pin"], netname="top")
            for index, (x0, y0, x1, y1) in enumerate(unit.met4())}
    pins["bot"] = Pin(xy=[[-MIM_M3_ENC, -MIM_M3_ENC], [unit.side + MIM_M3_ENC, unit.side + MIM_M3_ENC]],
                      layer=["met3", "pin"], netname="bot")
    return pins


mim_unit = template("mim_unit", lambda p: f"mim_{_mim_unit(p).kind}", lambda p: _mim_unit(p).elements(),
                    _mim_bbox, _mim_pins)
