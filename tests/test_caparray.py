"""MiM unit-capacitor array: parameter limits, placement, description, schematic and bench."""

import itertools
import json
import re
from fractions import Fraction
from pathlib import Path

import pytest

from lugworm import groups, netlist_cap, spice
from lugworm.primitives import caparray
from lugworm.cells import CAPARRAYS
from lugworm.tech.templates import MimUnit
from test_benches import figures, runnable, simulate

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases") / "caparray"
TAGS = ["2x8", "1to4", "2x2", "1to2"]
GROUP_LINE = re.compile(r"^caparray (\w+): group A (\S+) fF, group B (\S+) fF$", re.MULTILINE)


# unit side at the kit's limits

@pytest.mark.parametrize("side", [2.0, 30.0])
def test_side_at_limit_is_accepted(side):
    assert caparray.check(side, "ABBA", 1) == round(side * 1000)
    netlist_cap.check_parameters("good", dict(side=side, columns="ABBA", rows=1))


@pytest.mark.parametrize("side", [1.99, 30.01])
def test_side_just_past_limit_fails(side):
    with pytest.raises(ValueError, match="outside"):
        caparray.layout("bad", side, "ABBA", 1)
    with pytest.raises(ValueError, match="outside"):
        netlist_cap.check_parameters("bad", dict(side=side, columns="ABBA", rows=1))


@pytest.mark.parametrize("side", [1990, 30010, 4005])
def test_unit_template_refuses_bad_side(side):
    with pytest.raises(ValueError):
        MimUnit(side)


def test_side_off_grid_fails():
    with pytest.raises(ValueError, match="multiple of 10 nm"):
        caparray.layout("bad", 4.005, "ABBA", 1)


@pytest.mark.parametrize("side", [float("nan"), "4", True, None])
def test_side_not_a_number_fails(side):
    with pytest.raises(ValueError):
        caparray.layout("bad", side, "ABBA", 1)
    with pytest.raises(ValueError):
        netlist_cap.check_parameters("bad", dict(side=side, columns="ABBA", rows=1))


# unit counts

def test_one_row_builds():
    design = caparray.layout("good", 2.0, "BAB", 1)
    assert design.params["groups"][0].rows == ["-----", "-BAB-", "-----"]


@pytest.mark.parametrize("rows", [0, -1, 1.0, True])
def test_no_rows_fails(rows):
    with pytest.raises(ValueError, match="rows="):
        caparray.layout("bad", 4.0, "ABBA", rows)
    with pytest.raises(ValueError, match="rows="):
        netlist_cap.check_parameters("bad", dict(side=4.0, columns="ABBA", rows=rows))


@pytest.mark.parametrize("columns", ["", "AAAA", "BB", "ABCCBA", "abba", None])
def test_columns_without_two_groups_fail(columns):
    with pytest.raises(ValueError, match="columns="):
        caparray.layout("bad", 4.0, columns, 1)


# common centroid

@pytest.mark.parametrize("columns", sorted({"".join(order) for order in itertools.permutations("ABBB")}))
def test_one_to_three_over_four_columns_fails(columns):
    with pytest.raises(ValueError, match="not common-centroid"):
        caparray.layout("bad", 4.0, columns, 2)


@pytest.mark.parametrize("columns", ["AB", "BA", "AABB", "ABAB", "BBAAB"])
def test_shifted_centroid_fails(columns):
    with pytest.raises(ValueError, match="not common-centroid"):
        caparray.check(4.0, columns, 1)


def units(design):
    return [item for item in design.virtual_instances.values() if item.cellname.startswith("mim_")]


def unit_groups(design):
    """Group letter of every active unit, read from the trunk over it and the bar it reaches."""
    rects = {name: rect.xy for name, rect in design.rects.items()}
    bars = {name[-1]: xy for name, xy in rects.items() if name.startswith("bar_")}
    found = {}
    for unit in units(design):
        if unit.params["kind"] != "top":
            continue
        side = unit.params["side"]
        xc, yc = unit.xy[0] + side / 2, unit.xy[1] + side / 2
        trunks = [xy for name, xy in rects.items() if name.startswith("trunk_")
                  and xy[0][0] < xc < xy[1][0] and xy[0][1] < yc < xy[1][1]]
        assert len(trunks) == 1, f"unit at {xc}, {yc} is under {len(trunks)} trunks"
        (tx0, ty0), (tx1, ty1) = trunks[0]
        letters = [letter for letter, ((x0, y0), (x1, y1)) in bars.items()
                   if x0 < tx1 and tx0 < x1 and y0 <= ty1 and ty0 <= y1]
        assert len(letters) == 1, f"trunk over {xc}, {yc} reaches bars {letters}"
        found.setdefault(letters[0], []).append((Fraction(xc), Fraction(yc)))
    return found


