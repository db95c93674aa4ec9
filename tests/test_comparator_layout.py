"""Comparator generator: pair drains and unknown names."""

import pytest

from lugworm.blocks import comparator


# schematic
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
