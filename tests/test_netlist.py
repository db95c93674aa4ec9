"""Schematic writer: parameter errors, fingers and dummies."""

import re
from pathlib import Path

import pytest

from lugworm import netlist, netlist_cap, netlist_res
from lugworm.blocks import ota
from lugworm.cells import CAPARRAYS, MIRRORS, PAIRS, PORTS, RESARRAYS, RINGS

PAIR = dict(flavour="n", w=1.0, l=0.35, units=4)
MIRROR = dict(flavour="p", w=1.0, l=1.0, diode_units=1, out_units=2)


def instances(text):
    """(name, drain, gate, source, bulk, model, sizes) of every X line."""
    return [line.split(maxsplit=6) for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("kind, base, changes, message", [
    ("pair", PAIR, {"l": 0.34}, "below the 0.35 um minimum"),
    ("pair", PAIR, {"w": 0.41}, "below the 0.42 um minimum"),
    ("mirror", MIRROR, {"l": 0.349}, "below the 0.35 um minimum"),
    ("mirror", MIRROR, {"w": 0.419}, "below the 0.42 um minimum"),
    ("pair", PAIR, {"units": 2}, "multiple of 4"),
    ("pair", PAIR, {"units": 6}, "multiple of 4"),
    ("mirror", MIRROR, {"out_units": 3}, "must be even"),
    ("pair", PAIR, {"units": 0}, "positive whole number"),
    ("pair", PAIR, {"units": -4}, "positive whole number"),
    ("mirror", MIRROR, {"diode_units": 0}, "positive whole number"),
    ("mirror", MIRROR, {"out_units": -2}, "positive whole number"),
    ("pair", PAIR, {"w": 0}, "positive number"),
    ("pair", PAIR, {"l": -0.5}, "positive number"),
    ("pair", PAIR, {"w": float("nan")}, "positive number"),
    ("pair", PAIR, {"w": "1.0"}, "positive number"),
    ("pair", PAIR, {"units": 2.0}, "positive whole number"),
    ("pair", PAIR, {"units": True}, "positive whole number"),
    ("pair", PAIR, {"flavour": "x"}, "unknown flavour"),
    ("pair", PAIR, {"flavour": "N"}, "unknown flavour"),
    ("pair", PAIR, {"finger_count": 2}, "unknown parameters"),
    ("mirror", PAIR, {}, "missing parameters"),
    ("resistor", PAIR, {}, "unknown kind"),
])
def test_bad_parameters_are_refused(kind, base, changes, message):
    with pytest.raises(ValueError, match=message):
        netlist.write_schematic("cell", kind, {**base, **changes})


def test_parameters_that_are_not_a_dict_are_refused():
    with pytest.raises(ValueError, match="must be a dict"):
        netlist.write_schematic("cell", "pair", None)


def test_missing_parameter_is_refused():
    params = dict(PAIR)
    del params["l"]
    with pytest.raises(ValueError, match=r"missing parameters \['l'\]"):
        netlist.write_schematic("cell", "pair", params)


@pytest.mark.parametrize("kind, params", [
    ("pair", {**PAIR, "w": 0.42, "l": 0.35}),
    ("mirror", {**MIRROR, "w": 0.42, "l": 0.35}),
])
def test_smallest_device_is_accepted(kind, params):
    assert "w=0.42 l=0.35" in netlist.write_schematic("cell", kind, params)


def test_pair_fingers_and_dummies():
    text = netlist.write_schematic("pair_n_w20_l0p35", "pair", PAIRS["pair_n_w20_l0p35"])
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert lines[1] == ".subckt pair_n_w20_l0p35 " + " ".join(PORTS["pair"])
    assert lines[-1] == ".ends pair_n_w20_l0p35"
    assert "m=" not in text

    # units=4: ABBABAAB, two fingers a unit, a separator at each change, a dummy at each end
    found = instances(text)
    assert len(found) == 2 * 4 * 2 + 5 + 2
    assert [re.sub(r"\d+$", "", name) for name, *_ in found] == (
        ["XDUMMY", "XA", "XA", "XSEP", "XB", "XB", "XB", "XB", "XSEP", "XA", "XA", "XSEP", "XB", "XB",
         "XSEP", "XA", "XA", "XA", "XA", "XSEP", "XB", "XB", "XDUMMY"])
    nets = {}
    for name, *rest in found:
        nets.setdefault(re.sub(r"\d+$", "", name), set()).add(tuple(rest[:4]))
    assert nets == {"XA": {("outa", "ina", "tail", "bulk")}, "XB": {("outb", "inb", "tail", "bulk")},
                    "XSEP": {("outa", "bulk", "outb", "bulk"), ("outb", "bulk", "outa", "bulk")},
                    "XDUMMY": {("outa", "bulk", "outa", "bulk"), ("outb", "bulk", "outb", "bulk")}}
    assert {tuple(rest[4:]) for _, *rest in found} == {("sky130_fd_pr__nfet_01v8_lvt", "w=2.5 l=0.35")}

    # common centroid of A and B, separators counted
    positions = {letter: [i for i, (name, *_) in enumerate(found) if name.startswith("X" + letter)] for letter in "AB"}
    assert sum(positions["A"]) / 8 == sum(positions["B"]) / 8


def test_mirror_fingers_and_dummies():
    text = netlist.write_schematic("mirror_p_r4_l2", "mirror", MIRRORS["mirror_p_r4_l2"])
    assert text.splitlines()[1] == ".subckt mirror_p_r4_l2 " + " ".join(PORTS["mirror"])
    assert "m=" not in text

    # diode_units=1 at the centre, out_units=4 split 2 and 2
    found = instances(text)
    assert len(found) == 2 * (1 + 4) + 2 + 2
    assert [re.sub(r"\d+$", "", name) for name, *_ in found] == (
        ["XDUMMY"] + ["XO"] * 4 + ["XSEP"] + ["XD"] * 2 + ["XSEP"] + ["XO"] * 4 + ["XDUMMY"])
    nets = {}
    for name, *rest in found:
        nets.setdefault(re.sub(r"\d+$", "", name), set()).add(tuple(rest[:4]))
    assert nets == {"XD": {("in", "in", "src", "bulk")}, "XO": {("out", "in", "src", "bulk")},
                    "XSEP": {("out", "src", "in", "bulk"), ("in", "src", "out", "bulk")},
                    "XDUMMY": {("out", "src", "out", "bulk")}}
    assert {tuple(rest[4:]) for _, *rest in found} == {("sky130_fd_pr__pfet_01v8_lvt", "w=2 l=2")}
    assert len({name for name, *_ in found}) == len(found)


def test_write_all(tmp_path):
    written = netlist.write_all(tmp_path / "spice")
    assert sorted(path.stem for path in written) == sorted([*PAIRS, *MIRRORS, *RINGS, *RESARRAYS, *CAPARRAYS])
    for path in written:
        text = path.read_text()
        assert text.count(".subckt") == 1 and text.count(".ends") == 1
        assert re.search(rf"(?m)^\.subckt {path.stem} ", text)


def test_command_line_needs_a_folder(capsys):
    assert netlist.main([]) == 2
    assert "usage" in capsys.readouterr().err


# model names

def test_blocks_take_the_model_names_from_the_netlist_writers():
    assert ota.MODELS is netlist.MODELS
    assert ota.CAPACITOR == netlist_cap.MODEL
    assert ota.RESISTOR == netlist_res.model({"kind": "high", "w": 0.35}) == "sky130_fd_pr__res_high_po_0p35"


def test_no_block_spells_out_a_model_name():
    blocks = Path(ota.__file__).parent
    spelled = [path.name for path in sorted(blocks.glob("*.py")) if "sky130_fd_pr__" in path.read_text()]
    assert spelled == []


@pytest.mark.parametrize("kind, flavour", [("ptap", "n"), ("ntap", "p")])
def test_ring_witness_takes_the_flavour_model(kind, flavour):
    (witness,) = instances(netlist.write_ring("ring", {"kind": kind}))
    assert witness[5] == netlist.MODELS[flavour]


def test_ring_of_an_unknown_kind_fails():
    with pytest.raises(ValueError, match="unknown ring kind 'nokit'"):
        netlist.write_ring("ring", {"kind": "nokit"})
