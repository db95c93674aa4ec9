"""The pair and mirror benches against known offsets and ratio errors, on the schematics, and
the plain form that signoff needs of every bench deck."""

import re
from pathlib import Path

import pytest

from lugworm import netlist, spice

ROOT = Path(__file__).resolve().parents[1]
PAIR_TAGS = ["n4", "n20", "n24", "p4", "p20", "p40"]
MIRROR_TAGS = ["n1", "n2", "n4", "p1", "p2", "p4"]
FIGURE = re.compile(r"^(\w+) = (\S*)\s*$")


def runnable(bench_text, folder, corner="tt"):
    """The bench with the kit's models and our schematics, which signoff would otherwise supply."""
    title, body = bench_text.split("\n", 1)
    loads = [f'.lib "{spice.library(AssertionError)}" {corner}']
    loads += [f'.include "{path}"' for path in netlist.write_all(folder / "spice")]
    return "\n".join([title, *loads, body])


def simulate(deck_text, folder):
    """The log of a run that exits 0 with no error line."""
    log = spice.run(folder, deck_text, AssertionError, 300, name="bench.sp")
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|Warning from checkvalid)", line)]
    assert not errors, "\n".join(errors)
    return log


def figures(log):
    found = {}
    for line in log.splitlines():
        if match := FIGURE.match(line):
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def with_known_offset(text, tag, volts):
    """Put an ideal source in series with the ina pin of one pair."""
    text, count = re.subn(rf"(?m)^X{tag} ina_{tag} ", f"X{tag} gate_{tag} ", text)
    assert count == 1, f"pair {tag} not found in the bench"
    return text.replace("\n.control", f"\nVknown_{tag} gate_{tag} ina_{tag} {volts}\n.control", 1)


def with_known_error(text, tag, share):
    """Add a current of share times the expected output to the output that Vsense reads."""
    amperes = f"{{{share}*ratio_{tag}*iin_{tag}}}"
    if tag.startswith("n"):
        extra = f"Iknown_{tag} out_{tag} 0 {amperes}"
    else:
        extra = f"Iknown_{tag} vdd out_{tag} {amperes}"
    assert re.search(rf"(?m)^X{tag} in_{tag} out_{tag} ", text), f"mirror {tag} not found in the bench"
    return text.replace("\n.control", f"\n.param ratio_{tag}={RATIOS[tag]}\n{extra}\n.control", 1)


RATIOS = {"n1": 1, "n2": 2, "n4": 4, "p1": 1, "p2": 2, "p4": 4}
CURRENTS = ["i2u5", "i5u", "i10u", "i20u"]


def test_bench_cells_match_the_library():
    from lugworm.cells import MIRRORS, PAIRS

    pair = (ROOT / "benches/pair.sp").read_text()
    mirror = (ROOT / "benches/mirror.sp").read_text()
    assert sorted(re.findall(r"(?m)^X\w+ .* (pair_\w+)$", pair)) == sorted(PAIRS)
    assert sorted(re.findall(r"(?m)^X\w+ .* (mirror_\w+)$", mirror)) == sorted(MIRRORS)

    # the control section's ratios and the input currents must follow the cells
    ratios = dict(re.findall(r"(?m)^let ratio_(\w+) = (\S+)$", mirror))
    inputs = dict(re.findall(r"iin_(\w+)=\{(\d*)\*?iunit\}", mirror))
    for tag, name in zip(MIRROR_TAGS, re.findall(r"(?m)^X\w+ .* (mirror_\w+)$", mirror)):
        params = MIRRORS[name]
        assert float(ratios[tag]) == params["out_units"] / params["diode_units"] == RATIOS[tag], name
        assert int(inputs[tag] or 1) == params["diode_units"], name


@pytest.mark.parametrize("first, second", [("1m", "2m"), ("-2m", "1m")])
def test_pair_reads_known_offset(tmp_path, first, second):
    text = (ROOT / "benches/pair.sp").read_text()
    text = with_known_offset(text, "n4", first)
    text = with_known_offset(text, "p40", second)
    found = figures(simulate(runnable(text, tmp_path), tmp_path))

    # A source that lifts the ina pin by 1 mV is balanced by v(ina)-v(inb) = -1 mV.
    expected = {"n4": -float(first[:-1]), "p40": -float(second[:-1])}
    assert len(found["offset_mv"]) == 1
    assert found["offset_mv"][0] == pytest.approx(2.0, rel=0.05)
    for tag in PAIR_TAGS:
        signed = found[f"offset_signed_mv_{tag}"]
        assert len(signed) == 1
        assert signed[0] == pytest.approx(expected.get(tag, 0.0), abs=0.05), tag


