from pathlib import Path

import klayout.db as kdb
import pytest

from lugworm import groups
from lugworm.blocks import ota
from lugworm.checks.structure import check_files
from lugworm.export import write_gds

CELLS = Path(__file__).parents[1] / "cells"
METALS = ("met1", "met2", "met3", "met4")


@pytest.fixture(scope="module", params=["ota_pin", "ota_nin"])
def built(request, tmp_path_factory):
    name = request.param
    folder = tmp_path_factory.mktemp(name)
    design = ota.layout(name)
    path = write_gds(design, folder / f"{name}.gds")
    groups.write(folder / f"{name}.groups.json", name, design.params["groups"])
    return name, design, path


# building
def test_layout_builds_with_its_name(built):
    name, design, _ = built
    assert design.name == name
    assert 0 < design.params["width"] < 200000
    assert 0 < design.params["height"] < 100000


def test_entry_points_build_both():
    assert ota.layout_pin().name == "ota_pin"
    assert ota.layout_nin().name == "ota_nin"


# ports
def test_ports_are_labelled_on_metal_in_the_top_cell(built):
    name, _, path = built
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    labelled = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labelled.setdefault(shape.text.string, set()).add((info.layer, info.datatype))
    metal_labels = {(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}  # li1 to met4 labels
    for port in ota.PORTS:
        assert port in labelled, port
        assert labelled[port] & metal_labels, (port, labelled[port])


def test_port_pins_are_on_metal(built):
    _, design, _ = built
    pins = {item.netname: item.layer[0] for _, item in design.items()
            if type(item).__name__ == "Pin"}
    assert set(ota.PORTS) <= set(pins)
    assert all(pins[port] in METALS for port in ota.PORTS)


def test_matched_groups_pass_the_structure_check(built):
    name, design, path = built
    report = check_files([path.with_name(f"{name}.groups.json")], path.parent)
    assert report.problems == []
    assert report.groups == len(design.params["groups"]) >= 5


# schematic
@pytest.mark.parametrize("name", ["ota_pin", "ota_nin"])
def test_schematic_holds_every_drawn_finger(name):
    text = (CELLS / f"{name}.spice").read_text()
    drawn = [line for lines in ota.schematic_lines(name).values() for line in lines]
    written = [line for line in text.splitlines() if line.startswith("X")]
    assert sorted(written) == sorted(drawn)


# bad parameters
def test_unknown_ota_is_refused():
    with pytest.raises(ota.OtaError, match="unknown OTA 'nokit'"):
        ota.layout("nokit")
    with pytest.raises(ota.OtaError, match="unknown OTA"):
        ota.schematic_lines("nokit")


def test_unknown_flavour_is_refused():
    with pytest.raises(ota.OtaError, match="unknown flavour 'x'"):
        ota.device_row("t", "x", 1, 1, [ota.Device("M1", "d", "g", "vss")])


def test_device_without_fingers_is_refused():
    with pytest.raises(ota.OtaError, match="at least one finger"):
        ota.device_row("t", "n", 1, 1, [ota.Device("M1", "d", "g", "vss", 0)])


def test_short_gate_is_refused():
    with pytest.raises(ValueError, match="under the 350 nm"):
        ota.device_row("t", "n", 1, 0.3, [ota.Device("M1", "d", "g", "vss")])


@pytest.mark.parametrize("side", [1.99, 30.01, "8", float("nan")])
def test_miller_capacitor_off_the_kit_range_is_refused(side):
    with pytest.raises(ValueError):
        ota.miller("t", side, "out", "cz")


@pytest.mark.parametrize("side", [2.43, 8, 10])
def test_bottom_plate_pin_keeps_the_plate_space_from_the_top_pin(side):
    part = ota.miller("t", side, "out", "cz")
    pins = {item.netname: item.xy for _, item in part.design.items() if type(item).__name__ == "Pin"}
    top_right = max(x for x, _ in pins["top"])
    bottom_left = min(x for x, _ in pins["bot"])
    assert bottom_left - top_right >= 1200


def test_resistor_half_under_the_shortest_unit_is_refused():
    with pytest.raises(ValueError, match="at least 0.51 um"):
        ota.resistors("t", 0.5, 2, [("RA", "a", "m"), ("RB", "m", "b")])


# rows
def test_units_on_different_sources_get_a_dummy_between():
    gates, regions, owners = ota.arrange([ota.Device("MA", "da", "g", "sa"), ota.Device("MB", "db", "g", "sb")])
    assert gates == ["bulk", "g", "g", "bulk", "g", "g", "bulk"]
    assert regions == ["sa", "sa", "da", "sa", "sb", "db", "sb", "sb"]
    assert [owner and owner.name for owner in owners] == [None, "MA", "MA", None, "MB", "MB", None]


def test_units_on_one_source_share_it():
    gates, regions, _ = ota.arrange([ota.Device("MA", "da", "ga", "s", 1), ota.Device("MB", "db", "gb", "s", 1)])
    assert gates == ["bulk", "ga", "gb", "bulk"]
    assert regions == ["da", "da", "s", "db", "db"]
