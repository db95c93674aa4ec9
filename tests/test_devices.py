import subprocess
import sys
from pathlib import Path

import pytest

from lugworm.checks.devices import check_files, main

CASES = Path(__file__).parent / "cases" / "devices"
ROOT = Path(__file__).parent.parent


def netlist(tmp_path, *cards, name="cell.spice"):
    path = tmp_path / name
    path.write_text("\n".join(cards) + "\n")
    return path


def messages(report):
    return [message for _, _, message in report.problems]


def nfet(sizes, model="sky130_fd_pr__nfet_01v8_lvt"):
    return f"X0 d g s b {model} {sizes}"


# size limits in every notation

NOTATIONS = {
    "um": lambda um: um,
    "suffix_u": lambda um: f"{um}u",
    "suffix_n": lambda um: f"{int(round(float(um) * 1000))}n",
    "metres": lambda um: f"{float(um) * 1e-6:.2e}",
}


@pytest.mark.parametrize("notation", NOTATIONS)
@pytest.mark.parametrize("length, width, passes", [
    ("0.34", "1", False),
    ("0.35", "1", True),
    ("1", "0.41", False),
    ("1", "0.42", True),
])
def test_size_limit(tmp_path, notation, length, width, passes):
    write = NOTATIONS[notation]
    report = check_files([netlist(tmp_path, nfet(f"w={write(width)} l={write(length)}"))])
    assert report.passed is passes, messages(report)


@pytest.mark.parametrize("sizes, passes", [
    ("w=0.41 l=0.35", False),
    ("w=0.42 l=0.35", True),
    ("w=0.42 l=0.34", False),
])
def test_pfet_limit(tmp_path, sizes, passes):
    report = check_files([netlist(tmp_path, nfet(sizes, "sky130_fd_pr__pfet_01v8_lvt"))])
    assert report.passed is passes


def test_metre_value_exactly_at_limit(tmp_path):
    report = check_files([netlist(tmp_path, nfet("w=4.2e-07 l=3.5e-07"))])
    assert report.passed, messages(report)


@pytest.mark.parametrize("length, passes", [("0.001", False), ("0.0009", True)])
def test_plain_value_below_one_thousandth_is_metres(tmp_path, length, passes):
    report = check_files([netlist(tmp_path, nfet(f"w=1 l={length}"))])
    assert report.passed is passes


def test_large_suffixed_value_is_not_read_as_um(tmp_path):
    assert check_files([netlist(tmp_path, nfet("w=2000u l=1000u"))]).passed


@pytest.mark.parametrize("width, passes", [("0.82", False), ("0.84", True)])
def test_width_limit_holds_per_finger(tmp_path, width, passes):
    report = check_files([netlist(tmp_path, nfet(f"w={width} l=0.35 nf=2"))])
    assert report.passed is passes


@pytest.mark.parametrize("model, passes", [
    ("sky130_fd_pr__nfet_01v8_lvt", True),
    ("sky130_fd_pr__nfet_01v8", False),
])
def test_mos_card(tmp_path, model, passes):
    report = check_files([netlist(tmp_path, f"M1 d g s b {model} w=1 l=0.35")])
    assert report.passed is passes


@pytest.mark.parametrize("order", ["bad_first", "bad_second"])
def test_each_device_is_judged(tmp_path, order):
    cards = [nfet("w=1 l=0.34"), nfet("w=1 l=0.35").replace("X0", "X1")]
    if order == "bad_second":
        cards.reverse()
    report = check_files([netlist(tmp_path, *cards)])
    assert [(line, message.split(":")[0]) for _, line, message in report.problems] == \
        [(1 if order == "bad_first" else 2, "X0")]


def test_sizes_from_param(tmp_path):
    good = check_files([netlist(tmp_path, ".param wn=0.42", nfet("w={wn} l=0.35"), name="good.spice")])
    bad = check_files([netlist(tmp_path, ".param wn=0.41", nfet("w={wn} l=0.35"), name="bad.spice")])
    assert good.passed and not bad.passed


@pytest.mark.parametrize("sizes", ["w={2*wn} l=0.35", "w=1", "l=0.35", "w=1x l=0.35"])
def test_unreadable_size_fails(tmp_path, sizes):
    assert not check_files([netlist(tmp_path, ".param wn=1", nfet(sizes))]).passed


