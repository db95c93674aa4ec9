"""Parameter sets of the primitive cells that are built and signed off."""

# pair: units per device (a multiple of 4), each unit two fingers of width w around its own source
# mirror: diode units at the centre, output units split evenly to both sides
PAIRS = {
    "pair_n_w4_l0p35": dict(flavour="n", w=0.5, l=0.35, units=4),
    "pair_n_w20_l0p35": dict(flavour="n", w=2.5, l=0.35, units=4),
    "pair_n_w24_l1": dict(flavour="n", w=3.0, l=1.0, units=4),
    "pair_p_w4_l0p35": dict(flavour="p", w=0.5, l=0.35, units=4),
    "pair_p_w20_l0p35": dict(flavour="p", w=2.5, l=0.35, units=4),
    "pair_p_w40_l2p5": dict(flavour="p", w=5.0, l=2.5, units=4),
}

MIRRORS = {
    "mirror_n_r1_l1": dict(flavour="n", w=1.0, l=1.0, diode_units=2, out_units=2),
    "mirror_n_r2_l0p5": dict(flavour="n", w=1.0, l=0.5, diode_units=1, out_units=2),
    "mirror_n_r4_l2": dict(flavour="n", w=1.0, l=2.0, diode_units=1, out_units=4),
    "mirror_p_r1_l1": dict(flavour="p", w=1.0, l=1.0, diode_units=2, out_units=2),
    "mirror_p_r2_l0p5": dict(flavour="p", w=1.0, l=0.5, diode_units=1, out_units=2),
    "mirror_p_r4_l2": dict(flavour="p", w=2.0, l=2.0, diode_units=1, out_units=4),
}

RINGS = {
    "ring_p_4x4": dict(kind="ptap", width=4.0, height=4.0),
    "ring_p_12x6": dict(kind="ptap", width=12.0, height=6.0),
    "ring_p_30x20": dict(kind="ptap", width=30.0, height=20.0),
    "ring_n_4x4": dict(kind="ntap", width=4.0, height=4.0),
    "ring_n_12x6": dict(kind="ntap", width=12.0, height=6.0),
    "ring_n_30x20": dict(kind="ntap", width=30.0, height=20.0),
}

RESARRAYS = {
    "resarray_high_2x4_w1p41": dict(kind="high", w=1.41, l=4.0, resistors=2, units=4),
    "resarray_xhigh_2x2_w1p41": dict(kind="xhigh", w=1.41, l=4.0, resistors=2, units=2),
    "resarray_high_3x2_w0p69": dict(kind="high", w=0.69, l=3.0, resistors=3, units=2),
}

CAPARRAYS = {
    "caparray_2x8_u4": dict(side=4.0, columns="ABBA", rows=4),
    "caparray_1to4_u4": dict(side=4.0, columns="BBABB", rows=2),
    "caparray_2x2_u8": dict(side=8.0, columns="ABBA", rows=1),
    "caparray_1to2_u2": dict(side=2.0, columns="BAB", rows=3),
}

PORTS = {
    "pair": ["ina", "inb", "outa", "outb", "tail", "bulk"],
    "mirror": ["in", "out", "src", "bulk"],
    "ring": ["g", "d", "s", "bulk"],
}
