import re
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from lugworm import groups, netlist
from lugworm.blocks import assemble as A
from lugworm.blocks import demo_ota5
from lugworm.checks.structure import Cell
from lugworm.export import write_gds
from lugworm.primitives import caparray, mirror, pair

PAIR_NETS = {"ina": "inp", "inb": "inm", "outa": "outa", "outb": "outb", "tail": "tail", "bulk": "vss"}
TAIL_NETS = {"in": "ibias", "out": "tail", "src": "vss", "bulk": "vss"}
PORTS = ["inp", "inm", "outa", "outb", "ibias", "vss"]


def small_pair():
    return pair.layout("t_pair", "n", 0.5, 0.35, 4)


def small_tail(flavour="n", name="t_tail"):
    return mirror.layout(name, flavour, 1.0, 0.5, 1, 2)


def side_by_side(gap, left_first=True):
    """Tail mirror on the left, pair gap nm to its right, listed in either order."""
    tail, differential = small_tail(), small_pair()
    tail_box, pair_box = A.bounds(tail), A.bounds(differential)
    x = tail_box[2] + gap - pair_box[0]
    children = [A.Child("tail", tail, 0, 0, dict(TAIL_NETS)),
                A.Child("pair", differential, x, 0, dict(PAIR_NETS))]
    return children if left_first else children[::-1]


def pmos_pair_of_mirrors(gap):
    left, right = small_tail("p", "t_left"), small_tail("p", "t_right")
    x = A.bounds(left)[2] + gap - A.bounds(right)[0]
    return [A.Child("left", left, 0, 0, {"in": "a", "out": "b", "src": "vdd", "bulk": "vdd"}),
            A.Child("right", right, x, 0, {"in": "c", "out": "d", "src": "vdd", "bulk": "vdd"})]


# overlap of children
@pytest.mark.parametrize("left_first", [True, False])
def test_children_just_too_close_are_refused(left_first):
    with pytest.raises(A.AssemblyError,
                       match="children .* overlap: their boxes are 0.375 um apart, under the 0.380 um"):
        A.assemble("t", side_by_side(A.SPACE - 5, left_first), PORTS)


def test_children_at_the_space_build():
    design = A.assemble("t", side_by_side(A.SPACE), PORTS)
    assert set(design.params["children"]) == {"tail", "pair"}


def test_overlapping_children_are_refused():
    with pytest.raises(A.AssemblyError, match="overlap"):
        A.assemble("t", side_by_side(-2000), PORTS)


@pytest.mark.parametrize("gap, fails", [(A.NWELL_SPACE - 5, True), (A.NWELL_SPACE, False)])
def test_two_wells_need_their_space(gap, fails):
    children = pmos_pair_of_mirrors(gap)
    if fails:
        with pytest.raises(A.AssemblyError, match="overlap.*1.270 um"):
            A.assemble("t", children, ["a", "b", "c", "d", "vdd"])
    else:
        A.assemble("t", children, ["a", "b", "c", "d", "vdd"])


# ports and nets
def test_port_that_does_not_exist_is_refused():
    children = side_by_side(A.SPACE)
    children[1].nets["gate"] = "inp"
    with pytest.raises(A.AssemblyError, match="child pair has no port 'gate'"):
        A.assemble("t", children, PORTS)


def test_port_left_off_is_refused():
    children = side_by_side(A.SPACE)
    del children[1].nets["bulk"]
    with pytest.raises(A.AssemblyError, match="port bulk of child pair is on no block net"):
        A.assemble("t", children, PORTS)


def test_net_with_one_port_is_refused():
    children = side_by_side(A.SPACE)
    children[1].nets["outa"] = "lonely"
    with pytest.raises(A.AssemblyError, match=r"net lonely has one port only \(pair.outa\)"):
        A.assemble("t", children, [net for net in PORTS if net != "outa"])


def test_block_port_on_no_child_is_refused():
    with pytest.raises(A.AssemblyError, match="block port vdd is on no child port"):
        A.assemble("t", side_by_side(A.SPACE), PORTS + ["vdd"])


