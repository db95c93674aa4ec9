import importlib.util
import json
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from lugworm import groups, tech
from lugworm.checks import structure
from lugworm.export import write_gds
from lugworm import cells
from lugworm.primitives import caparray, mirror, pair, rings

CASES = Path(__file__).parent / "cases" / "structure"
_spec = importlib.util.spec_from_file_location("synthetic", CASES / "synthetic.py")
synthetic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(synthetic)

CELLS = {
    "pair_n_w4_l0p35": (pair, cells.PAIRS["pair_n_w4_l0p35"]),
    "pair_p_w4_l0p35": (pair, cells.PAIRS["pair_p_w4_l0p35"]),
    "mirror_n_r2_l0p5": (mirror, cells.MIRRORS["mirror_n_r2_l0p5"]),
    "mirror_p_r1_l1": (mirror, cells.MIRRORS["mirror_p_r1_l1"]),
    "ring_p_4x4": (rings, cells.RINGS["ring_p_4x4"]),
    "ring_n_12x6": (rings, cells.RINGS["ring_n_12x6"]),
}
GROUPS = 4  # one in each pair and mirror, none in the ring cells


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
        layout_edit(layout, layout.top_cell(), data["groups"][0] if data["groups"] else None)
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
    last = capsys.readouterr().out.splitlines()[-1]
    assert last == f"structure: {GROUPS} groups, {len(CELLS)} rings, 0 problems"


# rings

def test_ring_with_one_gap_fails(built, tmp_path):
    def cut(layout, top, group):
        tap = kdb.Region(shapes(layout, top, "tap"))
        box = tap.bbox()
        gap = kdb.Box(box.center().x, box.top - 400, box.center().x + 5, box.top)
        replace(layout, top, "tap", tap - kdb.Region(gap))

    found = problems(case(built, tmp_path, "pair_n_w4_l0p35", layout_edit=cut))
    assert found == ["pair_n_w4_l0p35/pair_n_w4_l0p35: no closed ptap ring around the region",
                     "pair_n_w4_l0p35: tap at (0.000, 0.000) um is not a closed ring"]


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


# ring contacts

RING_LINE = ("ring_cell: ptap ring at (0.000, 0.000) um, {side} side: {gap} um without {what}, "
             "over the 1.000 um allowed")
LICON = "licon1 on the tap"
MCON = "mcon from its li1 to met1"
SPANS = {"bottom": 9320, "top": 9320, "left": 5320, "right": 5320}  # between the corners of ring_cell


def test_ring_cell_is_checked_without_groups(tmp_path):
    report = structure.check_files([synthetic.ring_cell(tmp_path)])
    assert (report.groups, report.rings, report.problems) == (0, 1, [])


@pytest.mark.parametrize("name, kind, span", [("ring_p_4x4", "ptap", "3.320"),
                                              ("ring_n_12x6", "ntap", "5.320")])
def test_ring_cell_with_bare_left_strip_fails(built, tmp_path, name, kind, span):
    def bare_left(layout, top, group):
        box = kdb.Region(shapes(layout, top, "tap")).bbox()
        strip = kdb.Region(kdb.Box(box.left, box.bottom + 340, box.left + 340, box.top - 340))
        for layer in ("licon1", "mcon"):
            replace(layout, top, layer, kdb.Region(shapes(layout, top, layer)).not_interacting(strip))

    found = problems(case(built, tmp_path, name, layout_edit=bare_left))
    assert found == [f"{name}: {kind} ring at (0.000, 0.000) um, left side: {span} um without {what}, "
                     "over the 1.000 um allowed" for what in (LICON, MCON)]


@pytest.mark.parametrize("layer, what", [("licons", LICON), ("mcons", MCON)])
@pytest.mark.parametrize("gap, passes", [(1000, True), (1005, False)])
def test_ring_gap_between_cuts(tmp_path, layer, what, gap, passes):
    offsets = synthetic.regular_offsets(SPANS["left"], gaps={3: gap})
    found = problems(synthetic.ring_cell(tmp_path, **{layer: {"left": offsets}}))
    assert found == ([] if passes else [RING_LINE.format(side="left", gap="1.005", what=what)])


