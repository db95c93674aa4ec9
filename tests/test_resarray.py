"""Resistor array: parameter limits, common centroid, description, schematic and bench."""

import json
import re
from fractions import Fraction
from itertools import combinations
from pathlib import Path

import pytest

from lugworm import groups, netlist_res
from lugworm.primitives import resarray
from lugworm.cells import RESARRAYS
from test_benches import figures, runnable, simulate

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases") / "resarray"
BASE = dict(kind="high", w=1.41, l=4.0, resistors=2, units=2)


def centroids(order):
    return {letter: Fraction(sum(i for i, unit in enumerate(order) if unit == letter), order.count(letter))
            for letter in set(order) - {"-"}}


# parameters

@pytest.mark.parametrize("changes, message", [
    ({"units": 0}, "at least 1"),
    ({"units": -2}, "at least 1"),
    ({"units": 1}, "a place of its own"),
    ({"units": 3}, "no common-centroid order in one row"),
    ({"resistors": 3, "units": 3}, "no derived common-centroid row; give a pattern"),
    ({"units": 2.0}, "whole number"),
    ({"units": True}, "whole number"),
    ({"resistors": 1}, "at least 2"),
    ({"resistors": 27}, "more than the 26"),
    ({"w": 1.40}, "not one of the kit's widths"),
    ({"w": 1.42}, "not one of the kit's widths"),
    ({"w": 0.34}, "not one of the kit's widths"),
    ({"w": 5.74}, "not one of the kit's widths"),
    ({"w": 1.4105}, "1 nm grid"),
    ({"w": "1.41"}, "must be a number"),
    ({"w": float("nan")}, "must be a number"),
    ({"l": 0.505}, "at least 0.51 um"),
    ({"l": 4.002}, "5 nm grid"),
    ({"l": -4.0}, "at least 0.51 um"),
    ({"kind": "low"}, "unknown resistor type"),
    ({"kind": "High"}, "unknown resistor type"),
    ({"pattern": "AABB"}, "not common-centroid"),
    ({"pattern": "ABB"}, "must hold each of AB exactly 2 times"),
    ({"pattern": "ABCA"}, "must hold each of AB exactly 2 times"),
])
def test_bad_parameters_are_refused_before_drawing(monkeypatch, changes, message):
    def no_design(*args, **kwargs):
        raise AssertionError("a design was started")

    monkeypatch.setattr(resarray, "Design", no_design)
    with pytest.raises(ValueError, match=message):
        resarray.layout("cell", **{**BASE, **changes})


@pytest.mark.parametrize("changes", [
    {}, {"w": 0.35}, {"w": 0.69}, {"w": 2.85}, {"w": 5.73}, {"l": 0.51}, {"kind": "xhigh"},
    {"resistors": 26}, {"resistors": 3, "units": 3, "given": "ABCCABBCA"},
])
def test_limits_are_accepted(changes):
    params = {**BASE, **changes}
    width, length, order = resarray.check(**params)
    assert width == round(params["w"] * 1000) and length == round(params["l"] * 1000)
    assert len(order) == params["resistors"] * params["units"]


# pattern

@pytest.mark.parametrize("resistors, units", [(2, 2), (2, 4), (2, 6), (3, 2), (3, 4), (4, 2)])
def test_derived_pattern_is_common_centroid(resistors, units):
    order = resarray.pattern(resistors, units)
    assert sorted(set(order)) == list("ABCD"[:resistors])
    assert all(order.count(letter) == units for letter in set(order))
    assert len(set(centroids(order).values())) == 1


def test_two_and_three_resistor_patterns():
    assert resarray.pattern(2, 4) == "ABBAABBA"
    assert resarray.pattern(3, 2) == "ABCCBA"


