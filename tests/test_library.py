"""The library document's example run as written, and the package installed into the venv."""

import json
import os
import subprocess
import textwrap
from pathlib import Path

import klayout.db as kdb
import pytest

from lugworm import tech
from lugworm.checks import structure

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "library.rst"
VENV_PYTHON = ROOT / ".venv" / "bin" / "python"
DIRECTIVE = ".. code-block:: python"


def python_blocks(text):
    """Bodies of the document's Python code blocks, dedented."""
    blocks = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() != DIRECTIVE:
            continue
        body = []
        for following in lines[index + 1:]:
            if following.strip() and not following.startswith((" ", "\t")):
                break
            body.append(following)
        code = textwrap.dedent("\n".join(body)).strip()
        if code:
            blocks.append(code + "\n")
    return blocks


def example(text):
    blocks = python_blocks(text)
    if len(blocks) != 1:
        raise AssertionError(f"expected one '{DIRECTIVE}' block in {DOCUMENT.name}, found {len(blocks)}")
    return blocks[0]


def run(arguments, folder):
    # PYTHONPATH would let the repository in by another door than the installed package.
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    return subprocess.run([str(VENV_PYTHON), *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    folder = tmp_path_factory.mktemp("first_cell")
    (folder / "first_cell.py").write_text(example(DOCUMENT.read_text()))
    result = run(["first_cell.py"], folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder, result.stdout


# the example block

def test_a_document_without_the_block_fails():
    text = DOCUMENT.read_text()
    with pytest.raises(AssertionError, match="found 0"):
        example(text.replace(DIRECTIVE, ".. code-block:: text"))
    with pytest.raises(AssertionError, match="found 2"):
        example(text + f"\n{DIRECTIVE}\n\n   print('second')\n")


def test_an_empty_block_is_no_block():
    with pytest.raises(AssertionError, match="found 0"):
        example(f"Title\n=====\n\n{DIRECTIVE}\n\nText after it.\n")


def test_example_prints_a_clean_structure_check(made):
    folder, output = made
    assert output.splitlines()[-1] == "structure: 2 groups, 2 rings, 0 problems"
    assert sorted(path.name for path in (folder / "new_cells").iterdir()) == [
        "mirror_n_r4_l0p5.gds", "mirror_n_r4_l0p5.groups.json",
        "pair_n_w16_l0p5.gds", "pair_n_w16_l0p5.groups.json"]


def test_example_cells_pass_the_structure_check(made):
    folder, _ = made
    report = structure.check_files(sorted((folder / "new_cells").glob("*.groups.json")))
    assert report.problems == []
    assert (report.groups, report.rings) == (2, 2)


def gates(gds):
    """Width and height in nm of every gate (poly over diffusion) of a cell."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer("poly"))))
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer("diff"))))
    return [(gate.bbox().width(), gate.bbox().height()) for gate in (poly & diff).merged().each()]


@pytest.mark.parametrize("cell, units", [
    ("pair_n_w16_l0p5", {"A": 8, "B": 8}),
    ("mirror_n_r4_l0p5", {"D": 1, "O": 4}),
])
def test_example_cells_have_the_asked_size(made, cell, units):
    folder, _ = made
    (group,) = json.loads((folder / "new_cells" / f"{cell}.groups.json").read_text())["groups"]
    (row,) = group["rows"]
    assert group["fingers"] == 2
    assert {letter: row.count(letter) // group["fingers"] for letter in units} == units

    # every gate, dummies included, is one finger of L = 0.5 um and w = 1 um
    drawn = gates(folder / "new_cells" / f"{cell}.gds")
    assert len(drawn) == len(row)
    assert set(drawn) == {(500, 1000)}


# the installed package

def test_lugworm_imports_from_another_folder(tmp_path):
    result = run(["-c", "import lugworm; print(lugworm.__file__)"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert Path(result.stdout.strip()) == ROOT / "lugworm" / "__init__.py"


def test_a_failed_import_is_reported(tmp_path):
    result = run(["-c", "import lugworm_missing"], tmp_path)
    assert result.returncode != 0
    assert "ModuleNotFoundError" in result.stderr