@pytest.mark.parametrize("end", ["start", "end"])
@pytest.mark.parametrize("gap, passes", [(1000, True), (1005, False)])
def test_ring_gap_from_corner(tmp_path, end, gap, passes):
    offsets = synthetic.regular_offsets(SPANS["bottom"], first=gap)
    if end == "end":
        offsets = [SPANS["bottom"] - offset - synthetic.CUT for offset in offsets]
    found = problems(synthetic.ring_cell(tmp_path, licons={"bottom": offsets}, mcons={"bottom": offsets}))
    assert found == ([] if passes else [RING_LINE.format(side="bottom", gap="1.005", what=what)
                                        for what in (LICON, MCON)])


@pytest.mark.parametrize("gaps", [{2: 600, 6: 1200}, {2: 1200, 6: 600}])
def test_ring_names_its_largest_gap(tmp_path, gaps):
    offsets = synthetic.regular_offsets(SPANS["right"], gaps=gaps)
    found = problems(synthetic.ring_cell(tmp_path, licons={"right": offsets}))
    assert found == [RING_LINE.format(side="right", gap="1.200", what=LICON)]


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_side_without_cuts_fails(tmp_path, side):
    found = problems(synthetic.ring_cell(tmp_path, licons={side: []}, mcons={side: []}))
    gap = f"{SPANS[side] / 1000:.3f}"
    assert found == [RING_LINE.format(side=side, gap=gap, what=what) for what in (LICON, MCON)]


def test_ring_without_met1_fails_on_every_side(tmp_path):
    found = problems(synthetic.ring_cell(tmp_path, met1=False))
    assert found == [RING_LINE.format(side=side, gap=f"{span / 1000:.3f}", what=MCON)
                     for side, span in SPANS.items()]


def test_ring_cut_open_fails(tmp_path):
    path = synthetic.ring_cell(tmp_path)
    gds = tmp_path / "ring_cell.gds"
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    notch = kdb.Region(kdb.Box(5000, 0, 5005, 340))
    replace(layout, top, "tap", kdb.Region(shapes(layout, top, "tap")) - notch)
    layout.write(str(gds))
    assert problems(path) == ["ring_cell: tap at (0.000, 0.000) um is not a closed ring"]


def test_ring_with_a_stub_fails(tmp_path):
    path = synthetic.ring_cell(tmp_path)
    gds = tmp_path / "ring_cell.gds"
    layout = kdb.Layout()
    layout.read(str(gds))
    shapes(layout, layout.top_cell(), "tap").insert(kdb.Box(10000, 2000, 10500, 2340))
    layout.write(str(gds))
    assert problems(path) == ["ring_cell: tap ring at (0.000, 0.000) um is not a rectangle around one "
                              "rectangular hole, so its sides cannot be told apart"]


# units and dummies

@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_on_one_end_only_fails(built, tmp_path, end):
    found = problems(case(built, tmp_path, "mirror_n_r2_l0p5", layout_edit=remove_end_dummy(end)))
    row = "OO-DD-OO-" if end == "left" else "-OO-DD-OO"
    assert f"mirror_n_r2_l0p5/mirror_n_r2_l0p5: row 1 has no dummy at its {end} end" in found
    assert (f"mirror_n_r2_l0p5/mirror_n_r2_l0p5: rows read ['{row}'] "
            "but the description has ['-OO-DD-OO-']") in found


def test_missing_dummy_fails_when_description_agrees(built, tmp_path):
    found = problems(case(built, tmp_path, "pair_n_w4_l0p35", layout_edit=remove_end_dummy("right"),
                          description_edit=lambda group: group.update(rows=["-AA-BBBB-AA-BB-AAAA-BB"])))
    assert found[0] == "pair_n_w4_l0p35/pair_n_w4_l0p35: row 1 has no dummy at its right end"
    # the end unit keeps the dummy's diffusion and its cuts
    assert found[1:] == ["pair_n_w4_l0p35/pair_n_w4_l0p35: unit B4 at (15.805, 2.915) um differs from "
                         "unit A1 on diff and licon1"]


