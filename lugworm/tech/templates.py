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


def _mos_generate(flavour):
    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        params = dict(params, flavour=flavour)
        row = _mos_params(params)
        elements = {f"e{index}": element for index, element in enumerate(row.elements())}
        return VirtualInstance(
            name=name, libname="lugworm", cellname=f"{flavour}mos_lvt", xy=np.array([0, 0]),
            native_elements=elements, shape=shape, pitch=pitch,
            unit_size=_mos_bbox(params)[1] - _mos_bbox(params)[0],
            pins=_mos_pins(params), transform=transform, params=params)
    return generate


nmos_lvt = UserDefinedTemplate(
    name="nmos_lvt", bbox_func=lambda p: _mos_bbox(dict(p, flavour="n")),
    pins_func=lambda p: _mos_pins(dict(p, flavour="n")), generate_func=_mos_generate("n"))
pmos_lvt = UserDefinedTemplate(
    name="pmos_lvt", bbox_func=lambda p: _mos_bbox(dict(p, flavour="p")),
    pins_func=lambda p: _mos_pins(dict(p, flavour="p")), generate_func=_mos_generate("p"))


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


def _tap_generate(kind):
    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        vertical = params.get("vertical", False)
        length = snap(params["length"])
        elements = {f"e{index}": element for index, element in
                    enumerate(tap_elements(kind, length, vertical, params.get("skip", 0)))}
        size = [TAP, length] if vertical else [length, TAP]
        pin_xy = [[85, 0], [255, length]] if vertical else [[0, 85], [length, 255]]
        pins = {"tap": Pin(xy=pin_xy, layer=["met1", "pin"], netname="tap")}
        return VirtualInstance(
            name=name, libname="lugworm", cellname=kind, xy=np.array([0, 0]),
            native_elements=elements, shape=shape, pitch=pitch, unit_size=size,
            pins=pins, transform=transform, params=params)
    return generate


def _tap_bbox(params):
    length = snap(params["length"])
    if params.get("vertical", False):
        return np.array([[0, 0], [TAP, length]])
    return np.array([[0, 0], [length, TAP]])


ptap = UserDefinedTemplate(name="ptap", bbox_func=_tap_bbox, pins_func=lambda p: {},
                           generate_func=_tap_generate("ptap"))
ntap = UserDefinedTemplate(name="ntap", bbox_func=_tap_bbox, pins_func=lambda p: {},
                           generate_func=_tap_generate("ntap"))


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
    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        elements = {f"e{index}": element for index, element in
                    enumerate(via_elements(kind, lower_vertical, upper_vertical))}
        return VirtualInstance(
            name=name, libname="lugworm", cellname=kind, xy=np.array([0, 0]),
            native_elements=elements, shape=shape, pitch=pitch, unit_size=[0, 0],
            pins={}, transform=transform, params=params)
    return UserDefinedTemplate(name=kind, bbox_func=lambda p: np.array([[0, 0], [0, 0]]),
                               pins_func=lambda p: {}, generate_func=generate)


via1 = _via_template("via1")
via2 = _via_template("via2", lower_vertical=False, upper_vertical=True)
via3 = _via_template("via3", lower_vertical=True, upper_vertical=False)
mcon = _via_template("mcon", lower_vertical=True, upper_vertical=True)
