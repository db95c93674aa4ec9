"""The pair bench's post script: wiring capacitance balance read from cells.spice."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "pair_caps.py"
CASES = Path(__file__).with_name("cases") / "pair_caps"
FIGURE = re.compile(r"^(\w+) = (\S*)\s*$")
FEMTO = 1e-15

_spec = importlib.util.spec_from_file_location("pair_caps", SCRIPT)
pair_caps = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pair_caps)


def cells_folder(tmp_path, *cases):
    text = "\n".join((CASES / case).read_text() for case in cases)
    (tmp_path / "cells.spice").write_text(text)
    return tmp_path


def run(folder):
    environment = {key: item for key, item in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def printed(stdout):
    found = {}
    for line in stdout.splitlines():
        if match := FIGURE.match(line):
            found.setdefault(match[1], []).append(float(match[2]))
    return found


# hand calculation

def test_figures_match_hand_calculation(tmp_path):
    results, worst = pair_caps.figures(cells_folder(tmp_path, "hand.spice") / "cells.spice")
    assert list(results) == ["pair_hand"]
    result = results["pair_hand"]

    # outa's two pieces to bulk, to outb, to tail and to ina; its 7 fF between its own pieces is left out
    outa = 1 + 2 + 0.5 + 0.75 + 0.2
    outb = 0.5 + 2.5 + 0.25
    ina = 3 + 0.2 + 0.3
    inb = 1.5 + 0.3 + 1.2
    outa_tail, outb_tail = 0.75, 0.25
    expected = {"outa": outa, "outb": outb, "ina": ina, "inb": inb}
    for node, femtofarads in expected.items():
        assert result["totals"][node] / FEMTO == pytest.approx(femtofarads, rel=1e-9), node
    assert result["couplings"]["outa"] / FEMTO == pytest.approx(outa_tail, rel=1e-9)
    assert result["couplings"]["outb"] / FEMTO == pytest.approx(outb_tail, rel=1e-9)

    output_mean = (outa + outb) / 2
    assert result["out"] == pytest.approx(100 * (outa - outb) / output_mean, rel=1e-9)
    assert result["in"] == pytest.approx(100 * (ina - inb) / ((ina + inb) / 2), rel=1e-9)
    assert result["tail"] == pytest.approx(100 * (outa_tail - outb_tail) / output_mean, rel=1e-9)
    assert result["out"] == pytest.approx(31.1688, abs=1e-4)
    assert result["in"] == pytest.approx(15.3846, abs=1e-4)
    assert result["tail"] == pytest.approx(12.9870, abs=1e-4)
    assert worst[1:] == ("pair_hand", "out")


def test_script_prints_hand_figures(tmp_path):
    done = run(cells_folder(tmp_path, "hand.spice"))
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found == {
        "cap_out_pct_pair_hand": [31.1688],
        "cap_in_pct_pair_hand": [15.3846],
        "cap_tail_pct_pair_hand": [12.987],
        "cap_imbalance_pct": [31.1688],
    }
    assert "pair caps pair_hand: outa 4.450, outb 3.250, ina 3.500, inb 3.000" in done.stdout
    assert "worst cap imbalance: pair_hand output" in done.stdout


# balance and sign

def test_balanced_pair_gives_zero(tmp_path):
    results, worst = pair_caps.figures(cells_folder(tmp_path, "balanced.spice") / "cells.spice")
    result = results["pair_balanced"]
    assert result["totals"]["outa"] > 0 and result["couplings"]["outa"] > 0
    for kind in pair_caps.KINDS:
        assert result[kind] == pytest.approx(0, abs=1e-9)
    assert worst[0] == pytest.approx(0, abs=1e-9)

    done = run(cells_folder(tmp_path, "balanced.spice"))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["cap_imbalance_pct"] == [0]
    assert "-0.0000" not in done.stdout


def test_swapped_sides_flip_the_sign(tmp_path):
    a_folder, b_folder = tmp_path / "a", tmp_path / "b"
    a_folder.mkdir()
    b_folder.mkdir()
    a_larger = pair_caps.figures(cells_folder(a_folder, "a_larger.spice") / "cells.spice")[0]["pair_skewed"]
    b_larger = pair_caps.figures(cells_folder(b_folder, "b_larger.spice") / "cells.spice")[0]["pair_skewed"]
    assert a_larger["out"] == pytest.approx(100 * 3 / 10.5, rel=1e-9)
    assert a_larger["in"] == pytest.approx(40, rel=1e-9)
    assert a_larger["tail"] == pytest.approx(100 * 1.5 / 10.5, rel=1e-9)
    for kind in pair_caps.KINDS:
        assert b_larger[kind] == pytest.approx(-a_larger[kind], rel=1e-9)

    a_printed, b_printed = printed(run(a_folder).stdout), printed(run(b_folder).stdout)
    for kind in pair_caps.KINDS:
        name = f"cap_{kind}_pct_pair_skewed"
        assert a_printed[name][0] > 0 and b_printed[name] == [-a_printed[name][0]]
    assert a_printed["cap_imbalance_pct"] == b_printed["cap_imbalance_pct"] == [40]


# worst of all cells and kinds

@pytest.mark.parametrize("case, cell, kind, magnitude", [
    ("worst_out.spice", "pair_worst_out", "out", 40),
    ("worst_in.spice", "pair_worst_in", "in", 30),
    ("worst_tail.spice", "pair_worst_tail", "tail", 20),
])
def test_worst_kind_is_chosen(tmp_path, case, cell, kind, magnitude):
    results, worst = pair_caps.figures(cells_folder(tmp_path, case) / "cells.spice")
    others = [abs(results[cell][other]) for other in pair_caps.KINDS if other != kind]
    assert all(0 < other < magnitude for other in others)
    assert worst[1:] == (cell, kind)
    assert worst[0] == pytest.approx(magnitude, rel=1e-9)


@pytest.mark.parametrize("cases, cell, magnitude", [
    (("worst_out.spice", "worst_in.spice"), "pair_worst_out", 40),
    (("worst_in.spice", "worst_out.spice"), "pair_worst_out", 40),
    (("worst_in.spice", "worst_tail.spice"), "pair_worst_in", 30),
    (("worst_tail.spice", "worst_in.spice"), "pair_worst_in", 30),
])
def test_worst_cell_does_not_depend_on_order(tmp_path, cases, cell, magnitude):
    done = run(cells_folder(tmp_path, *cases))
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found["cap_imbalance_pct"] == [magnitude]
    assert len([name for name in found if name.startswith("cap_out_pct_")]) == 2
    assert re.search(rf"(?m)^worst cap imbalance: {cell} ", done.stdout)


def test_each_cell_prints_one_readable_line(tmp_path):
    done = run(cells_folder(tmp_path, "worst_out.spice", "worst_in.spice", "worst_tail.spice"))
    assert done.returncode == 0, done.stderr
    readable = [line for line in done.stdout.splitlines() if line.startswith("pair caps ")]
    assert len(readable) == 3
    assert not any(FIGURE.match(line) for line in readable)
    assert printed(done.stdout)["cap_imbalance_pct"] == [40]


# values

@pytest.mark.parametrize("text, farads", [
    ("1.03347e-15", 1.03347e-15), ("1.2f", 1.2e-15), ("1.2fF", 1.2e-15), ("0.5p", 0.5e-12),
    ("3", 3.0), ("2MEG", 2e6), (".5f", 0.5e-15),
])
def test_values_with_and_without_scale(text, farads):
    assert pair_caps.value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1.0q", "1e-15x", "", "f"])
def test_garbled_values_are_refused(text):
    with pytest.raises(pair_caps.CapError):
        pair_caps.value(text)


# failures

@pytest.mark.parametrize("case, message", [
    ("no_pair.spice", "no subcircuit with the ports ina inb outa outb tail bulk"),
    ("no_value.spice", r"cells.spice:3: expected 'C<name> <node> <node> <value>'"),
    ("bad_value.spice", r"cells.spice:3: '1.0q' has an unknown scale"),
    ("no_capacitance.spice", "pair_no_capacitance: no capacitance on inb"),
])
def test_bad_netlists_fail(tmp_path, case, message):
    done = run(cells_folder(tmp_path, case))
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


def test_negative_capacitance_fails():
    text = ".subckt pair_negative ina inb outa outb tail bulk\nC0 outa bulk -1f\n.ends\n"
    with pytest.raises(pair_caps.CapError, match="cells.spice:2: negative capacitance"):
        pair_caps.pair_capacitors(text)


def test_missing_file_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "cells.spice not found" in done.stderr
    assert done.stdout == ""


def test_unset_folder_fails():
    done = run(None)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr
    assert done.stdout == ""


def test_main_returns_non_zero(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(cells_folder(tmp_path, "no_capacitance.spice")))
    assert pair_caps.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no capacitance on inb" in captured.err