def test_gate_on_no_member_and_no_dummy_net_fails(built, tmp_path):
    found = problems(case(built, tmp_path, "pair_n_w4_l0p35",
                          description_edit=lambda group: group.update(members={"A": "outc", "B": "outb"})))
    assert len([line for line in found if "is on no member drain and no dummy net" in line]) == 8
    assert ("pair_n_w4_l0p35/pair_n_w4_l0p35: rows read ['-??-BBBB-??-BB-????-BB-'] "
            "but the description has ['-AA-BBBB-AA-BB-AAAA-BB-']") in found


def test_separator_off_the_dummy_nets_fails(built, tmp_path):
    found = problems(case(built, tmp_path, "pair_n_w4_l0p35",
                          description_edit=lambda group: group.update(dummies=[])))
    assert len([line for line in found if "lies between the drains of A and B" in line]) == 5
    assert "pair_n_w4_l0p35/pair_n_w4_l0p35: row 1 has no dummy at its left end" in found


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
    design = pair.layout("pair_aabb", "n", 0.5, 0.35, 4)
    write_gds(design, tmp_path / "pair_aabb.gds")
    path = groups.write(tmp_path / "pair_aabb.groups.json", "pair_aabb", design.params["groups"])
    assert problems(path) == ["pair_aabb/pair_aabb: centroids of A and B lie 3450.0 nm apart in x "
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
    assert capsys.readouterr().out.splitlines()[-1] == "structure: 0 groups, 0 rings, 1 problems"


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

def source_cut_removed(letter):
    """One licon1 fewer on the source of the first unit of letter, between its two fingers."""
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
def test_unit_with_one_source_cut_fewer_fails(built, tmp_path, short, other):
    found = problems(case(built, tmp_path, "pair_n_w4_l0p35", layout_edit=source_cut_removed(short)))
    assert len(found) == 1
    assert found[0].startswith(f"pair_n_w4_l0p35/pair_n_w4_l0p35: unit {short}1 at (")
    assert found[0].endswith(f"differs from unit {other}1 on licon1")


def test_gate_10_nm_longer_fails(built, tmp_path):
    def longer(layout, top, group):
        gate = gate_polys(layout, top)[4]
        poly = kdb.Region(shapes(layout, top, "poly")) - kdb.Region(gate)
        replace(layout, top, "poly", (poly + kdb.Region(gate.bbox().enlarged(5, 0))).merged())

    # The longer gate also weighs B's centroid 17.2 nm to the left.
    found = [line for line in problems(case(built, tmp_path, "pair_n_w4_l0p35", layout_edit=longer))
             if "centroids" not in line]
    assert found == ["pair_n_w4_l0p35/pair_n_w4_l0p35: unit B1 at (4.420, 2.915) um differs from "
                     "unit A1 on poly"]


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


# top-plate wiring of MiM arrays

def top_wiring_figures(folder, path, name="cap_abba"):
    cell = structure.Cell(folder / f"{name}.gds", name)
    group = groups.read(path)[1][0]
    units, _ = structure.capacitor_units(cell, group, kdb.Region(kdb.Box(*group.region)))
    figures, found = structure.top_wiring(cell, group, units)
    assert found == []
    return figures


def test_capacitor_array_with_bars_passes(tmp_path):
    assert problems(synthetic.capacitor_array(tmp_path, bars=True)) == []


def test_bar_capacitance_matches_hand_calculation(tmp_path):
    # 1 um more of a 400 nm met4 bar over the substrate: its area and its two edges, in fF
    hand = (0.4 * 8.42 + 2 * 36.68) / 1000
    figures = {}
    for extra in (0, 1000):
        folder = tmp_path / str(extra)
        folder.mkdir()
        path = synthetic.capacitor_array(folder, bars=True, longer={"B": extra})
        figures[extra] = top_wiring_figures(folder, path)
    assert figures[0]["A"] == pytest.approx(figures[0]["B"])
    assert figures[1000]["A"] == pytest.approx(figures[0]["A"])
    assert figures[1000]["B"][1] - figures[0]["B"][1] == pytest.approx(hand)
    assert figures[0]["B"][0] == pytest.approx(2 * (4 * 1.778 + 8 * 0.03))


@pytest.mark.parametrize("letter", "AB")
@pytest.mark.parametrize("extra, passes", [(150, True), (155, False)])
def test_bar_longer_near_the_limit(tmp_path, letter, extra, passes):
    # 153 nm of bar is 0.08 % of a member's two plates
    found = problems(synthetic.capacitor_array(tmp_path, bars=True, longer={letter: extra}))
    if passes:
        assert found == []
    else:
        assert len(found) == 1
        assert found[0].startswith("cap_abba/cap_abba: top-plate wiring spread 0.0809% over the 0.08% "
                                   "allowed")
        assert f"{letter} 6.6956%" in found[0]


@pytest.mark.parametrize("a, b, passes", [(0.0, 0.000799, True), (0.000799, 0.0, True),
                                          (0.0, 0.000801, False), (0.000801, 0.0, False)])
def test_top_wiring_spread_limit(a, b, passes):
    found = structure.spread_problems({"A": (1.0, a), "B": (1.0, b)}, structure.TOP_WIRING_SPREAD_LIMIT,
                                      "top-plate wiring", "each member's plates")
    assert (found == []) == passes


def test_top_wiring_figures_are_printed(tmp_path, capsys):
    assert structure.main(["-v", str(synthetic.capacitor_array(tmp_path, bars=True))]) == 0
    out = capsys.readouterr().out
    assert "cap_abba/cap_abba: member B: 14.70 fF of plates, 0.973 fF of top-plate wiring outside them" in out


def test_capacitor_member_without_met4_fails(tmp_path):
    found = problems(synthetic.capacitor_array(tmp_path, bare="B"))
    assert "cap_abba/cap_abba: top-plate wiring of B (cb) cannot be taken: no plate on its net" in found


def test_top_plate_net_on_met2_fails(tmp_path):
    found = problems(synthetic.capacitor_array(tmp_path, bars=True, spur=True))
    assert found == ["cap_abba/cap_abba: top-plate net cb of B runs on met2, whose capacitance is not taken"]


def built_array(folder, name):
    design = caparray.layout(name, **cells.CAPARRAYS[name])
    write_gds(design, folder / f"{name}.gds")
    return groups.write(folder / f"{name}.groups.json", name, design.params["groups"])


def bar_a_pitch_longer(monkeypatch, longer):
    spans = caparray.bar_spans

    def stretched(columns, pitch):
        return {letter: half + (pitch // 2 if letter == longer else 0)
                for letter, half in spans(columns, pitch).items()}

    monkeypatch.setattr(caparray, "bar_spans", stretched)


@pytest.mark.parametrize("name", cells.CAPARRAYS)
def test_built_array_with_b_bar_one_pitch_longer_fails(tmp_path, monkeypatch, name):
    assert problems(built_array(tmp_path, name)) == []
    bar_a_pitch_longer(monkeypatch, "B")
    found = problems(built_array(tmp_path, name))
    assert len(found) == 1 and found[0].startswith(f"{name}/{name}: top-plate wiring spread ")


def test_built_array_with_a_bar_one_pitch_longer_fails(tmp_path, monkeypatch):
    bar_a_pitch_longer(monkeypatch, "A")
    name = "caparray_1to2_u2"
    found = problems(built_array(tmp_path, name))
    assert len(found) == 1 and found[0].startswith(f"{name}/{name}: top-plate wiring spread ")
