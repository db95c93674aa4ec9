"""Characterisation helpers of lugworm.ota_char, and the OTA cells' enable and start-up."""

import math
from pathlib import Path

import numpy as np
import pytest

from lugworm import ota_char

ROOT = Path(__file__).resolve().parents[1]
MACROMODEL = ROOT / "tests/cases/loop/two_pole.spice"
OTA_CASES = ROOT / "tests/cases/ota"
TYPICAL = ota_char.Corner("tt", 27, 1.5)
DECK = "title\nV1 a 0 1\n.control\nop\n.endc\n.end\n"


# corners and models

def test_unknown_process_fails():
    with pytest.raises(ota_char.CharError, match="nokit"):
        ota_char.Corner("nokit", 27, 1.5)


def test_unknown_passive_corner_fails():
    with pytest.raises(ota_char.CharError):
        ota_char.Corner("tt", 27, 1.5, passives="nokit")


@pytest.mark.parametrize("temp, vdd", [(math.nan, 1.5), (27, 0), (27, -1.5)])
def test_bad_corner_values_fail(temp, vdd):
    with pytest.raises(ota_char.CharError):
        ota_char.Corner("tt", temp, vdd)


def test_missing_pdk_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ota_char.CharError, match="PDK_ROOT"):
        ota_char.models(TYPICAL)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ota_char.CharError, match="no model library"):
        ota_char.models(TYPICAL)


def test_passive_corner_is_swapped_in():
    typical = "\n".join(ota_char.models(TYPICAL))
    high = "\n".join(ota_char.models(ota_char.Corner("ss", -40, 1.35, passives="high")))
    assert "parameters_res_nom" in typical and "parameters_res_high" not in typical
    assert "parameters_res_high" in high and "parameters_cap_high" in high and "res_nom" not in high
    assert "parameters_fet_ss" in high


def test_mismatch_section_for_a_seed():
    cards = "\n".join(ota_char.models(ota_char.Corner("tt", 27, 1.5, seed=3)))
    assert "MC_MM_SWITCH=1" in cards.replace(" ", "")