@pytest.mark.parametrize("scale, passes", [("1u", True), ("1e-6", True), ("1e-9", False)])
def test_option_scale(tmp_path, scale, passes):
    report = check_files([netlist(tmp_path, f".option scale={scale}", nfet("w=1 l=0.35"))])
    assert report.passed is passes


# device kinds

def test_foreign_devices(tmp_path):
    report = check_files([CASES / "foreign.spice"])
    assert [line for _, line, _ in report.problems] == [3, 4]


@pytest.mark.parametrize("model, nodes, passes", [
    ("sky130_fd_pr__res_high_po", "a b sub", True),
    ("sky130_fd_pr__res_high_po_0p35", "a b sub", True),
    ("sky130_fd_pr__res_xhigh_po_5p73", "a b sub", True),
    ("sky130_fd_pr__cap_mim_m3_1", "a b", True),
    ("sky130_fd_pr__cap_mim_m3_1", "a b sub", False),
    ("sky130_fd_pr__res_generic_po", "a b", False),
    ("sky130_fd_pr__cap_mim_m3_2", "a b", False),
])
def test_passives(tmp_path, model, nodes, passes):
    assert check_files([netlist(tmp_path, f"X1 {nodes} {model} l=5")]).passed is passes


IDEAL_CARDS = [
    "R1 a b 1k", "C1 a b 1p", "L1 a b 1n", "V1 a 0 1.5", "I1 a 0 1u",
    "E1 a 0 b 0 2", "F1 a 0 V1 2", "G1 a 0 b 0 1m", "H1 a 0 V1 1k", "B1 a 0 V=v(b)",
    "K1 L1 L2 0.9", "S1 a b c 0 sw", "W1 a b V1 sw", "T1 a 0 b 0 z0=50 td=1n", "A1 a b inverter",
]


@pytest.mark.parametrize("card", IDEAL_CARDS, ids=[card[0] for card in IDEAL_CARDS])
def test_ideal_element_in_schematic(tmp_path, card):
    report = check_files([netlist(tmp_path, nfet("w=1 l=0.35"), card)])
    assert [line for _, line, _ in report.problems] == [2]
    assert "ideal" in messages(report)[0]


@pytest.mark.parametrize("card", IDEAL_CARDS[2:], ids=[card[0] for card in IDEAL_CARDS[2:]])
def test_ideal_element_in_extracted(tmp_path, card):
    assert not check_files([netlist(tmp_path, nfet("w=1 l=0.35"), card)], extracted=True).passed


def test_extracted_resistor_with_model_fails(tmp_path):
    card = "R1 a b sky130_fd_pr__res_generic_po w=1 l=1"
    assert not check_files([netlist(tmp_path, nfet("w=1 l=0.35"), card)], extracted=True).passed


def test_extracted_allows_parasitics():
    report = check_files([CASES / "clean_extracted.spice"], extracted=True)
    assert report.passed, messages(report)
    assert report.devices == 2


def test_extracted_parasitics_fail_as_schematic():
    assert len(check_files([CASES / "clean_extracted.spice"]).problems) == 3


def test_extracted_source_fails():
    report = check_files([CASES / "extracted_source.spice"], extracted=True)
    assert [line for _, line, _ in report.problems] == [6]


def test_other_device_letters_fail(tmp_path):
    assert not check_files([netlist(tmp_path, "D1 a b sky130_fd_pr__diode_pw2nd_05v5")]).passed


# hierarchy

def test_multiplier_on_own_subcircuit():
    report = check_files([CASES / "own_multiplier.spice"])
    assert [line for _, line, _ in report.problems] == [6]
    assert "m=" in messages(report)[0]


def test_multiplier_on_kit_device_passes(tmp_path):
    assert check_files([netlist(tmp_path, nfet("w=1 l=0.35 m=2"))]).passed


def test_subcircuit_from_another_file():
    assert check_files([CASES / "top.spice", CASES / "unit.spice"]).passed
    assert not check_files([CASES / "top.spice"]).passed


def test_own_subcircuit_node_count(tmp_path):
    path = netlist(tmp_path, ".subckt unit a b", nfet("w=1 l=0.35").replace("d g s b", "a b a a"), ".ends",
                   "X1 a b c unit")
    assert not check_files([path]).passed