@pytest.mark.parametrize("resistors, units, total", [(2, 3, 7.5), (2, 5, 22.5), (4, 3, 16.5)])
def test_odd_units_with_even_resistors_have_no_row(resistors, units, total):
    with pytest.raises(ValueError, match=rf"{resistors} resistors of {units} units have no common-centroid "
                                         rf"order in one row, because .* add up to {total:g};"):
        resarray.pattern(resistors, units)


def test_two_resistors_of_three_units_have_no_common_centroid_row():
    rows = ["".join("A" if index in picks else "B" for index in range(6)) for picks in combinations(range(6), 3)]
    assert len(rows) == 20
    assert not any(len(set(centroids(row).values())) == 1 for row in rows)
    with pytest.raises(ValueError, match="2 resistors of 3 units have no common-centroid order"):
        resarray.layout("cell", **{**BASE, "units": 3})


def test_odd_units_with_odd_resistors_take_a_given_row():
    with pytest.raises(ValueError, match="give a pattern"):
        resarray.pattern(3, 3)
    assert resarray.pattern(3, 3, "ABCCABBCA") == "ABCCABBCA"


@pytest.mark.parametrize("name", sorted(RESARRAYS) + ["given"])
def test_layout_rows_and_wiring_match_across_branches(name):
    if name == "given":
        params = dict(kind="xhigh", w=0.35, l=2.0, resistors=3, units=3, pattern="ABCCABBCA")
    else:
        params = RESARRAYS[name]
    design = resarray.layout(name, **params)
    (group,) = design.params["groups"]
    assert group.rows[0][0] == group.rows[0][-1] == "-"
    assert len(set(centroids(group.rows[0]).values())) == 1
    assert len(group.rows[0]) == params["resistors"] * params["units"] + 2

    # every branch: same route length and via count
    wiring = design.params["wiring"]
    assert sorted(wiring) == list("ABC"[:params["resistors"]])
    assert len({(w["length"], w["vias"]) for w in wiring.values()}) == 1


def test_wiring_differs_for_a_row_out_of_balance(monkeypatch):
    monkeypatch.setattr(resarray, "pattern", lambda resistors, units, given=None: "AABB")
    wiring = resarray.layout("cell", **BASE).params["wiring"]
    assert wiring["A"]["vias"] == wiring["B"]["vias"]
    assert wiring["B"]["length"] - wiring["A"]["length"] == 4 * (1410 + 480) * 2


# description

def test_description_of_one_cell(tmp_path):
    name = "resarray_high_3x2_w0p69"
    design = resarray.layout(name, **RESARRAYS[name])
    written = groups.write(tmp_path / f"{name}.groups.json", name, design.params["groups"])

    # expected region: x from 1400 over 8 units of 0.69 + 0.48 um less one space; six tracks
    # below from 0.7 um at 0.6 um, the poly 0.6 um above the nearest, the body 2.08 um up
    assert json.loads(written.read_text()) == json.loads((CASES / f"{name}.groups.json").read_text())
    cell, (group,) = groups.read(written)
    assert cell == name and group.kind == "res" and group.ring == "ptap"
    x0, y0, x1, y1 = group.region
    assert 0 < x0 < x1 < design.params["width"] and 0 < y0 < y1 < design.params["height"]


# schematic

@pytest.mark.parametrize("name", sorted(RESARRAYS))
def test_schematic_instances(name):
    params = RESARRAYS[name]
    text = netlist_res.write_resarray(name, params)
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == params["resistors"] * params["units"] + 2
    width = f"{params['w']:.2f}".replace(".", "p")
    assert {line[4] for line in lines} == {f"sky130_fd_pr__res_{params['kind']}_po_{width}"}
    assert all(line[5:] == [f"l={params['l']:g}"] for line in lines)
    assert "m=" not in text
    assert [line[1:4] for line in lines if line[0].startswith("XDUMMY")] == [["bulk"] * 3] * 2
    assert f".subckt {name} {' '.join(resarray.ports(params['resistors']))}\n" in text

    # each branch one chain from its first end to its second
    for letter in "abc"[:params["resistors"]]:
        chain = [line[1:3] for line in lines if line[0].startswith(f"X{letter.upper()}")]
        assert len(chain) == params["units"]
        assert chain[0][0] == f"{letter}1" and chain[-1][1] == f"{letter}2"
        assert all(chain[j][1] == chain[j + 1][0] for j in range(len(chain) - 1))