def test_child_without_groups_is_refused():
    children = side_by_side(A.SPACE)
    children[0].design.params = None
    with pytest.raises(A.AssemblyError, match="no groups"):
        A.assemble("t", children, PORTS)


def test_child_off_the_grid_is_refused():
    children = side_by_side(A.SPACE)
    children[1].x += 3
    with pytest.raises(A.AssemblyError, match="child pair .* is not on the 5 nm grid"):
        A.assemble("t", children, PORTS)


def test_group_on_a_net_that_is_no_port_is_refused():
    children = side_by_side(A.SPACE)
    group = children[1].design.params["groups"][0]
    children[1].design.params["groups"] = [replace(group, dummies=["nowhere"])]
    with pytest.raises(A.AssemblyError, match="names net nowhere, which is none of the child's ports"):
        A.assemble("t", children, PORTS)


@pytest.mark.parametrize("width", [A.TRACK - 10, 405, "wide"])
def test_narrow_or_garbled_track_width_is_refused(width):
    with pytest.raises(A.AssemblyError, match="track width"):
        A.assemble("t", side_by_side(A.SPACE), PORTS, widths={"vss": width})


def test_wide_supply_track_builds():
    design = A.assemble("t", side_by_side(A.SPACE), PORTS, widths={"vss": 800}, order=["vss", "tail"])
    tracks = design.params["tracks"]
    assert tracks["tail"] - tracks["vss"] == 800 // 2 + A.TRACK_SPACE + A.TRACK // 2


def test_garbled_channel_is_refused():
    with pytest.raises(A.AssemblyError, match="channel 'middle'"):
        A.assemble("t", side_by_side(A.SPACE), PORTS, channel="middle")


def test_channel_over_a_child_is_refused():
    with pytest.raises(A.AssemblyError, match="channel .* child"):
        A.assemble("t", side_by_side(A.SPACE), PORTS, channel=1000)


def test_order_with_unknown_net_is_refused():
    with pytest.raises(A.AssemblyError, match="order names nets that no child has: vdd"):
        A.assemble("t", side_by_side(A.SPACE), PORTS, order=["vss", "vdd"])


# spines
def spine_x(children, key):
    return A.assemble("t", children, PORTS).params["spines"][key]


@pytest.mark.parametrize("offset", [0, A.SPINE_PITCH - 5])
def test_two_spines_at_one_x_are_refused(offset):
    children = side_by_side(A.SPACE)
    x = spine_x(children, "pair.tail")
    with pytest.raises(A.AssemblyError, match="two spines at one x"):
        A.assemble("t", children, PORTS, spines={"pair.tail": x, "pair.bulk": x - offset})


def test_spines_one_pitch_apart_build():
    children = side_by_side(A.SPACE)
    x = spine_x(children, "pair.tail")
    design = A.assemble("t", children, PORTS, spines={"pair.tail": x, "pair.bulk": x - A.SPINE_PITCH})
    assert design.params["spines"]["pair.tail"] - design.params["spines"]["pair.bulk"] == A.SPINE_PITCH


def test_spine_off_its_port_is_refused():
    with pytest.raises(A.AssemblyError, match="does not land on its met2"):
        A.assemble("t", side_by_side(A.SPACE), PORTS, spines={"tail.out": -5000})


def test_spine_for_an_unknown_port_is_refused():
    with pytest.raises(A.AssemblyError, match="pair.gate, which is no child port"):
        A.assemble("t", side_by_side(A.SPACE), PORTS, spines={"pair.gate": 1000})


def test_automatic_spines_keep_their_pitch():
    xs = sorted(A.assemble("t", side_by_side(A.SPACE), PORTS).params["spines"].values())
    assert min(b - a for a, b in zip(xs, xs[1:])) >= A.SPINE_PITCH


