"""Comparators comp_nin and comp_pin of vaf_osc, assembled like the integrator OTAs."""

import sys
from pathlib import Path

from lugworm.blocks import assemble as A
from lugworm.blocks.ota import PORTS, Device, OtaError, bias, current_mirror, device_row, input_pair, place


class ComparatorError(OtaError):
    pass


def parts_nin():
    # The pair's inm device drains into the mirror output o1, so o1 rises with inp.
    parts = bias()
    parts += [
        input_pair("pair", "n", 2.5, 0.35, 4, "MN1", "MN2", drains=("o1", "d1")),
        current_mirror("pload", "p", 1, 0.35, 2, 2, "MP3", "MP4",
                       {"in": "d1", "out": "o1", "src": "vdd", "bulk": "vdd"}),
        # MN7 in a row of its own: beside MNR, c and o2 ran on neighbouring tracks and
        # coupled 9 fF, which held the clamp on while o2 fell
        device_row("ntail", "n", 2, 2,
                   [Device("MN5", "tail", "bn", "vss", 11), Device("MNR", "c", "bn", "vss", 2)]),
        device_row("nsecond", "n", 2, 2, [Device("MN7", "o2", "bn", "vss", 8)]),
        # o1 clamp: MPR and MNR copy MP6 and MN7 at half of MN7's current per MP6 finger, and
        # MF follows c, so o1 rests where MP6 carries half of MN7's current. MPC, a cascode
        # with its gate on vss, takes MPR's drain and its gate-drain capacitance off c. MN7 is
        # sized to outrun MP6's leakage at 125 C, where the clamp lets go of o1, and two MP8
        # fingers lift the inverter's trip for the return.
        device_row("psecond", "p", 1, 0.35,
                   [Device("MPR", "cc", "o1", "vdd", 2), Device("MPC", "c", "vss", "cc", 1),
                    Device("MF", "vss", "c", "o1", 2), Device("MP6", "o2", "o1", "vdd", 4),
                    Device("MP8", "out", "o2", "vdd", 2)], internal=("cc",)),
        device_row("nlogic", "n", 0.42, 0.35,
                   [Device("MI1", "enb", "en", "vss", 1), Device("MH1", "o2", "enb", "vss", 1),
                    Device("MN8", "out", "o2", "vss", 2)]),
        # MH2 holds o1 up against the whole tail current while en is low
        device_row("penable", "p", 1, 1,
                   [Device("MI2", "enb", "en", "vdd", 1), Device("MH2", "o1", "en", "vdd", 2)]),
    ]
    return parts


def parts_pin():
    # Three inversions follow o1, so out is high while inm is above inp: side b's node falls
    # through its threshold on inm, and out falls at the crossing as in comp_nin.
    parts = bias(pbias_w=2)
    parts += [
        input_pair("pair", "p", 5, 0.35, 4, "MP1", "MP2", drains=("o1", "d1")),
        current_mirror("nload", "n", 0.5, 0.35, 2, 2, "MN3", "MN4",
                       {"in": "d1", "out": "o1", "src": "vss", "bulk": "vss"}),
        device_row("ptail", "p", 4, 2, [Device("MP5", "tail", "bp", "vdd", 22)]),
        device_row("psecond", "p", 4, 2, [Device("MP7", "o2", "bp", "vdd", 6)]),
        device_row("nsecond", "n", 0.5, 0.35, [Device("MN6", "o2", "o1", "vss", 8)]),
        device_row("nlogic", "n", 0.42, 0.35,
                   [Device("MI1", "enb", "en", "vss", 1), Device("MH1", "o1", "enb", "vss", 1),
                    Device("MN8", "o3", "o2", "vss", 1), Device("MN9", "out", "o3", "vss", 1)]),
        device_row("pinvert", "p", 1, 0.35,
                   [Device("MP8", "o3", "o2", "vdd", 1), Device("MP9", "out", "o3", "vdd", 1)]),
        device_row("penable", "p", 0.42, 1,
                   [Device("MI2", "enb", "en", "vdd", 1), Device("MH2", "o2", "en", "vdd", 1)]),
    ]
    return parts


PLANS = {"comp_nin": parts_nin, "comp_pin": parts_pin}

FLOORPLANS = {
    "comp_nin": {
        "below": [[["pstart"], ["nbias", "nstart1"], ["pbias", "nstart3"]], [["rbias"]]],
        "above": [[["nlogic", "psecond", "penable", "pload", "pair"], ["nsecond", "ntail"]]],
    },
    "comp_pin": {
        "below": [[["pstart"], ["nbias", "nstart1"], ["pbias", "nstart3"]], [["rbias"]]],
        "above": [[["pair", "nload", "nsecond", "nlogic", "pinvert", "penable"], ["ptail", "psecond"]]],
    },
}

ORDERS = {
    "comp_nin": ["rs_mid", "rs", "st", "bp", "bn", "vss", "vdd", "en", "enb", "out", "d1", "tail", "o2", "o1",
                 "c"],
    "comp_pin": ["rs_mid", "rs", "st", "bp", "bn", "vss", "vdd", "en", "enb", "out", "o3", "d1", "tail", "o1",
                 "o2"],
}


def check(name):
    if name not in PLANS:
        raise ComparatorError(f"unknown comparator {name!r}, use one of {sorted(PLANS)}")


def layout(name):
    check(name)
    parts = PLANS[name]()
    children, channel = place(parts, FLOORPLANS[name], ORDERS[name])
    return A.assemble(name, children, PORTS, channel=channel, order=ORDERS[name], gather=True)


def layout_nin():
    return layout("comp_nin")


def layout_pin():
    return layout("comp_pin")


def schematic_lines(name):
    """Device lines of the schematic in the layout's own terms, child by child."""
    check(name)
    return {p.name: p.lines for p in PLANS[name]()}


SECTIONS = {
    "bias and start-up": ("pstart", "nbias", "nstart1", "pbias", "nstart3", "rbias"),
    "input stage": ("pair", "pload", "nload"),
    "tail and second stage": ("ntail", "nsecond", "ptail", "psecond"),
    "enable and inverter": ("nlogic", "pinvert", "penable"),
}


def schematic(name):
    """The cell's schematic, one instance per drawn finger, in cells/NAME.spice's form."""
    lines = schematic_lines(name)
    if stray := sorted(set(lines) - {child for children in SECTIONS.values() for child in children}):
        raise ComparatorError(f"child {', '.join(stray)} of {name} is in no schematic section")
    text = ["* Generated by python -m lugworm.blocks.comparator from the drawn rows, one line per finger",
            f".subckt {name} {' '.join(PORTS)}"]
    for title, children in SECTIONS.items():
        text += ["", f"* {title}"]
        text += [line for child, child_lines in lines.items() if child in children for line in child_lines]
    return "\n".join(text + ["", f".ends {name}", ""])


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "cells")
    for name in PLANS:
        (folder / f"{name}.spice").write_text(schematic(name))
        print(f"wrote {folder / name}.spice")


if __name__ == "__main__":
    main(sys.argv)