PATTERNS = [("ABBA", 2), ("BBABB", 2), ("BAB", 3), ("ABBAABBA", 1), ("BBBAABBB", 2)]


@pytest.mark.parametrize("columns, rows", PATTERNS + [(params["columns"], params["rows"])
                                                      for params in CAPARRAYS.values()])
def test_group_centroids_coincide(columns, rows):
    design = caparray.layout("cc", 4.0, columns, rows)
    found = unit_groups(design)
    assert {letter: len(placed) for letter, placed in found.items()} == \
        {letter: rows * columns.count(letter) for letter in "AB"}
    centroids = {letter: (sum(x for x, _ in placed) / len(placed), sum(y for _, y in placed) / len(placed))
                 for letter, placed in found.items()}
    assert centroids["A"] == centroids["B"]


def test_bars_add_wiring_in_proportion_to_units():
    for columns in ("ABBA", "BBABB", "BAB", "BBBAABBB"):
        design = caparray.layout("bars", 4.0, columns, 1)
        lengths = {name[-1]: rect.xy[1][0] - rect.xy[0][0]
                   for name, rect in design.rects.items() if name.startswith("bar_")}
        per_column = {letter: lengths[letter] / columns.count(letter) for letter in "AB"}
        assert per_column["A"] == pytest.approx(per_column["B"], abs=10), columns


# description beside the GDS

def test_description_of_one_cell(tmp_path):
    name = "caparray_2x8_u4"
    design = caparray.layout(name, **CAPARRAYS[name])
    written = groups.write(tmp_path / f"{name}.groups.json", name, design.params["groups"])

    # expected region: ring 0.34 um, 1 um to the sheet and 0.7 um of sheet margin on the left;
    # below, the B bar of 0.4 um and 0.5 um to the sheet come in between; 6 units of 4 um at 5 um
    assert json.loads(written.read_text()) == json.loads((CASES / f"{name}.groups.json").read_text())

    cell, (group,) = groups.read(written)
    x0, y0, x1, y1 = group.region
    corners = [(unit.xy[0], unit.xy[1]) for unit in units(design)]
    assert len(corners) == 36
    assert (x0, y0) == (min(x for x, _ in corners), min(y for _, y in corners))
    assert (x1, y1) == (max(x for x, _ in corners) + 4000, max(y for _, y in corners) + 4000)
    assert 0 < x0 < x1 < design.params["width"] and 0 < y0 < y1 < design.params["height"]


# schematic

@pytest.mark.parametrize("name", sorted(CAPARRAYS))
def test_schematic_instances(name):
    params = CAPARRAYS[name]
    text = netlist_cap.write_caparray(name, params)
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    columns, rows = params["columns"], params["rows"]
    assert len(lines) == (len(columns) + 2) * (rows + 2)
    tops = [line[1] for line in lines]
    assert tops.count("ta") == rows * columns.count("A")
    assert tops.count("tb") == rows * columns.count("B")
    assert all(line[2] == "bot" and line[3] == "sky130_fd_pr__cap_mim_m3_1" for line in lines)
    assert all(line[4:] == [f"w={params['side']:g}", f"l={params['side']:g}"] for line in lines)
    assert "m=" not in text
    assert f".subckt {name} ta tb bot bulk\n" in text


@pytest.mark.parametrize("params, message", [
    (dict(side=4.0, columns="ABBA"), "missing"),
    (dict(side=4.0, columns="ABBA", rows=1, m=2), "unknown"),
    (dict(side=4.0, columns="ABC", rows=1), "columns="),
])
def test_schematic_refuses_bad_parameters(params, message):
    with pytest.raises(ValueError, match=message):
        netlist_cap.write_caparray("bad", params)


# bench

def test_bench_cells_match_the_library():
    text = (ROOT / "benches/caparray.sp").read_text()
    cells = re.findall(r"(?m)^X([ab])_(\w+) .* (caparray_\w+)$", text)
    assert sorted({cell for _, _, cell in cells}) == sorted(CAPARRAYS)
    assert [tag for copy, tag, _ in cells if copy == "a"] == TAGS
    counts = {(letter, tag): int(value)
              for letter, tag, value in re.findall(r"(?m)^let units_([ab])_(\w+) = (\d+)$", text)}
    for copy, tag, name in cells:
        params = CAPARRAYS[name]
        for letter in "ab":
            assert counts[(letter, tag)] == params["rows"] * params["columns"].count(letter.upper()), name