def test_spine_over_a_capacitor_plate_is_refused():
    differential = small_pair()
    capacitor = caparray.layout("t_cap", 2.0, "BAB", 1)
    y = A.bounds(differential)[3] + A.PLATE_SPACE - A.bounds(capacitor)[1]
    children = [A.Child("pair", differential, 0, 0, dict(PAIR_NETS, tail="vss")),
                A.Child("cap", capacitor, 0, y, {"ta": "ta", "tb": "tb", "bot": "bot", "bulk": "vss"})]
    with pytest.raises(A.AssemblyError, match="of the met3 of child cap"):
        A.assemble("t", children, ["inp", "inm", "outa", "outb", "ta", "tb", "bot", "vss"])



# gathered spines
def port(child, net, intervals):
    return A.Port(child, "p", net, "met2", (0, 0, 0, 0), list(intervals))


def test_gathering_point_lies_between_two_ports_apart():
    ports = {"a.p": port("a", "n", [(0, 4000)]), "b.p": port("b", "n", [(9000, 20000)])}
    assert A.gathering_points(ports) == {"n": 4000}


def test_gathering_point_of_three_ports_is_the_median_end():
    ports = {"a.p": port("a", "n", [(0, 4000)]), "b.p": port("b", "n", [(3000, 5000)]),
             "c.p": port("c", "n", [(6000, 7000)])}
    assert A.gathering_points(ports) == {"n": 4000}


def test_gathered_spines_go_to_the_facing_ends():
    children = side_by_side(A.SPACE)
    plain = A.assemble("t", children, PORTS).params["spines"]
    gathered = A.assemble("t", children, PORTS, gather=True).params["spines"]
    assert gathered["tail.out"] > plain["tail.out"]
    assert gathered["pair.tail"] < plain["pair.tail"]
    assert gathered["pair.tail"] - gathered["tail.out"] < plain["pair.tail"] - plain["tail.out"]


def test_gathered_spines_on_one_side_keep_their_pitch():
    design = A.assemble("t", side_by_side(A.SPACE), PORTS, gather=True)
    xs = sorted(design.params["spines"].values())
    assert min(b - a for a, b in zip(xs, xs[1:])) >= A.SPINE_PITCH


def test_spines_apart_in_y_share_an_x():
    ports = {"a.p": port("a", "n", [(0, 1000)]), "b.p": port("b", "m", [(0, 1000)])}
    gap = A.SPINE_PITCH - A.SPINE
    spans = {"a.p": (0, 5000), "b.p": (5000 + gap, 9000)}
    assert A.place_spines(ports, {}, {"n": 500, "m": 500}, spans) == {"a.p": 500, "b.p": 500}


def test_spines_close_in_y_keep_their_pitch():
    ports = {"a.p": port("a", "n", [(0, 2000)]), "b.p": port("b", "m", [(0, 2000)])}
    gap = A.SPINE_PITCH - A.SPINE
    spans = {"a.p": (0, 5000), "b.p": (5000 + gap - 5, 9000)}
    xs = A.place_spines(ports, {}, {"n": 500, "m": 500}, spans)
    assert abs(xs["a.p"] - xs["b.p"]) >= A.SPINE_PITCH


def test_fixed_spines_apart_in_y_share_an_x():
    ports = {"a.p": port("a", "n", [(0, 1000)]), "b.p": port("b", "m", [(0, 1000)])}
    spans = {"a.p": (0, 5000), "b.p": (6000, 9000)}
    assert A.place_spines(ports, {"a.p": 500, "b.p": 500}, None, spans) == {"a.p": 500, "b.p": 500}
    with pytest.raises(A.AssemblyError, match="two spines at one x"):
        A.place_spines(ports, {"a.p": 500, "b.p": 500})


def test_spine_span_grows_a_short_spine_away_from_its_track():
    low, high = A.spine_span(1000, 1100)
    assert (high - low) * A.SPINE >= A.MET3_AREA
    assert high == 1100 + A.SPINE_END


