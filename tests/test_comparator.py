"""Comparator delay: the ramp estimate, and the comp bench against it on the comp_nin schematic."""

import math
from pathlib import Path

import pytest

from lugworm import ota_char
from lugworm.sizing import choice
from lugworm.sizing.comparator import DelayError, ramp_delay, two_stage_delay

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/comp.sp"
CELLS = [ROOT / "cells/comp_nin.spice", ROOT / "cells/comp_pin.spice"]
TYPICAL = ota_char.Corner("tt", 27, 1.5)


# ramp estimate
def test_ramp_delay_before_the_pair_is_steered():
    gm, capacitance, swing, slope, current = 100e-6, 20e-15, 0.3, 3e7, 10e-6
    expected = math.sqrt(2 * capacitance * swing / (gm * slope))
    assert ramp_delay(gm, capacitance, swing, slope, current) == pytest.approx(expected, rel=1e-12)


def test_ramp_delay_slews_once_the_tail_current_is_reached():
    gm, capacitance, slope, current = 100e-6, 20e-15, 3e7, 1e-6
    steered = current / (gm * slope)
    reached = gm * slope * steered ** 2 / (2 * capacitance)
    swing = reached + 0.1
    expected = steered + 0.1 * capacitance / current
    assert ramp_delay(gm, capacitance, swing, slope, current) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("share", [1 - 1e-9, 1 + 1e-9])
def test_ramp_delay_is_continuous_at_full_steering(share):
    gm, capacitance, slope, current = 100e-6, 20e-15, 3e7, 1e-6
    steered = current / (gm * slope)
    reached = gm * slope * steered ** 2 / (2 * capacitance)
    assert ramp_delay(gm, capacitance, share * reached, slope, current) == pytest.approx(steered, rel=1e-6)


@pytest.mark.parametrize("name", ["gm", "capacitance", "swing", "slope", "current"])
@pytest.mark.parametrize("value", [0.0, -1e-6, float("nan"), float("inf"), True, "1e-6"])
def test_ramp_delay_refuses_bad_inputs(name, value):
    values = dict(gm=100e-6, capacitance=20e-15, swing=0.3, slope=3e7, current=10e-6)
    values[name] = value
    with pytest.raises(DelayError, match=name):
        ramp_delay(**values)


# hand calculation against the bench
OPERATING_POINT = """comp_nin operating point at the middle of its window
.param vdd=1.5
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vinp inp 0 {0.61*vdd}
Vbalanced balanced 0 {0.61*vdd}
Vbefore before 0 {(0.61 - 0.08)*vdd}
Xbalanced inp balanced out_balanced vdd 0 en comp_nin
Xbefore inp before out_before vdd 0 en comp_nin
.control
op
let gm = 0
let gm2 = 0
let tail = 0
foreach finger 0 1 2 3 4 5 6 7
  let gm = gm + @m.xbalanced.xmn1_{$finger}.msky130_fd_pr__nfet_01v8_lvt[gm]
end
foreach finger 0 1 2 3
  let gm2 = gm2 + @m.xbalanced.xmp6_{$finger}.msky130_fd_pr__pfet_01v8_lvt[gm]
end
foreach finger 0 1 2 3 4 5 6 7 8 9 10
  let tail = tail + @m.xbalanced.xmn5_{$finger}.msky130_fd_pr__nfet_01v8_lvt[id]
end
let trip = v(xbalanced.d1)
let start = v(xbefore.o1)
let rest = v(xbefore.o2)
echo "gm = $&gm"
echo "gm2 = $&gm2"
echo "rest = $&rest"
echo "tail = $&tail"
echo "trip = $&trip"
echo "start = $&start"
.endc
.end
"""

# Capacitance on o1 of comp_nin, calculated from the drawn sizes and the kit's tt cards
# (nfet_01v8_lvt cjs 1.21 fF/um2, cjsws 0.032 fF/um, cgdo 0.24 fF/um; pfet_01v8_lvt cjs
# 0.77 fF/um2, cjsws 0.092 fF/um; Cox 8.3 fF/um2 for 4.15 nm), junctions at about 0.5 V of
# reverse bias, which takes a factor of 0.8 off their zero-bias value.
O1_FF = {
    "MN1 drains, 8 fingers of 2.5 um": 0.8 * (8 * 0.425 * 1.21 + 8 * 2.84 * 0.032),
    "MN1 gate-drain overlap, 20 um": 20 * 0.24,
    "MP4 drains, 4 fingers of 1 um": 0.8 * (4 * 0.17 * 0.77 + 4 * 1.34 * 0.092),
    "MP6 gate, 4/0.35, two thirds of Cox": 2 / 3 * 4 * 0.35 * 8.3,
    "MH2 drain, 2/1": 0.8 * (2 * 0.34 * 0.77 + 2 * 1.34 * 0.092),
    "MPR gate, 2/0.35, two thirds of Cox": 2 / 3 * 2 * 0.35 * 8.3,
    "MF sources, 2 fingers of 1 um": 0.8 * (2 * 0.17 * 0.77 + 2 * 1.34 * 0.092),
}


