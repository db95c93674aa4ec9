"""Comparator generator: pair drains, the committed schematics and unknown names."""

from pathlib import Path

import pytest

from lugworm.blocks import comparator

ROOT = Path(__file__).resolve().parents[1]


# schematic
@pytest.mark.parametrize("name, pair", [("comp_nin", "MN"), ("comp_pin", "MP")])
def test_inm_device_drains_into_the_mirror_output(name, pair):
    lines = comparator.schematic_lines(name)["pair"]
    assert all(line.split()[1] == "o1" for line in lines if line.startswith(f"X{pair}1_"))
    assert all(line.split()[1] == "d1" for line in lines if line.startswith(f"X{pair}2_"))


@pytest.mark.parametrize("name", ["comp_nin", "comp_pin"])
def test_committed_schematic_is_the_generated_one(name):
    assert (ROOT / f"cells/{name}.spice").read_text() == comparator.schematic(name)


def test_child_in_no_section_is_refused(monkeypatch):
    sections = {title: tuple(c for c in children if c != "pload")
                for title, children in comparator.SECTIONS.items()}
    monkeypatch.setattr(comparator, "SECTIONS", sections)
    with pytest.raises(comparator.ComparatorError, match="child pload of comp_nin is in no schematic section"):
        comparator.schematic("comp_nin")


# bad parameters
def test_unknown_comparator_is_refused():
    with pytest.raises(comparator.ComparatorError, match="unknown comparator 'nokit'.*comp_nin"):
        comparator.layout("nokit")
    with pytest.raises(comparator.ComparatorError, match="unknown comparator"):
        comparator.schematic_lines("nokit")