@pytest.mark.parametrize("first, second", [(0.01, -0.02), (-0.02, 0.01)])
def test_mirror_reads_known_error(tmp_path, first, second):
    text = (ROOT / "benches/mirror.sp").read_text()
    text = with_known_error(text, "n2", first)
    text = with_known_error(text, "p4", second)
    found = figures(simulate(runnable(text, tmp_path), tmp_path))

    expected = {"n2": 100 * first, "p4": 100 * second}
    assert len(found["error_pct"]) == 1
    assert found["error_pct"][0] == pytest.approx(2.0, rel=0.05)
    for current in CURRENTS:
        for tag in MIRROR_TAGS:
            signed = found[f"error_signed_pct_{current}_{tag}"]
            assert len(signed) == 1
            assert signed[0] == pytest.approx(expected.get(tag, 0.0), abs=0.05), (current, tag)


def test_figures_refuse_garbled_values():
    with pytest.raises(ValueError):
        figures("offset_mv = \n")
    with pytest.raises(ValueError):
        figures("offset_mv = 1.2.3\n")
    assert figures("pair n4: tail 0.2 V\noffset_mv = 0.5\n") == {"offset_mv": [0.5]}


@pytest.mark.parametrize("deck, cells", [("loop.sp", {"ota_pin": 4, "ota_nin": 4, "comp_nin": 4, "comp_pin": 4}),
                                         ("offset.sp", {"ota_pin": 2, "ota_nin": 2}),
                                         ("comp.sp", {"comp_nin": 5, "comp_pin": 5})])
def test_deck_names_its_cells_and_no_models(deck, cells):
    text = (ROOT / "benches" / deck).read_text()
    assert text.split("\n", 1)[0].strip()
    for cell, count in cells.items():
        assert len(re.findall(rf"(?m)^X\w+ .* {cell}$", text)) == count, cell
    assert not re.search(r"(?im)^\s*\.(lib|include|inc|model|temp)\b", text)
    assert re.search(r"(?m)^Vdd vdd 0 \{vdd\}$", text)


# the comp bench on ideal stand-ins: a comparator with a known delay, one whose out starts
# low, and one whose out never comes back
def stand_in(name, sense, delay="2n", stuck=False):
    """An ideal comparator behind an ideal delay line, out high while sense is the higher input."""
    high, low = ("inp", "inm") if sense == "inp" else ("inm", "inp")
    drive = f"{{vdd}}*(0.5 + 0.5*tanh((v({high}) - v({low}))/1m))"
    if stuck:
        drive = f"{drive}*u(7n - time)"
    # out high while en is low
    drive = f"({{vdd}} - ({{vdd}} - {drive})*v(en)/{{vdd}})"
    return f""".subckt {name} inp inm out vdd vss en
Bdrive line 0 v = 2*{drive}
Rsource line near 50
Tdelay near 0 far 0 z0=50 td={delay}
Rload far 0 50
Bout out 0 v = v(far)
.ends {name}"""


def comp_bench(tmp_path, nin, pin):
    title, body = (ROOT / "benches/comp.sp").read_text().split("\n", 1)
    return figures(simulate("\n".join([title, nin, pin, body]), tmp_path))


def test_comp_bench_reads_a_known_delay_and_recovery(tmp_path):
    found = comp_bench(tmp_path, stand_in("comp_nin", "inp"), stand_in("comp_pin", "inm"))
    for name in ("delay_nin_ns", "delay_pin_ns"):
        assert found[name] == pytest.approx([2.0] * 3, abs=0.05), name
    for name in ("recover_nin_ns", "recover_pin_ns"):
        assert found[name] == pytest.approx([2.0], abs=0.1), name
    assert found["reset_ok"] == [1.0, 1.0]


def test_comp_bench_fails_an_early_and_a_stuck_comparator(tmp_path):
    found = comp_bench(tmp_path, stand_in("comp_nin", "inm"), stand_in("comp_pin", "inm", stuck=True))
    assert min(found["delay_nin_ns"]) > 20
    assert max(found["delay_pin_ns"]) < 3 and found["recover_pin_ns"][0] > 15
    assert found["reset_ok"][0] == 0.0
