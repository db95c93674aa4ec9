import pytest
from laygo2.object.database import Design

from lugworm import cells
from lugworm.primitives import mirror, pair, rings
from lugworm.tech import KitError, read_layers
from lugworm.tech.templates import MosRow


# gate length at the limit
def test_length_just_under_limit_fails():
    with pytest.raises(ValueError, match="L = 340"):
        pair.layout("bad", "n", 1.0, 0.34, 2)


def test_length_at_limit_builds():
    design = pair.layout("good", "n", 1.0, 0.35, 2)
    assert design.params["gates"] == 2 * 2 * 2 + 2


def test_width_just_under_limit_fails():
    with pytest.raises(ValueError, match="W = 410"):
        MosRow("n", 410, 350, 2)


def test_width_at_limit_builds():
    assert MosRow("p", 420, 350, 2).w == 420


# unit counts and sizes
@pytest.mark.parametrize("units", [0, 1, 3, -2])
def test_pair_needs_even_units(units):
    with pytest.raises(ValueError, match="even unit count"):
        pair.layout("bad", "n", 1.0, 0.35, units)


@pytest.mark.parametrize("w, l", [(-1.0, 0.35), (1.0, -0.35), (0, 0.35)])
def test_negative_or_zero_size_fails(w, l):
    with pytest.raises(ValueError):
        pair.layout("bad", "p", w, l, 2)


@pytest.mark.parametrize("diode, out", [(0, 2), (1, 3), (1, 0)])
def test_mirror_unit_counts(diode, out):
    with pytest.raises(ValueError):
        mirror.layout("bad", "n", 1.0, 1.0, diode, out)


def test_unknown_flavour_fails():
    with pytest.raises(ValueError, match="flavour"):
        pair.layout("bad", "x", 1.0, 0.35, 2)


# placement patterns
def test_pair_pattern_is_common_centroid():
    order = pair.pattern(6)
    assert order == "ABBAABBAABBA"
    for unit in "AB":
        places = [index for index, name in enumerate(order) if name == unit]
        assert sum(places) / len(places) == (len(order) - 1) / 2


def test_mirror_diode_at_centre():
    assert mirror.pattern(1, 4) == "OODOO"
    assert mirror.pattern(2, 2) == "ODDO"


def test_pair_gate_nets_follow_pattern():
    spec = pair.spec("n", 1.0, 0.35, 2)
    assert spec.gate_nets == ["bulk", "ina", "ina", "inb", "inb", "inb", "inb", "ina", "ina", "bulk"]
    assert spec.sd_nets[0] == spec.sd_nets[-1] == "tail"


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
