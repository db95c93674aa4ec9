"""Parameter sets of the primitive cells that are built and signed off."""

# pair: units per device (even), each unit two fingers of width w around a shared drain
# mirror: diode units at the centre, output units split evenly to both sides
PAIRS = {
    "pair_n_w4_l0p35": dict(flavour="n", w=1.0, l=0.35, units=2),
    "pair_n_w20_l0p35": dict(flavour="n", w=2.5, l=0.35, units=4),
    "pair_n_w24_l1": dict(flavour="n", w=2.0, l=1.0, units=6),
    "pair_p_w4_l0p35": dict(flavour="p", w=1.0, l=0.35, units=2),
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

PORTS = {
    "pair": ["ina", "inb", "outa", "outb", "tail", "bulk"],
    "mirror": ["in", "out", "src", "bulk"],
    "ring": ["g", "d", "s", "bulk"],
}
