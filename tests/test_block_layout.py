"""Layouts and schematics of the assembled blocks: the integrator OTAs and the comparators."""

from pathlib import Path

import klayout.db as kdb
import pytest

from lugworm import groups
from lugworm.blocks import comparator, ota
from lugworm.checks.structure import check_files
from lugworm.export import write_gds

CELLS = Path(__file__).parents[1] / "cells"
METALS = ("met1", "met2", "met3", "met4")
METAL_LABELS = {(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}  # li1 to met4 labels

# block, generator, largest width and height (nm), matched groups
BLOCKS = {
    "ota_pin": (ota, 200000, 100000, 5),
    "ota_nin": (ota, 200000, 100000, 5),
    "comp_nin": (comparator, 110000, 65000, 4),
    "comp_pin": (comparator, 110000, 65000, 4),
}


@pytest.fixture(scope="module", params=list(BLOCKS))
def built(request, tmp_path_factory):
    name = request.param
    folder = tmp_path_factory.mktemp(name)
    design = BLOCKS[name][0].layout(name)
    path = write_gds(design, folder / f"{name}.gds")
    groups.write(folder / f"{name}.groups.json", name, design.params["groups"])
    return name, design, path


# building
def test_layout_builds_with_its_name(built):
    name, design, _ = built
    _, width, height, _ = BLOCKS[name]
    assert design.name == name
    assert 0 < design.params["width"] < width
    assert 0 < design.params["height"] < height


def test_entry_points_build_each_block():
    entries = [ota.layout_pin, ota.layout_nin, comparator.layout_nin, comparator.layout_pin]
    assert [entry().name for entry in entries] == list(BLOCKS)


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
    for port in BLOCKS[name][0].PORTS:
        assert port in labelled, port
        assert labelled[port] & METAL_LABELS, (port, labelled[port])


def test_port_pins_are_on_metal(built):
    name, design, _ = built
    ports = BLOCKS[name][0].PORTS
    pins = {item.netname: item.layer[0] for _, item in design.items()
            if type(item).__name__ == "Pin"}
    assert set(ports) <= set(pins)
    assert all(pins[port] in METALS for port in ports)


def test_matched_groups_pass_the_structure_check(built):
    name, design, path = built
    report = check_files([path.with_name(f"{name}.groups.json")], path.parent)
    assert report.problems == []
    assert report.groups == len(design.params["groups"]) >= BLOCKS[name][3]


# schematic
@pytest.mark.parametrize("name", list(BLOCKS))
def test_schematic_holds_every_drawn_finger(name):
    module = BLOCKS[name][0]
    text = (CELLS / f"{name}.spice").read_text()
    drawn = [line for lines in module.schematic_lines(name).values() for line in lines]
    written = [line for line in text.splitlines() if line.startswith("X")]
    assert sorted(written) == sorted(drawn)
    assert f".subckt {name} {' '.join(module.PORTS)}" in text.splitlines()
    assert not any(" m=" in line for line in written)