@pytest.mark.parametrize("changes, message", [
    ({"units": 0}, "at least 1"),
    ({"resistors": 1}, "at least 2"),
    ({"w": 1.42}, "not one of the kit's widths"),
    ({"l": 0.505}, "below the 0.51 um minimum"),
    ({"kind": "low"}, "unknown resistor type"),
    ({"pattern": "ABA"}, "must hold each of AB"),
    ({"fingers": 2}, "unknown parameters"),
])
def test_schematic_refuses_bad_parameters(changes, message):
    with pytest.raises(ValueError, match=message):
        netlist_res.write_resarray("cell", {**BASE, **changes})


def test_schematic_refuses_missing_parameter():
    params = dict(BASE)
    del params["l"]
    with pytest.raises(ValueError, match=r"missing parameters \['l'\]"):
        netlist_res.write_resarray("cell", params)


# bench

def with_supply(text):
    """The bench at 1.5 V, which signoff would otherwise supply."""
    title, body = text.split("\n", 1)
    return f"{title}\n.param vdd=1.5\n{body}"


def with_known_error(text, tag, letter, share):
    """Feed one branch vdd/(1 + share), which the bench reads as R larger by that share."""
    source = f"V{letter}_{tag} {letter}1_{tag} 0 {{vdd}}"
    assert source in text, f"{source} not in the bench"
    return text.replace(source, f"V{letter}_{tag} {letter}1_{tag} 0 {{vdd/(1+{share})}}")


def test_bench_cells_match_the_library():
    text = (ROOT / "benches/resarray.sp").read_text()
    assert sorted(re.findall(r"(?m)^X\w+ .* (resarray_\w+)$", text)) == sorted(RESARRAYS)


@pytest.mark.parametrize("shares", [
    {("h24", "b"): 0.01, ("h32", "b"): 0.005, ("h32", "c"): -0.01},
    {("h24", "a"): 0.01, ("h32", "b"): -0.01, ("h32", "c"): 0.005},
])
def test_bench_reads_known_ratio_errors(tmp_path, shares):
    text = (ROOT / "benches/resarray.sp").read_text()
    for (tag, letter), share in shares.items():
        text = with_known_error(text, tag, letter, share)
    found = figures(simulate(runnable(with_supply(text), tmp_path), tmp_path))
    assert len(found["ratio_error_pct"]) == len(found["ratio_error_signed_pct"]) == 3
    read = dict(zip(["h24", "x22", "h32"], zip(found["ratio_error_pct"], found["ratio_error_signed_pct"])))

    # expected: the largest R_X/R_Y - 1 over pairs with Y before X
    for tag, letters in (("h24", "ab"), ("h32", "abc")):
        factor = {letter: 1 + shares.get((tag, letter), 0) for letter in letters}
        pairs = [100 * (factor[x] / factor[y] - 1) for i, x in enumerate(letters) for y in letters[:i]]
        worst = max(pairs, key=abs)
        assert read[tag][1] == pytest.approx(worst, rel=1e-4), tag
        assert read[tag][0] == pytest.approx(abs(worst), rel=1e-4), tag
    assert read["x22"][0] < 1e-6


def test_bench_with_a_missing_branch_source_reports_an_error(tmp_path):
    text = (ROOT / "benches/resarray.sp").read_text()
    text = text.replace("Vc_h32 c1_h32 0 {vdd}\n", "")
    with pytest.raises(AssertionError):
        simulate(runnable(with_supply(text), tmp_path), tmp_path)