def run_bench(text, folder):
    log = simulate(runnable(text, folder), folder)
    found = figures(log)
    caps = {tag: (float(a), float(b)) for tag, a, b in GROUP_LINE.findall(log)}
    assert list(caps) == TAGS
    assert len(found["ratio_error_pct"]) == len(found["ratio_error_signed_pct"]) == len(TAGS)
    return caps, dict(zip(TAGS, zip(found["ratio_error_pct"], found["ratio_error_signed_pct"])))


@pytest.mark.parametrize("copy", ["a", "b"])
def test_bench_reads_known_ratio_error(tmp_path, copy):
    text = (ROOT / "benches/caparray.sp").read_text()
    base, _ = run_bench(text, tmp_path / "base")

    # 1 % more capacitance on one group of two cells
    extra = []
    for tag in ("2x8", "1to4"):
        cap = base[tag][0 if copy == "a" else 1]
        extra.append(f"Cknown_{tag} top_{copy}_{tag} 0 {cap * 0.01:.6g}f")
    text = text.replace("\n.control", "\n" + "\n".join(extra) + "\n.control", 1)
    _, errors = run_bench(text, tmp_path / "known")

    expected = 100 * (1 / 1.01 - 1) if copy == "a" else 1.0
    for tag in ("2x8", "1to4"):
        magnitude, signed = errors[tag]
        assert signed == pytest.approx(expected, rel=1e-3), tag
        assert magnitude == pytest.approx(abs(expected), rel=1e-3), tag
    for tag in ("2x2", "1to2"):
        assert abs(errors[tag][1]) < 1e-6, tag


def test_bench_fails_without_a_cell(tmp_path):
    text = (ROOT / "benches/caparray.sp").read_text()
    deck = runnable(text, tmp_path).replace(f'.include "{tmp_path / "spice" / "caparray_2x2_u8.spice"}"\n', "")
    assert "caparray_2x2_u8.spice" not in deck
    with pytest.raises(AssertionError):
        simulate(deck, tmp_path)


# hand calculation against the bench on the schematics

MIM_TERM = re.compile(r"^\.param\s+(sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*"
                      r"\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}", re.MULTILINE)


def mim_terms(path, corner_factor=1.0):
    """Capacitance per area (F/um2) and width offset (um) of cap_mim_m3_1 from a parameter file."""
    text = Path(path).read_text()
    terms = {name: float(base) + corner_factor * float(slope) for name, base, slope in MIM_TERM.findall(text)}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        if name not in terms:
            raise ValueError(f"{path}: no {name} of the form {{base+corner_factor*slope}}")
    return terms["sw_cap_mim_ca"], terms["sw_cap_mim_dw"] * 1e6


def corner_factor(library, corner):
    section = re.search(rf"(?ms)^\.lib {corner}\n(.*?)^\.endl", Path(library).read_text())
    if not section:
        raise ValueError(f"no .lib {corner} section in {library}")
    value = re.search(r"(?m)^\.param corner_factor\s*=\s*(\S+)$", section[1])
    if not value:
        raise ValueError(f"no corner_factor in the {corner} section of {library}")
    return float(value[1])


@pytest.mark.parametrize("name", ["cap_params_garbled.spice", "cap_params_missing.spice"])
def test_hand_calculation_refuses_garbled_model(name):
    with pytest.raises(ValueError, match="sw_cap_mim"):
        mim_terms(CASES / name)


def test_hand_calculation_refuses_missing_corner(tmp_path):
    library = tmp_path / "lib.spice"
    library.write_text(".lib tt\n.param corner_factor=1\n.endl tt\n")
    assert corner_factor(library, "tt") == 1.0
    with pytest.raises(ValueError, match="no .lib ss"):
        corner_factor(library, "ss")


def test_schematic_bench_against_hand_calculation(tmp_path):
    library = spice.library(AssertionError)
    factor = corner_factor(library, "tt")
    area, offset = mim_terms(library.parent / "continuous/parameters_cap_nom.spice", factor)

    # area and perimeter of one unit: C = ca*w*l + ca*dw*(w + l) + ca*dw^2
    caps, errors = run_bench((ROOT / "benches/caparray.sp").read_text(), tmp_path)
    for tag, name in zip(TAGS, CAPARRAYS):
        params = CAPARRAYS[name]
        side = params["side"]
        unit = area * (side * side + offset * 2 * side + offset ** 2) * 1e15
        hand = {letter: params["rows"] * params["columns"].count(letter) * unit for letter in "AB"}
        ratio = hand["B"] / hand["A"]
        drawn = params["columns"].count("B") / params["columns"].count("A")
        assert ratio == pytest.approx(drawn, rel=1e-12), name
        assert caps[tag][0] == pytest.approx(hand["A"], rel=1e-4), name
        assert caps[tag][1] == pytest.approx(hand["B"], rel=1e-4), name
        assert abs(errors[tag][1]) < 1e-4, name
