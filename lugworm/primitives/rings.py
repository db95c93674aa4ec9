"""P-tap and N-well guard rings, alone or around a matched group."""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, Text

from lugworm.tech import RULES as R
from lugworm.tech import snap
from lugworm.tech import templates as T

SMALLEST = 4 * T.TAP  # a ring that still has a hole wider than its own tap
WITNESS_SPACE = 600


def draw(dsn, kind, width, height):
    """Four contacted tap strips around (0, 0) to (width, height); the N-well ring adds its well."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown ring kind {kind!r}, use 'ptap' or 'ntap'")
    if width < SMALLEST or height < SMALLEST:
        raise ValueError(f"a ring of {width} x {height} nm is under the {SMALLEST} nm it needs")
    template = T.ptap if kind == "ptap" else T.ntap
    for name, xy, params in (
            ("ring_b", [0, 0], dict(length=width)),
            ("ring_t", [0, height - T.TAP], dict(length=width)),
            ("ring_l", [0, 0], dict(length=height, vertical=True, skip=T.TAP)),
            ("ring_r", [width - T.TAP, 0], dict(length=height, vertical=True, skip=T.TAP))):
        inst = template.generate(name=name, params=params)
        inst.xy = np.array(xy)
        dsn.append(inst)
    if kind == "ntap":
        enc = R["nwell_ntap_enc"]
        dsn.append(Rect(xy=[[-enc, -enc], [width + enc, height + enc]], layer=["nwell", "drawing"],
                        name="nwell"))


def layout(name, kind, width, height):
    """A ring cell of its own, width and height in um, around one witness transistor.

    The witness (W = 1, L = 0.35) takes its body from the ring, so LVS sees that the ring
    reaches the body; its gate, drain and source are ports g, d and s.
    """
    width, height = snap(width * 1000), snap(height * 1000)
    flavour = "n" if kind == "ptap" else "p"
    row = T.MosRow(flavour, 1000, 350, nf=1, dummies=0)
    least = 2 * (T.TAP + WITNESS_SPACE) + max(row.width, row.top)
    if width < least or height < least:
        raise ValueError(f"a ring cell of {width} x {height} nm is under the {least} nm its witness needs")
    dsn = Design(name=name, libname="lugworm")
    draw(dsn, kind, width, height)
    label(dsn, "bulk", width // 2 - 200, 40, width // 2 + 200, 300)

    x0 = snap((width - row.width) / 2)
    y0 = snap((height - row.top) / 2)
    template = T.nmos_lvt if flavour == "n" else T.pmos_lvt
    witness = template.generate(name="witness", params=dict(w=row.w, l=row.l, nf=1, dummies=0))
    witness.xy = np.array([x0, y0])
    dsn.append(witness)

    # gate pad grown to the met1 minimum area, then the three labels
    xg = x0 + row.gate_x(0)
    pad_y0, pad_y1 = row.gate_pad()
    dsn.append(Rect(xy=[[xg - T.STUB // 2, y0 + pad_y0 - 60], [xg + T.STUB // 2, y0 + pad_y1 + 400]],
                    layer=["met1", "drawing"], name="gate_pad"))
    label(dsn, "g", xg - T.STUB // 2, y0 + pad_y1, xg + T.STUB // 2, y0 + pad_y1 + 400)
    sd_y0, sd_y1 = row.sd_metal()
    for index, net in enumerate(("s", "d")):
        xc = x0 + row.sd_x(index)
        label(dsn, net, xc - T.STUB // 2, y0 + sd_y0 + 100, xc + T.STUB // 2, y0 + sd_y1 - 100)
    dsn.params = dict(width=width, height=height, groups=[])
    return dsn


def label(dsn, net, x0, y0, x1, y1):
    dsn.append(Pin(xy=[[x0, y0], [x1, y1]], layer=["met1", "pin"], netname=net, name=f"pin_{net}"))
    dsn.append(Text(xy=[(x0 + x1) // 2, (y0 + y1) // 2], layer=["met1", "label"], text=net,
                    name=f"label_{net}"))
