import importlib.util
import json
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from lugworm import groups, tech
from lugworm.checks import structure
from lugworm.export import write_gds
from lugworm.primitives import mirror, pair

CASES = Path(__file__).parent / "cases" / "structure"
_spec = importlib.util.spec_from_file_location("synthetic", CASES / "synthetic.py")
synthetic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(synthetic)

CELLS = {
    "pair_n_w4_l0p35": (pair, dict(flavour="n", w=1.0, l=0.35, units=2)),
    "pair_p_w4_l0p35": (pair, dict(flavour="p", w=1.0, l=0.35, units=2)),
    "mirror_n_r2_l0p5": (mirror, dict(flavour="n", w=1.0, l=0.5, diode_units=1, out_units=2)),
    "mirror_p_r1_l1": (mirror, dict(flavour="p", w=1.0, l=1.0, diode_units=2, out_units=2)),
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("generated")
    for name, (module, params) in CELLS.items():
        design = module.layout(name, **params)
        write_gds(design, folder / f"{name}.gds")
        groups.write(folder / f"{name}.groups.json", name, design.params["groups"])
    return folder


def case(built, tmp_path, name, layout_edit=None, description_edit=None):
    """A copy of a generated cell, its GDS and description edited; returns the description's path."""
    gds = tmp_path / f"{name}.gds"
    shutil.copy(built / f"{name}.gds", gds)
    description = tmp_path / f"{name}.groups.json"
    data = json.loads((built / f"{name}.groups.json").read_text())
    if description_edit:
        description_edit(data["groups"][0])
    description.write_text(json.dumps(data))
    if layout_edit:
        layout = kdb.Layout()
        layout.read(str(gds))
        layout_edit(layout, layout.top_cell(), data["groups"][0])
        layout.write(str(gds))
    return description


def problems(*paths):
    return structure.check_files(list(paths)).problems


def shapes(layout, top, name):
    return top.shapes(layout.layer(*tech.layer(name)))


def replace(layout, top, name, region):
    shapes(layout, top, name).clear()
    shapes(layout, top, name).insert(region)


def gate_polys(layout, top):
    """Poly shapes that cross the diffusion, left to right."""
    diff = kdb.Region(shapes(layout, top, "diff"))
    gates = kdb.Region(shapes(layout, top, "poly")).interacting(diff)
    return sorted(gates.each(), key=lambda polygon: polygon.bbox().left)


def move_gates(letter, dx):
    def edit(layout, top, group):
        polys = gate_polys(layout, top)
        poly = kdb.Region(shapes(layout, top, "poly"))
        for polygon, unit in zip(polys, group["rows"][0]):
            if unit == letter:
                poly -= kdb.Region(polygon)
                poly += kdb.Region(polygon.moved(dx, 0))
        replace(layout, top, "poly", poly.merged())
    return edit


def remove_end_dummy(end):
    def edit(layout, top, group):
        polys = gate_polys(layout, top)
        dummy = polys[-1] if end == "right" else polys[0]
        replace(layout, top, "poly", kdb.Region(shapes(layout, top, "poly")) - kdb.Region(dummy))
    return edit


# clean cells

@pytest.mark.parametrize("name", CELLS)
def test_generated_cell_passes(built, name):
    assert problems(built / f"{name}.groups.json") == []


def test_command_passes_folder_and_closes_with_count(built, capsys):
    assert structure.main(["--gds-folder", str(built)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"structure: {len(CELLS)} groups, 0 problems"


# rings

def test_ring_with_one_gap_fails(built, tmp_path):
    def cut(layout, top, group):
        tap = kdb.Region(shapes(layout, top, "tap"))
        box = tap.bbox()
        gap = kdb.Box(box.center().x, box.top - 400, box.center().x + 5, box.top)
        replace(layout, top, "tap", tap - kdb.Region(gap))

    found = problems(case(built, tmp_path, "pair_n_w4_l0p35", layout_edit=cut))
    assert found == ["pair_n_w4_l0p35/pair_n_w4_l0p35: no closed ptap ring around the region"]


@pytest.mark.parametrize("name, wanted, drawn", [("pair_n_w4_l0p35", "ntap", "ptap"),
                                                 ("mirror_p_r1_l1", "ptap", "ntap")])
def test_ring_of_other_type_fails(built, tmp_path, name, wanted, drawn):
    found = problems(case(built, tmp_path, name, description_edit=lambda group: group.update(ring=wanted)))
    assert found == [f"{name}/{name}: the closed ring around the region is {drawn}, not {wanted}"]


def test_ntap_ring_outside_nwell_fails(built, tmp_path):
    def no_well(layout, top, group):
        shapes(layout, top, "nwell").clear()

    found = problems(case(built, tmp_path, "pair_p_w4_l0p35", layout_edit=no_well))
    assert found == ["pair_p_w4_l0p35/pair_p_w4_l0p35: the tap ring around the region is not ntap all round "
                     "(implant or well)"]


def test_ring_of_mixed_type_fails(built, tmp_path):
    def top_side_nsdm(layout, top, group):
        box = kdb.Region(shapes(layout, top, "tap")).bbox()
        strip = kdb.Region(kdb.Box(box.left, box.top - 400, box.right, box.top + 200))
        replace(layout, top, "psdm", kdb.Region(shapes(layout, top, "psdm")) - strip)
        shapes(layout, top, "nsdm").insert(strip)

    found = problems(case(built, tmp_path, "pair_n_w4_l0p35", layout_edit=top_side_nsdm))
    assert found == ["pair_n_w4_l0p35/pair_n_w4_l0p35: the tap ring around the region is not ptap all round "
                     "(implant or well)"]


# units and dummies

@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_on_one_end_only_fails(built, tmp_path, end):
    found = problems(case(built, tmp_path, "mirror_n_r2_l0p5", layout_edit=remove_end_dummy(end)))
    row = "OODDOO-" if end == "left" else "-OODDOO"
    assert f"mirror_n_r2_l0p5/mirror_n_r2_l0p5: row 1 has no dummy at its {end} end" in found
    assert (f"mirror_n_r2_l0p5/mirror_n_r2_l0p5: rows read ['{row}'] "
            "but the description has ['-OODDOO-']") in found


def test_missing_dummy_fails_when_description_agrees(built, tmp_path):
    found = problems(case(built, tmp_path, "pair_n_w4_l0p35", layout_edit=remove_end_dummy("right"),
                          description_edit=lambda group: group.update(rows=["-AABBBBAA"])))
    assert found[0] == "pair_n_w4_l0p35/pair_n_w4_l0p35: row 1 has no dummy at its right end"
    # the end unit keeps the dummy's diffusion and its cuts
    assert found[1:] == ["pair_n_w4_l0p35/pair_n_w4_l0p35: unit A2 at (6.835, 3.165) um differs from "
                         "unit A1 on diff and licon1"]


def test_gate_on_no_member_and_no_dummy_net_fails(built, tmp_path):
    found = problems(case(built, tmp_path, "pair_n_w4_l0p35",
                          description_edit=lambda group: group.update(dummies=[])))
    assert [line for line in found if "is on no member drain and no dummy net" in line] == found[:2]
    assert found[2] == ("pair_n_w4_l0p35/pair_n_w4_l0p35: rows read ['?AABBBBAA?'] "
                        "but the description has ['-AABBBBAA-']")


# centroids, both orders

def centroid_lines(path):
    """Centroid problems alone; moved gates also leave the units unlike, which must be said too."""
    found = problems(path)
    rest = [line for line in found if "centroids" not in line]
    assert rest and all(" differs from unit " in line for line in rest)
    return [line for line in found if "centroids" in line]


@pytest.mark.parametrize("letter, dx, passes", [("A", 1, True), ("B", 1, True), ("A", 2, False),
                                                ("B", 2, False), ("A", 5, False), ("B", 5, False)])
def test_centroid_offset(built, tmp_path, letter, dx, passes):
    found = centroid_lines(case(built, tmp_path, "pair_n_w4_l0p35", layout_edit=move_gates(letter, dx)))
    if passes:
        assert found == []
    else:
        assert found == [f"pair_n_w4_l0p35/pair_n_w4_l0p35: centroids of A and B lie {dx:.1f} nm apart in x "
                         "and 0.0 nm in y, over the 1 nm allowed"]


def test_centroid_offset_with_members_named_the_other_way(built, tmp_path):
    def swap(group):
        group.update(members={"A": "outb", "B": "outa"},
                     rows=[group["rows"][0].translate(str.maketrans("AB", "BA"))])

    found = centroid_lines(case(built, tmp_path, "pair_n_w4_l0p35", layout_edit=move_gates("B", 5),
                                description_edit=swap))
    assert found == ["pair_n_w4_l0p35/pair_n_w4_l0p35: centroids of A and B lie 5.0 nm apart in x "
                     "and 0.0 nm in y, over the 1 nm allowed"]


def test_pair_drawn_aabb_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pair, "pattern", lambda units: "AABB" * (units // 2))
    design = pair.layout("pair_aabb", "n", 1.0, 0.35, 2)
    write_gds(design, tmp_path / "pair_aabb.gds")
    path = groups.write(tmp_path / "pair_aabb.groups.json", "pair_aabb", design.params["groups"])
    assert problems(path) == ["pair_aabb/pair_aabb: centroids of A and B lie 2760.0 nm apart in x "
                              "and 0.0 nm in y, over the 1 nm allowed"]


# descriptions and files

def test_group_named_but_absent_fails(built, tmp_path):
    path = case(built, tmp_path, "pair_n_w4_l0p35")
    data = json.loads(path.read_text())
    extra = dict(data["groups"][0], name="pair_extra", region=[800, 700, 8040, 1300])
    data["groups"].append(extra)
    path.write_text(json.dumps(data))
    assert problems(path) == ["pair_n_w4_l0p35/pair_extra: no mos unit found in its region "
                              "[800, 700, 8040, 1300]"]


def test_missing_gds_fails(built, tmp_path):
    path = case(built, tmp_path, "pair_n_w4_l0p35")
    (tmp_path / "pair_n_w4_l0p35.gds").unlink()
    assert problems(path) == [f"pair_n_w4_l0p35: no GDS {tmp_path / 'pair_n_w4_l0p35.gds'}"]


@pytest.mark.parametrize("content", ["text", "truncated"])
def test_unreadable_gds_fails(built, tmp_path, content):
    path = case(built, tmp_path, "pair_n_w4_l0p35")
    gds = tmp_path / "pair_n_w4_l0p35.gds"
    if content == "text":
        shutil.copy(CASES / "not_gds.txt", gds)
    else:
        gds.write_bytes(gds.read_bytes()[:300])
    found = problems(path)
    assert len(found) == 1 and found[0].startswith("pair_n_w4_l0p35: cannot read GDS")


def test_gds_without_the_cell_fails(built, tmp_path):
    path = case(built, tmp_path, "pair_n_w4_l0p35")
    shutil.copy(built / "mirror_n_r2_l0p5.gds", tmp_path / "pair_n_w4_l0p35.gds")
    gds = tmp_path / "pair_n_w4_l0p35.gds"
    assert problems(path) == [f"pair_n_w4_l0p35: GDS {gds} has no cell pair_n_w4_l0p35"]


def test_garbled_description_fails():
    found = problems(CASES / "garbled.groups.json")
    assert len(found) == 1 and found[0].startswith("garbled: cannot read description")


@pytest.mark.parametrize("change, message", [
    (dict(kind="bjt"), "unknown group kind 'bjt'"),
    (dict(ring="nwell"), "unknown ring 'nwell'"),
    (dict(region=[800, 2480, 8040]), "is not [x0, y0, x1, y1]"),
    (dict(rows=[]), "rows use [] but members are ['A', 'B']"),
    (dict(rows="-AABBBBAA-"), "is not a list of unit letters"),
    (dict(dummies="bulk"), "is not a list of net names"),
    (dict(fingers=0), "fingers 0 is not a whole number"),
])
def test_bad_group_fails(built, tmp_path, change, message):
    found = problems(case(built, tmp_path, "pair_n_w4_l0p35",
                          description_edit=lambda group: group.update(change)))
    assert len(found) == 1 and message in found[0]


def test_empty_folder_fails(tmp_path, capsys):
    assert structure.main(["--gds-folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "structure: 0 groups, 1 problems"


# resistor and capacitor arrays

def test_resistor_array_passes(tmp_path):
    assert problems(synthetic.resistor_array(tmp_path)) == []


def test_resistor_array_with_li1_jumper_fails(tmp_path):
    found = problems(synthetic.resistor_array(tmp_path, jumper=4))
    assert len(found) == 1 and found[0].startswith("res_abba/res_abba: branch wiring spread 1.93")


def test_jumper_resistance_matches_hand_calculation(tmp_path):
    # 4 li1 squares and two mcons, less 680 nm of the 300 nm met1 strap they replace
    hand = 4 * 12.8 + 2 * 9.3 - 680 / 300 * 0.125
    figures = {}
    for jumper in (0, 4):
        folder = tmp_path / str(jumper)
        folder.mkdir()
        path = synthetic.resistor_array(folder, jumper=jumper)
        cell = structure.Cell(folder / "res_abba.gds", "res_abba")
        group = groups.read(path)[1][0]
        units, _ = structure.resistor_units(cell, group, kdb.Region(kdb.Box(*group.region)))
        figures[jumper], _ = structure.branch_wiring(cell, units)
    assert figures[4]["B"] == pytest.approx(figures[0]["B"])
    assert figures[4]["A"][1] - figures[0]["A"][1] == pytest.approx(hand, rel=0.01)


def test_network_resistance_by_hand():
    network = structure.Network()
    a, b, c, d = (network.node() for _ in range(4))
    network.resistor(a, b, 100.0)
    network.resistor(a, b, 100.0)
    network.resistor(b, c, 50.0)
    network.resistor(c, d, 0)
    assert network.resistance([a], [d]) == pytest.approx(100.0)
    assert network.resistance([a], [network.node()]) is None


@pytest.mark.parametrize("marker, sheet", [("rpm", 319.8), ("urpm", 2000.0)])
def test_body_resistance_by_marker(tmp_path, marker, sheet):
    path = synthetic.resistor_array(tmp_path, marker=marker)
    cell = structure.Cell(tmp_path / "res_abba.gds", "res_abba")
    group = groups.read(path)[1][0]
    units, found = structure.resistor_units(cell, group, kdb.Region(kdb.Box(*group.region)))
    figures, _ = structure.branch_wiring(cell, units)
    assert found == []
    for letter in "AB":
        assert figures[letter][0] == pytest.approx(2 * 2000 / 350 * sheet)


@pytest.mark.parametrize("a, b, passes", [(0.0, 0.000499, True), (0.000499, 0.0, True),
                                          (0.0, 0.000501, False), (0.000501, 0.0, False)])
def test_wiring_spread_limit(a, b, passes):
    assert (structure.wiring_spread({"A": a, "B": b}) is None) == passes


def test_resistor_array_in_ntap_ring_fails(tmp_path):
    found = problems(synthetic.resistor_array(tmp_path, ring="ntap"))
    assert found == ["res_abba/res_abba: the closed ring around the region is ntap, not ptap"]


def test_capacitor_array_passes(tmp_path):
    assert problems(synthetic.capacitor_array(tmp_path)) == []


def test_capacitor_array_aabb_fails(tmp_path):
    found = problems(synthetic.capacitor_array(tmp_path, order="-AABB-"))
    assert found == ["cap_abba/cap_abba: centroids of A and B lie 6000.0 nm apart in x and 0.0 nm in y, "
                     "over the 1 nm allowed"]


# units drawn alike

def drain_cut_removed(letter):
    """One licon1 fewer on the drain of the first unit of letter (pair rows read -AABBBBAA-)."""
    def edit(layout, top, group):
        row = group["rows"][0]
        first = row.index(letter)
        gates = gate_polys(layout, top)
        x = (gates[first].bbox().right + gates[first + 1].bbox().left) // 2
        diff = kdb.Region(shapes(layout, top, "diff")).bbox()
        licon = kdb.Region(shapes(layout, top, "licon1"))
        cut = next(p for p in licon.each() if p.bbox().center().x == x and p.bbox().inside(diff))
        replace(layout, top, "licon1", licon - kdb.Region(cut))
    return edit


@pytest.mark.parametrize("short, other", [("A", "B"), ("B", "A")])
def test_unit_with_one_drain_cut_fewer_fails(built, tmp_path, short, other):
    found = problems(case(built, tmp_path, "pair_n_w4_l0p35", layout_edit=drain_cut_removed(short)))
    assert len(found) == 1
    assert found[0].startswith(f"pair_n_w4_l0p35/pair_n_w4_l0p35: unit {short}1 at (")
    assert found[0].endswith(f"differs from unit {other}1 on licon1")


def test_gate_10_nm_longer_fails(built, tmp_path):
    def longer(layout, top, group):
        gate = gate_polys(layout, top)[3]
        poly = kdb.Region(shapes(layout, top, "poly")) - kdb.Region(gate)
        replace(layout, top, "poly", (poly + kdb.Region(gate.bbox().enlarged(5, 0))).merged())

    # The longer gate also weighs B's centroid 7.3 nm to the left.
    found = [line for line in problems(case(built, tmp_path, "pair_n_w4_l0p35", layout_edit=longer))
             if "centroids" not in line]
    assert [line.split(" at ")[0] for line in found] == ["pair_n_w4_l0p35/pair_n_w4_l0p35: unit A1",
                                                          "pair_n_w4_l0p35/pair_n_w4_l0p35: unit B1"]
    assert found[0].endswith("differs from unit B2 on diff")
    assert found[1].endswith("differs from unit B2 on poly")


@pytest.mark.parametrize("short, other", [(1, "B1"), (2, "A1")])
def test_plate_with_one_via3_fewer_fails(tmp_path, short, other):
    found = problems(synthetic.capacitor_array(tmp_path, short=short))
    unit = {1: "A1", 2: "B1"}[short]
    assert len(found) == 1
    assert found[0].startswith(f"cap_abba/cap_abba: unit {unit} at (")
    assert found[0].endswith(f"differs from unit {other} on via3")


def test_plates_drawn_as_mirror_images_pass(tmp_path):
    outward = {1: (-300, 0), 2: (-300, 0), 3: (300, 0), 4: (300, 0)}
    assert problems(synthetic.capacitor_array(tmp_path, shift=outward)) == []


def test_plate_with_cuts_moved_up_fails(tmp_path):
    found = problems(synthetic.capacitor_array(tmp_path, shift={2: (0, 300)}))
    assert len(found) == 1 and found[0].endswith("differs from unit A1 on via3")


def test_unit_described_outside_the_cell_fails(built, tmp_path):
    def beyond(group):
        x0, y0, x1, y1 = group["region"]
        group.update(rows=[group["rows"][0] + "A"], region=[x0, y0, x1 + 100000, y1])

    found = problems(case(built, tmp_path, "pair_n_w4_l0p35", description_edit=beyond))
    assert len(found) == 1
    assert found[0].startswith("pair_n_w4_l0p35/pair_n_w4_l0p35: region [")
    assert "reaches outside the cell, which spans [-125, -125, " in found[0]


def test_run_of_pieces_not_whole_units_fails(built, tmp_path):
    found = problems(case(built, tmp_path, "pair_n_w4_l0p35",
                          description_edit=lambda group: group.update(fingers=4)))
    assert "pair_n_w4_l0p35/pair_n_w4_l0p35: row 1 has a run of 2 A pieces, not a whole number of " \
           "4-piece units" in found
