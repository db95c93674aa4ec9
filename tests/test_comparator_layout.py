from pathlib import Path

import klayout.db as kdb
import pytest

from lugworm import groups
from lugworm.blocks import comparator
from lugworm.checks.structure import check_files
from lugworm.export import write_gds

CELLS = Path(__file__).parents[1] / "cells"
METALS = ("met1", "met2", "met3", "met4")
NAMES = ["comp_nin", "comp_pin"]


@pytest.fixture(scope="module", params=NAMES)
def built(request, tmp_path_factory):
    name = request.param
    folder = tmp_path_factory.mktemp(name)
    design = comparator.layout(name)
    path = write_gds(design, folder / f"{name}.gds")
    groups.write(folder / f"{name}.groups.json", name, design.params["groups"])
    return name, design, path


# building
def test_layout_builds_with_its_name(built):
    name, design, _ = built
    assert design.name == name
    assert 0 < design.params["width"] < 110000
    assert 0 < design.params["height"] < 65000


def test_entry_points_build_both():
    assert comparator.layout_nin().name == "comp_nin"
    assert comparator.layout_pin().name == "comp_pin"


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
    for port in comparator.PORTS:
        assert port in labelled, port
        assert labelled[port] & metal_labels, (port, labelled[port])


def test_port_pins_are_on_metal(built):
    _, design, _ = built
    pins = {item.netname: item.layer[0] for _, item in design.items()
            if type(item).__name__ == "Pin"}
    assert set(comparator.PORTS) <= set(pins)
    assert all(pins[port] in METALS for port in comparator.PORTS)


def test_matched_groups_pass_the_structure_check(built):
    name, design, path = built
    report = check_files([path.with_name(f"{name}.groups.json")], path.parent)
    assert report.problems == []
    assert report.groups == len(design.params["groups"]) == 4


# schematic
@pytest.mark.parametrize("name", NAMES)
def test_schematic_holds_every_drawn_finger(name):
    text = (CELLS / f"{name}.spice").read_text()
    drawn = [line for lines in comparator.schematic_lines(name).values() for line in lines]
    written = [line for line in text.splitlines() if line.startswith("X")]
    assert sorted(written) == sorted(drawn)
    assert f".subckt {name} {' '.join(comparator.PORTS)}" in text.splitlines()


@pytest.mark.parametrize("name", NAMES)
def test_schematic_has_no_multiplier(name):
    lines = [line for line in (CELLS / f"{name}.spice").read_text().splitlines() if line.startswith("X")]
    assert not any(" m=" in line for line in lines)


@pytest.mark.parametrize("name, pair", [("comp_nin", "MN"), ("comp_pin", "MP")])
def test_inm_device_drains_into_the_mirror_output(name, pair):
    lines = comparator.schematic_lines(name)["pair"]
    assert all(line.split()[1] == "o1" for line in lines if line.startswith(f"X{pair}1_"))
    assert all(line.split()[1] == "d1" for line in lines if line.startswith(f"X{pair}2_"))


# bad parameters
def test_unknown_comparator_is_refused():
    with pytest.raises(comparator.ComparatorError, match="unknown comparator 'nokit'.*comp_nin"):
        comparator.layout("nokit")
    with pytest.raises(comparator.ComparatorError, match="unknown comparator"):
        comparator.schematic_lines("nokit")
