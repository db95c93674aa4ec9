import pytest
from laygo2.object.database import Design

from lugworm import cells
from lugworm.primitives import mirror, pair, rings
from lugworm.primitives import row as row_plan
from lugworm.primitives.row import build_row
from lugworm.tech import RULES, KitError, read_layers
from lugworm.tech.templates import TAP, MosRow


# gate length at the limit
def test_length_just_under_limit_fails():
    with pytest.raises(ValueError, match="L = 340"):
        pair.layout("bad", "n", 1.0, 0.34, 4)


def test_length_at_limit_builds():
    design = pair.layout("good", "n", 1.0, 0.35, 4)
    # ABBABAAB: 16 fingers, a separator at each of 5 changes, 2 dummies
    assert design.params["gates"] == 16 + 5 + 2


def test_width_just_under_limit_fails():
    with pytest.raises(ValueError, match="W = 410"):
        MosRow("n", 410, 350, 2)


def test_width_at_limit_builds():
    assert MosRow("p", 420, 350, 2).w == 420


# unit counts and sizes
@pytest.mark.parametrize("units", [0, 1, 2, 3, 6, -4])
def test_pair_needs_a_multiple_of_four_units(units):
    with pytest.raises(ValueError, match="multiple of 4 units"):
        pair.layout("bad", "n", 1.0, 0.35, units)


def test_pair_over_the_searched_units_fails():
    with pytest.raises(ValueError, match="over the 16"):
        pair.pattern(20)


@pytest.mark.parametrize("w, l", [(-1.0, 0.35), (1.0, -0.35), (0, 0.35)])
def test_negative_or_zero_size_fails(w, l):
    with pytest.raises(ValueError):
        pair.layout("bad", "p", w, l, 4)


@pytest.mark.parametrize("diode, out", [(0, 2), (1, 3), (1, 0)])
def test_mirror_unit_counts(diode, out):
    with pytest.raises(ValueError):
        mirror.layout("bad", "n", 1.0, 1.0, diode, out)


def test_unknown_flavour_fails():
    with pytest.raises(ValueError, match="flavour"):
        pair.layout("bad", "x", 1.0, 0.35, 4)


# placement patterns
@pytest.mark.parametrize("units", [4, 8, 12])
def test_pair_pattern_is_common_centroid_with_one_end_each(units):
    order = pair.pattern(units)
    assert order[0] == "A" and order[-1] == "B"
    assert order[::-1].translate(str.maketrans("AB", "BA")) == order

    # unit centres in gate pitches, one separator at each change of member
    x, centres = 0, {"A": [], "B": []}
    for index, unit in enumerate(order):
        x += index > 0 and unit != order[index - 1]
        centres[unit].append(x + 1)
        x += 2
    assert sum(centres["A"]) == sum(centres["B"])


def test_pair_pattern_of_four():
    assert pair.pattern(4) == "ABBABAAB"


def test_mirror_diode_at_centre():
    assert mirror.pattern(1, 4) == "OODOO"
    assert mirror.pattern(2, 2) == "ODDO"


def test_pair_gate_nets_follow_pattern():
    spec = pair.spec("n", 1.0, 0.35, 4)
    assert "".join(spec.letters) == "-AA-BBBB-AA-BB-AAAA-BB-"
    assert spec.gate_nets[:5] == ["bulk", "ina", "ina", "bulk", "inb"]
    assert spec.sd_nets[:5] == ["outa", "outa", "tail", "outa", "outb"]
    assert spec.sd_nets[-1] == "outb"


def test_every_unit_has_a_source_of_its_own():
    for spec in (pair.spec("p", 1.0, 0.35, 8), mirror.spec("n", 1.0, 0.5, 2, 4)):
        source = spec.sd_nets[2]
        for k, net in enumerate(spec.sd_nets):
            if net == source:
                assert spec.letters[k - 1] == spec.letters[k] != "-"


def test_twisted_row_without_a_centre_separator_fails():
    spec = pair.spec("n", 1.0, 0.35, 4)
    spec.twisted = [("outa", "tail")]
    with pytest.raises(ValueError, match="centre of the row lies between outa and outb"):
        build_row("bad", spec, pair.PORTS)


def test_twisted_nets_on_both_sides_fail():
    spec = pair.spec("n", 1.0, 0.35, 4)
    spec.twisted = [("outa", "ina")]
    with pytest.raises(ValueError, match="not on tracks of one side"):
        build_row("bad", spec, pair.PORTS)


def test_twisted_tracks_change_places_at_the_centre():
    design = pair.layout("good", "n", 1.0, 0.35, 4)
    labels = {item.text: item.xy[1] for _, item in design.items() if type(item).__name__ == "Text"}
    # outa meets the centre from the left, so it ends on the level nearer the row
    assert labels["outb"] < labels["outa"] < design.params["row_y"]


# kit tables
def test_layers_read_from_kit():
    layers = read_layers()
    assert layers[("diff", "drawing")] == (65, 20)
    assert layers[("met1", "label")] == (68, 5)


def test_missing_layer_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_layers(tmp_path / "nokit.lyp")


def test_empty_layer_file_fails(tmp_path):
    path = tmp_path / "nokit.lyp"
    path.write_text("<layer-properties></layer-properties>")
    with pytest.raises(KitError):
        read_layers(path)


def test_every_cell_builds():
    for name, params in cells.PAIRS.items():
        assert pair.layout(name, **params).params["width"] > 0
    for name, params in cells.MIRRORS.items():
        assert mirror.layout(name, **params).params["width"] > 0


@pytest.mark.parametrize("name, height", [("pair_n_w4_l0p35", 5820), ("pair_p_w40_l2p5", 10320)])
def test_vertical_plan_of_a_pair(name, height):
    # three tracks below the row (tail, outa, outb) and three above (ina, inb, bulk)
    params = cells.PAIRS[name]
    design = pair.layout(name, **params)
    row = MosRow(params["flavour"], round(params["w"] * 1000), round(params["l"] * 1000), 1)
    row_y = row_plan.FAR_TRACK_Y + 2 * row_plan.TRACK_PITCH + row_plan.ROW_GAP + RULES["poly_endcap"]
    assert design.params["row_y"] == row_y
    top_track = row_y + row.top + row_plan.GATE_TRACK_GAP + 2 * row_plan.TRACK_PITCH
    assert design.params["height"] == top_track + row_plan.RING_GAP + TAP == height


# guard rings
def test_ring_just_under_smallest_fails():
    dsn = Design(name="bad", libname="lugworm")
    with pytest.raises(ValueError, match="ring of 1355"):
        rings.draw(dsn, "ptap", 1355, 4000)


def test_ring_at_smallest_draws():
    rings.draw(Design(name="good", libname="lugworm"), "ntap", 1360, 1360)


def test_ring_cell_too_small_for_its_witness_fails():
    with pytest.raises(ValueError, match="witness"):
        rings.layout("bad", "ptap", 3.375, 4.0)


def test_ring_kind_unknown_fails():
    with pytest.raises(ValueError, match="ring kind"):
        rings.layout("bad", "nokit", 4.0, 4.0)


def test_every_ring_builds():
    for name, params in cells.RINGS.items():
        assert rings.layout(name, **params).params["height"] > 0