def test_subcircuit_with_kit_name(tmp_path):
    path = netlist(tmp_path, ".subckt sky130_fd_pr__nfet_01v8_lvt d g s b", "M1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35",
                   ".ends")
    assert not check_files([path]).passed


def test_subcircuit_defined_twice(tmp_path):
    assert not check_files([CASES / "unit.spice", CASES / "unit.spice"]).passed


# reading

def test_clean_schematic():
    report = check_files([CASES / "clean_schematic.spice"])
    assert report.passed, messages(report)
    assert (report.files, report.devices) == (1, 8)


def test_continuation_line_is_read(tmp_path):
    path = netlist(tmp_path, "X0 d g s b sky130_fd_pr__nfet_01v8_lvt", "* between", "+ w=0.41", "+ l=0.35")
    assert [line for _, line, _ in check_files([path]).problems] == [1]


def test_inline_comments_are_dropped(tmp_path):
    path = netlist(tmp_path, "X0 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ; w=0.1", "$ V1 a 0 1")
    assert check_files([path]).passed


def test_missing_file(tmp_path):
    report = check_files([tmp_path / "absent.spice"])
    assert not report.passed and report.unread == 1


def test_empty_file():
    report = check_files([CASES / "empty.spice"])
    assert messages(report) == ["file is empty"]


def test_file_without_devices():
    assert messages(check_files([CASES / "comments_only.spice"])) == ["no device in file"]


def test_garbled_line():
    report = check_files([CASES / "garbled.spice"])
    assert [line for _, line, _ in report.problems] == [4]


@pytest.mark.parametrize("cards", [
    ["+ w=1"],
    [nfet("w=1 l=0.35"), ".ends"],
    [".subckt cell a", nfet("w=1 l=0.35")],
    [".subckt", nfet("w=1 l=0.35")],
    [nfet("w=1 l=0.35"), ".tran 1n 1u"],
    [nfet("w={1 l=0.35")],
    [nfet("w=1 l=0.35 extra")],
    ["M1 d g s sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35"],
    ["X1"],
], ids=["orphan_continuation", "stray_ends", "open_subckt", "nameless_subckt", "control", "brace",
        "node_after_parameters", "short_mos", "bare_instance"])
def test_malformed_netlist_fails(tmp_path, cards):
    assert not check_files([netlist(tmp_path, *cards)]).passed


def test_unknown_kit():
    report = check_files([CASES / "unit.spice"], kit="nokit")
    assert not report.passed
    assert "nokit" in messages(report)[0]


# command line

def test_command_line_passes(capsys):
    assert main([str(CASES / "top.spice"), str(CASES / "unit.spice")]) == 0
    assert capsys.readouterr().out.splitlines() == ["devices: 2 files, 3 devices, 0 problems"]


def test_command_line_extracted(capsys):
    assert main(["--extracted", str(CASES / "extracted_source.spice")]) == 1
    path = CASES / "extracted_source.spice"
    assert capsys.readouterr().out.splitlines() == [
        f"{path}:6: V1: ideal voltage source is not allowed",
        "devices: 1 files, 2 devices, 1 problems",
    ]


def test_command_line_unknown_kit(capsys):
    assert main(["--kit", "nokit", str(CASES / "unit.spice")]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "devices: 0 files, 0 devices, 1 problems"


def test_command_line_missing_file(capsys, tmp_path):
    assert main([str(CASES / "unit.spice"), str(tmp_path / "absent.spice")]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "devices: 1 files, 1 devices, 1 problems"


def test_module_entry_point():
    result = subprocess.run([sys.executable, "-m", "lugworm.checks.devices", "--kit", "nokit", "x.spice"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "unknown kit 'nokit'" in result.stdout


# The kit sets ".option scale=1.0u", so ngspice multiplies a suffixed or metre size by 1e-6
# once more and finds no model bin. The check reads such a size at face value and passes it.
@pytest.mark.parametrize("sizes", ["w=1u l=0.35u", "w=1e-06 l=3.5e-07"], ids=["suffix", "metres"])
def test_size_scaled_twice_by_the_kit_fails(tmp_path, sizes):
    report = check_files([netlist(tmp_path, nfet(sizes))])
    assert not report.passed
