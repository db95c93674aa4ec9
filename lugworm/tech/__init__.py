"""SkyWater 130 (sky130A) for laygo2: layers, rules, grids and templates."""

import os
import re
from pathlib import Path

KIT = "sky130"
RESOLUTION_UM = 0.001  # one database unit is 1 nm
MANUFACTURING_GRID = 5


class KitError(RuntimeError):
    pass


def pdk_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise KitError(f"no sky130A under PDK_ROOT ({root})")
    return path


def read_layers(lyp=None):
    """Layer table {(name, purpose): (layer, datatype)} from the kit's KLayout layer properties."""
    if lyp is None:
        lyp = pdk_path() / "libs.tech/klayout/tech/sky130A.lyp"
    text = Path(lyp).read_text()
    layers = {}
    for name, purpose, layer, datatype in re.findall(
            r"<name>\s*([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)\s*-\s*(\d+)/(\d+)\s*</name>", text):
        layers.setdefault((name, purpose), (int(layer), int(datatype)))

    # some marker layers (urpm) are named without a purpose
    for name, layer, datatype in re.findall(
            r"<name>\s*([A-Za-z0-9_]+)\s*-\s*(\d+)/(\d+)\s*</name>", text):
        layers.setdefault((name, "drawing"), (int(layer), int(datatype)))
    if not layers:
        raise KitError(f"no layers read from {lyp}")
    return layers


# layers we draw, by the kit's names
DRAWN = [
    ("nwell", "drawing"), ("diff", "drawing"), ("tap", "drawing"), ("poly", "drawing"),
    ("nsdm", "drawing"), ("psdm", "drawing"), ("lvtn", "drawing"), ("npc", "drawing"),
    ("licon1", "drawing"), ("li1", "drawing"), ("mcon", "drawing"),
    ("met1", "drawing"), ("via", "drawing"), ("met2", "drawing"), ("via2", "drawing"),
    ("met3", "drawing"), ("via3", "drawing"), ("met4", "drawing"),
    ("li1", "pin"), ("li1", "label"), ("met1", "pin"), ("met1", "label"),
    ("met2", "pin"), ("met2", "label"), ("met3", "pin"), ("met3", "label"),
    ("met4", "pin"), ("met4", "label"), ("prBoundary", "boundary"),
    ("poly", "res"), ("rpm", "drawing"), ("urpm", "drawing"), ("capm", "drawing"),
]

_layers = None


def layer(name, purpose="drawing"):
    global _layers
    if _layers is None:
        _layers = read_layers()
    try:
        return _layers[(name, purpose)]
    except KeyError:
        raise KitError(f"layer {name}.{purpose} is not in the kit's layer table") from None


# design rules we draw to, nm
RULES = dict(
    poly_width=150, poly_space=210, poly_endcap=130, diff_overhang=250,
    licon=170, licon_space=170, licon_diff_enc=40, licon_diff_enc_end=60,
    licon_gate_space=55, licon_poly_enc=50, licon_poly_enc_end=80,
    poly_licon_diff_space=190, npc_licon_enc=100,
    li_width=170, li_space=170, li_licon_enc_end=80, li_area=56100,
    mcon=170, mcon_space=190, m1_mcon_enc=30, m1_mcon_enc_end=60,
    m1_width=140, m1_space=140, m1_area=83000,
    via1=150, via1_space=170, m1_via1_enc=55, m1_via1_enc_end=85,
    m2_via1_enc=55, m2_via1_enc_end=85, m2_width=140, m2_space=140, m2_area=67600,
    via2=200, via2_space=200, m2_via2_enc=40, m2_via2_enc_end=85, m3_via2_enc=65,
    m3_width=300, m3_space=300,
    via3=200, via3_space=200, m3_via3_enc=60, m3_via3_enc_end=90, m4_via3_enc=65,
    m4_width=300, m4_space=300,
    sdm_diff_enc=125, sdm_width=380, lvtn_gate_enc=180, lvtn_width=380,
    nwell_pdiff_enc=180, nwell_ntap_enc=180, nwell_width=840, nwell_space=1270,
    diff_space=270, min_l=350, min_w=420,
)


def snap(value, grid=MANUFACTURING_GRID):
    return int(round(value / grid)) * grid


def nm(um):
    return snap(um * 1000)
