"""Command line of the layout build."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from lugworm import build, cells
from lugworm.primitives import rings

ROOT = Path(__file__).resolve().parents[1]


def command(folder, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "lugworm.build", *arguments], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=120)


@pytest.fixture
def one_ring(monkeypatch):
    """The build cut down to one small cell."""
    name = "ring_p_4x4"
    monkeypatch.setattr(build, "designs", lambda: iter([(name, rings.layout(name, **cells.RINGS[name]))]))
    return name


@pytest.mark.parametrize("option", ["--help", "-h"])
def test_help_prints_usage_and_writes_nothing(tmp_path, option):
    result = command(tmp_path, option)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("usage: python -m lugworm.build [-h] [FOLDER]")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("arguments, message", [
    (["--gds"], "unrecognized arguments: --gds"),
    (["-x"], "unrecognized arguments: -x"),
    (["one", "two"], "unrecognized arguments: two"),
])
def test_unknown_option_or_second_folder_fails(tmp_path, arguments, message):
    result = command(tmp_path, *arguments)
    assert result.returncode == 2
    assert message in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_folder_defaults_to_build(tmp_path, monkeypatch, one_ring):
    monkeypatch.chdir(tmp_path)
    assert build.main([]) == 0
    assert sorted(path.name for path in (tmp_path / "build" / "gds").iterdir()) == [
        f"{one_ring}.gds", f"{one_ring}.groups.json"]


def test_folder_given(tmp_path, one_ring):
    assert build.main([str(tmp_path / "elsewhere")]) == 0
    assert (tmp_path / "elsewhere" / "gds" / f"{one_ring}.gds").is_file()
    assert not (tmp_path / "build").exists()
