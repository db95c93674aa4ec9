"""OTA generator parts: rows, the Miller capacitor and the resistors."""

import pytest

from lugworm.blocks import ota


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


# internal nets
def test_internal_net_gets_no_port():
    devices = [ota.Device("MA", "x", "g", "vdd"), ota.Device("MB", "d", "vss", "x")]
    row = ota.device_row("t", "p", 1, 0.35, devices, internal=("x",))
    assert "x" not in row.nets and {"d", "g", "vss", "bulk"} <= set(row.nets)
    assert any(line.split()[1] == "x" for line in row.lines)


def test_internal_net_on_no_device_is_refused():
    with pytest.raises(ota.OtaError, match="internal net y is on no device of row t"):
        ota.device_row("t", "p", 1, 0.35, [ota.Device("MA", "x", "g", "vdd")], internal=("y",))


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