# and on o2, the same way
O2_FF = {
    "MP6 drains, 4 fingers of 1 um": 0.8 * (4 * 0.17 * 0.77 + 4 * 1.34 * 0.092),
    "MP6 gate-drain overlap, 4 um": 4 * 0.24,
    "MN7 drains, 8 fingers of 2 um": 0.8 * (8 * 0.34 * 1.21 + 8 * 2.34 * 0.032),
    "MH1 drain, 0.42/0.35": 0.8 * (0.0714 * 1.21 + 0.76 * 0.032),
    "MP8 gate, 2/0.35, two thirds of Cox": 2 / 3 * 2 * 0.35 * 8.3,
    "MN8 gate, 0.84/0.35, two thirds of Cox": 2 / 3 * 0.84 * 0.35 * 8.3,
}


def test_bench_delay_against_the_hand_estimate(tmp_path):
    point = ota_char.simulate(OPERATING_POINT, TYPICAL, tmp_path / "op", CELLS)
    gm, gm2, tail = point["gm"][0], point["gm2"][0], point["tail"][0]
    # o1 rests on its clamp, just above the second stage's trip (the mirror's level at balance)
    swing = point["start"][0] - point["trip"][0]
    swing2 = TYPICAL.vdd / 2 - point["rest"][0]
    assert 50e-6 < gm < 400e-6 and 50e-6 < gm2 < 400e-6 and 5e-6 < tail < 20e-6
    assert 0.02 < swing < 0.2 and 0.5 < swing2 < 0.75

    slope = choice.core().node.slope * TYPICAL.vdd
    estimate_ns = 1e9 * two_stage_delay(gm, sum(O1_FF.values()) * 1e-15, swing, slope, tail,
                                        gm2, sum(O2_FF.values()) * 1e-15, swing2)

    figures = ota_char.simulate(BENCH.read_text(), TYPICAL, tmp_path / "bench", CELLS)
    measured_ns = figures["delay_nin_ns"][1]

    # The estimate leaves out the inverter and the Miller capacitance of MP6, so it should
    # read low, but well within a factor of 2 either way.
    assert 0.6 < estimate_ns / measured_ns < 1.2, (estimate_ns, measured_ns)


# two-stage estimate
def test_two_stage_delay_follows_the_first_stage_when_the_second_is_fast():
    gm, capacitance, swing, slope, current = 100e-6, 20e-15, 0.3, 3e7, 10e-6
    first = ramp_delay(gm, capacitance, swing, slope, current)
    both = two_stage_delay(gm, capacitance, swing, slope, current, 1.0, 1e-18, 1e-3)
    assert both == pytest.approx(first, rel=1e-2)


def test_two_stage_delay_grows_with_the_second_stage_load():
    args = (100e-6, 20e-15, 0.05, 3e7, 10e-6, 200e-6)
    light, heavy = two_stage_delay(*args, 10e-15, 0.7), two_stage_delay(*args, 40e-15, 0.7)
    assert light < heavy < 4 * light


@pytest.mark.parametrize("name", ["gm2", "capacitance2", "swing2", "step"])
@pytest.mark.parametrize("value", [0.0, -1e-6, float("nan"), True])
def test_two_stage_delay_refuses_bad_inputs(name, value):
    values = dict(gm=100e-6, capacitance=20e-15, swing=0.05, slope=3e7, current=10e-6,
                  gm2=200e-6, capacitance2=30e-15, swing2=0.7)
    values[name] = value
    with pytest.raises(DelayError, match=name):
        two_stage_delay(**values)


def test_two_stage_delay_fails_when_the_second_stage_never_gets_there():
    with pytest.raises(DelayError, match="1 us"):
        two_stage_delay(100e-6, 20e-15, 0.05, 3e7, 1e-12, 1e-12, 1e-12, 0.7, step=1e-10)