# groups
def test_groups_move_with_their_child_and_take_block_nets():
    children = side_by_side(A.SPACE)
    offset = children[1].x
    described = {group.name: group for group in A.assemble("t", children, PORTS).params["groups"]}
    original = children[1].design.params["groups"][0]
    moved = described["pair"]
    assert moved.region == [original.region[0] + offset, original.region[1],
                            original.region[2] + offset, original.region[3]]
    assert moved.members == {"A": "outa", "B": "outb"}
    assert moved.dummies == ["vss"]
    assert described["tail"].members == {"D": "ibias", "O": "tail"}
    assert described["tail"].dummies == ["vss"]


def test_groups_move_in_y_too():
    children = side_by_side(A.SPACE)
    children[1].y = 3000
    moved = {group.name: group for group in A.assemble("t", children, PORTS).params["groups"]}["pair"]
    assert moved.region[1] - children[1].design.params["groups"][0].region[1] == 3000


# a small block, written and read back
@pytest.fixture(scope="module")
def small_block(tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    design = A.assemble("t_block", side_by_side(A.SPACE), PORTS)
    path = write_gds(design, folder / "t_block.gds")
    groups.write(folder / "t_block.groups.json", "t_block", design.params["groups"])
    return design, path


def test_small_block_nets_are_connected(small_block):
    design, path = small_block
    cell = Cell(path, "t_block")
    found = {}
    for key, (net, layer, (x0, y0, x1, y1)) in design.params["ports"].items():
        probed = cell.net(layer, kdb.Point((x0 + x1) // 2, (y0 + y1) // 2))
        assert probed is not None, key
        found.setdefault(net, set()).add(probed.cluster_id)
    assert all(len(clusters) == 1 for clusters in found.values()), found
    assert len({next(iter(clusters)) for clusters in found.values()}) == len(found)


def test_small_block_labels_its_ports_in_the_top_cell(small_block):
    _, path = small_block
    layout = kdb.Layout()
    layout.read(str(path))
    texts = {shape.text.string for index in layout.layer_indexes()
             for shape in layout.top_cell().shapes(index).each() if shape.is_text()}
    assert texts == set(PORTS) | {"tail"}


def test_small_block_passes_the_structure_check(small_block):
    from lugworm.checks.structure import check_files

    _, path = small_block
    report = check_files([path.with_name("t_block.groups.json")], path.parent)
    assert report.problems == []
    assert report.groups == 2


# demonstration block
def test_demo_schematic_has_one_line_per_drawn_finger():
    text = (Path(__file__).parents[1] / "cells" / "demo_ota5.spice").read_text()
    lines = [line for line in text.splitlines() if re.match(r"X", line)]
    fingers = (len(netlist.row("pair", demo_ota5.PAIR)) + len(netlist.row("mirror", demo_ota5.LOAD))
               + len(netlist.row("mirror", demo_ota5.TAIL)))
    assert len(lines) == fingers
    assert ".subckt demo_ota5 inp inm out ibias vdd vss" in text


def test_demo_builds_with_its_ports_and_groups():
    design = demo_ota5.layout()
    assert {group.name for group in design.params["groups"]} == {"tail", "pair", "load"}
    assert set(design.params["tracks"]) == set(demo_ota5.ORDER)


def test_spines_keep_clear_of_a_childs_met3():
    met3 = kdb.Region(kdb.Box(4000, 0, 5000, 9000))
    reach = A.SPINE // 2 + A.METAL_SPACE["met3"]
    assert A.clear_of([(0, 10000)], met3) == [(0, 4000 - reach), (5000 + reach, 10000)]
    assert A.clear_of([(0, 4000 - reach)], met3) == [(0, 4000 - reach)]


def test_spine_over_a_pairs_bridge_is_refused():
    children = side_by_side(A.SPACE)
    bridge = next(box for box in A.read_child(children[1]).metal["met3"].each()).bbox()
    with pytest.raises(A.AssemblyError, match="does not land on its met2"):
        A.assemble("t", children, PORTS, spines={"pair.tail": A.snap_down(bridge.center().x)})