def test_runnable_puts_vdd_last(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text("* empty\n")
    text = ota_char.runnable(DECK, ota_char.Corner("ff", 125, 1.65), [cell])
    lines = text.strip().splitlines()
    assert lines[0] == "title"
    assert lines[-2:] == [".param vdd=1.65", ".end"]
    assert ".temp 125" in lines
    assert text.count(".end\n") == 1


@pytest.mark.parametrize("deck", ["", "\n.control\n.endc\n", "title only\n", "title\nV1 a 0 1\n"])
def test_runnable_needs_title_and_control(deck):
    with pytest.raises(ota_char.CharError):
        ota_char.runnable(deck, TYPICAL, [])


def test_missing_cell_netlist_fails(tmp_path):
    with pytest.raises(ota_char.CharError, match="no cell netlist"):
        ota_char.runnable(DECK, TYPICAL, [tmp_path / "absent.spice"])


# logs

def test_parse_reads_every_value():
    figures = ota_char.parse("noise\npm_deg = 61.5\na0_db               =  7.4e+01\npm_deg = 48\n")
    assert figures == {"pm_deg": [61.5, 48.0], "a0_db": [74.0]}


@pytest.mark.parametrize("log", [
    "",
    "no figures here\n",
    "pm_deg = abc\n",
    "pm_deg = nan\n",
    "pm_deg = 60\nError: measure  ugf  when(WHEN) : out of interval\n",
    "pm_deg = 60\n meas ac ugf when gain=0 failed!\n",
    "Warning from checkvalid: vector t is not available or has zero length.\n",
])
def test_parse_fails_on_bad_logs(log):
    with pytest.raises(ota_char.CharError):
        ota_char.parse(log)


def test_require_counts_values():
    ota_char.require({"a": [1.0]}, ["a"])
    with pytest.raises(ota_char.CharError):
        ota_char.require({"a": [1.0, 2.0]}, ["a"])
    with pytest.raises(ota_char.CharError):
        ota_char.require({}, ["a"])


# figures

def plateau(low, high, points=101, peak=80.0):
    output = np.linspace(0, 1.5, points)
    gain = np.where((output >= low) & (output <= high), peak, peak - 20)
    return output, gain


def test_swing_edges():
    output, gain = plateau(0.3, 1.2)
    assert ota_char.swing(output, gain) == pytest.approx((0.3, 1.2))


def test_swing_limit_is_inclusive():
    output = np.array([0.0, 0.5, 1.0, 1.5, 2.0])
    assert ota_char.swing(output, np.array([60, 74.0, 80, 74.0, 60])) == (0.5, 1.5)
    assert ota_char.swing(output, np.array([60, 73.99, 80, 74.0, 60])) == (1.0, 1.5)


def test_swing_ignores_sweep_order():
    output, gain = plateau(0.3, 1.2)
    assert ota_char.swing(output[::-1], gain[::-1]) == ota_char.swing(output, gain)


def test_swing_stops_at_a_dip():
    output = np.linspace(0, 1.5, 16)
    gain = np.full(16, 60.0)
    gain[5:7] = 80
    gain[7] = 70
    gain[8:12] = 82
    assert ota_char.swing(output, gain) == pytest.approx((output[8], output[11]))
    assert ota_char.swing(output[::-1], gain[::-1]) == pytest.approx((output[8], output[11]))


@pytest.mark.parametrize("output, gain", [
    (np.linspace(0, 1.5, 10), np.full(10, 80.0)),
    (np.linspace(0, 1.5, 10), np.full(9, 80.0)),
    (np.linspace(0, 1.5, 2), np.full(2, 80.0)),
    (np.array([0.0, 0.5, np.nan, 1.5]), np.array([60.0, 80, 80, 60])),
])
def test_swing_fails_on_bad_transfers(output, gain):
    with pytest.raises(ota_char.CharError):
        ota_char.swing(output, gain)


def write_transfer(path, rows, header=" v-sweep v(out)"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def test_transfer_gain(tmp_path):
    drive = np.linspace(-1e-3, 1e-3, 201)
    path = write_transfer(tmp_path / "transfer.txt", zip(drive, 0.75 + 300 * drive))
    output, gain = ota_char.transfer(path)
    assert gain == pytest.approx(np.full(201, 20 * math.log10(300)), abs=1e-6)
    assert output[0] == pytest.approx(0.45)


@pytest.mark.parametrize("header, rows", [
    (" time v(out)", [(0, 1), (1, 2), (2, 3)]),
    (" v-sweep v(x)", [(0, 1), (1, 2), (2, 3)]),
    (" v-sweep v(out)", [(0, 1), (1, 2)]),
    (" v-sweep v(out)", [(0, 1), (0, 2), (1, 3)]),
    (" v-sweep v(out)", [(0, 1), (1,), (2, 3)]),
])
def test_transfer_fails_on_bad_files(tmp_path, header, rows):
    with pytest.raises(ota_char.CharError):
        ota_char.transfer(write_transfer(tmp_path / "transfer.txt", rows, header))


def test_transfer_fails_on_garbled_and_missing_files(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text(" v-sweep v(out)\n1 2\nthree 4\n5 6\n")
    with pytest.raises(ota_char.CharError):
        ota_char.transfer(path)
    with pytest.raises(ota_char.CharError):
        ota_char.transfer(tmp_path / "absent.txt")


def test_worst_in_both_orders():
    rows = [dict(corner="a", pm=61.0), dict(corner="b", pm=55.5)]
    assert ota_char.worst(rows, "pm")["corner"] == "b"
    assert ota_char.worst(rows[::-1], "pm")["corner"] == "b"
    assert ota_char.worst(rows, "pm", highest=True)["corner"] == "a"
    assert ota_char.worst(rows[::-1], "pm", highest=True)["corner"] == "a"


@pytest.mark.parametrize("rows", [[], [dict(corner="a")], [dict(corner="a", pm=math.nan)]])
def test_worst_fails_without_values(rows):
    with pytest.raises(ota_char.CharError):
        ota_char.worst(rows, "pm")


def test_spread():
    assert ota_char.spread([1.0, 3.0]) == (2.0, pytest.approx(math.sqrt(2)))
    with pytest.raises(ota_char.CharError):
        ota_char.spread([1.0])
    with pytest.raises(ota_char.CharError):
        ota_char.spread([1.0, math.inf])


# the open-loop deck against a macromodel of known gain and bandwidth

def macromodel_row(tmp_path, a0="1e4", vos="0"):
    """open_loop on the macromodel with its second pole at 1 GHz and clamps at 0.1 and 0.9 vdd."""
    text = MACROMODEL.read_text().replace("a0=1e4", f"a0={a0}").replace("vos=0", f"vos={vos}")
    text = text.replace("f2=15meg", "f2=1g").replace("top=0.99", "top=0.9").replace("bottom=0.01", "bottom=0.1")
    cell = tmp_path / "macromodel.spice"
    cell.write_text(text)
    return ota_char.open_loop("ota_pin", TYPICAL, tmp_path / "run", [cell])


def test_open_loop_on_macromodel(tmp_path):
    row = macromodel_row(tmp_path, vos="5m")

    # A0 of 1e4 with poles at 2 kHz and 1 GHz crosses unity near 20 MHz.
    frequency = 20e6
    for _ in range(50):
        gain = 1e4 / abs((1 + 1j * frequency / 2e3) * (1 + 1j * frequency / 1e9))
        frequency *= gain
    assert row["a0_db"] == pytest.approx(80.0, abs=0.05)
    assert row["ugf_mhz"] == pytest.approx(frequency / 1e6, rel=0.01)

    # The output at 0.61 vdd sits 0.165 V above the macromodel's 0.75 V centre.
    assert row["offset_mv"] == pytest.approx(5.0 - 1000 * 0.165 / 1e4, abs=0.005)
    assert row["swing_low"] == pytest.approx(0.1, abs=0.01)
    assert row["swing_high"] == pytest.approx(0.9, abs=0.01)
    assert row["covers_window"] == 1


# the cells themselves

@pytest.mark.parametrize("cell, held_mv", [("ota_pin", 1500.0), ("ota_nin", 0.0)])
def test_enable_holds_output_and_bias_starts(tmp_path, cell, held_mv):
    row = ota_char.supply_ramp(cell, TYPICAL, tmp_path)
    assert row["held_mv"] == pytest.approx(held_mv, abs=5.0)
    assert 5.0 < row["idd_ua"] < 15.0


# device currents from 'show m : id'

def test_device_currents_sum_fingers():
    currents = ota_char.device_currents((OTA_CASES / "show_two_devices.txt").read_text())
    assert currents == {"MP5": pytest.approx(1.408726), "MN6": pytest.approx(1.0643)}


@pytest.mark.parametrize("case, message", [
    ("show_garbled.txt", "no current"),
    ("show_short_row.txt", "without its device line"),
    ("show_cut_name.txt", "no finger"),
    ("show_no_id.txt", "without its id line"),
])
def test_unreadable_device_table_fails(case, message):
    with pytest.raises(ota_char.CharError, match=message):
        ota_char.device_currents((OTA_CASES / case).read_text())


def test_log_without_device_table_fails():
    with pytest.raises(ota_char.CharError, match="no device currents"):
        ota_char.device_currents("idd_ua = 9.04\n")


def test_device_currents_add_up_to_the_supply_current(tmp_path):
    row = ota_char.open_loop("ota_pin", TYPICAL, tmp_path / "run", currents=True)
    fed_from_vdd = ("MB3", "MB4", "MS2", "MP5", "MP7", "MI2", "MH2")
    assert sum(row["currents"][device] for device in fed_from_vdd) == pytest.approx(row["idd_ua"], rel=0.005)


def test_swing_of_a_low_gain_macromodel_is_bounded(tmp_path):
    # 50 dB: a sweep of 1 mV either side would move the output by only 0.3 V
    row = macromodel_row(tmp_path, a0="316")
    assert row["a0_db"] == pytest.approx(50.0, abs=0.05)
    assert row["swing_low"] == pytest.approx(0.1, abs=0.01)
    assert row["swing_high"] == pytest.approx(0.9, abs=0.01)


# offset change over temperature

def change_rows(cold_a, hot_a, cold_b, hot_b):
    rows = []
    for vdd, cold, hot in ((1.35, cold_a, hot_a), (1.65, cold_b, hot_b)):
        rows += [dict(corner=f"fs_-40C_{vdd}V", process="fs", vdd=vdd, point="low", temp=-40, offset_mv=cold),
                 dict(corner=f"fs_125C_{vdd}V", process="fs", vdd=vdd, point="low", temp=125, offset_mv=hot)]
    return rows


def test_offset_change_against_a_hand_count():
    changes = ota_char.offset_changes(change_rows(0.2, 1.6, 0.1, 0.2))
    assert changes[0]["vdd"] == 1.35 and changes[0]["change_mv"] == pytest.approx(1.4)
    # 1.4 mV at 1.35 V moves alpha by 0.00104, and the frequency by 9.13 times that
    assert changes[0]["frequency_pct"] == pytest.approx(100 * 9.13 * 1.4e-3 / 1.35)


@pytest.mark.parametrize("first, second", [((0.0, 1.0), (0.0, -2.0)), ((0.0, -2.0), (0.0, 1.0))])
def test_offset_change_largest_first_in_either_order(first, second):
    changes = ota_char.offset_changes(change_rows(*first, *second))
    assert abs(changes[0]["change_mv"]) == 2.0 and changes[0]["change_mv"] < 0
    assert [abs(change["change_mv"]) for change in changes] == [2.0, 1.0]


def test_offset_change_without_the_hot_run_fails():
    rows = change_rows(0.2, 1.6, 0.1, 0.2)[:-1]
    with pytest.raises(ota_char.CharError, match="needs offsets at -40 and 125 C"):
        ota_char.offset_changes(rows)


@pytest.mark.parametrize("row", [dict(corner="x", process="fs", vdd=1.35, point="low", temp=-40),
                                 dict(corner="x", process="fs", vdd=1.35, point="low", temp=-40, offset_mv=math.nan)])
def test_offset_change_of_a_garbled_row_fails(row):
    with pytest.raises(ota_char.CharError, match="offset"):
        ota_char.offset_changes([row])


def test_unknown_window_point_fails(tmp_path):
    with pytest.raises(ota_char.CharError, match="unknown window point 'nokit'"):
        ota_char.open_loop("ota_pin", TYPICAL, tmp_path, point="nokit")


def test_offset_change_keeps_passive_corners_apart():
    rows = change_rows(0.2, 0.3, 0.1, 0.2)
    high = [dict(row, passives="high", offset_mv=row["offset_mv"] * 5) for row in rows]
    changes = ota_char.offset_changes(rows + high)
    assert len(changes) == 4
    assert changes[0]["passives"] == "high" and changes[0]["change_mv"] == pytest.approx(0.5)


def test_offset_change_of_a_row_given_twice_fails():
    rows = change_rows(0.2, 0.3, 0.1, 0.2)
    with pytest.raises(ota_char.CharError, match="given twice"):
        ota_char.offset_changes(rows + rows[:1])
