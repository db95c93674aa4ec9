"""One ngspice batch run in a folder of its own."""

import os
import shutil
import subprocess
from pathlib import Path

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"  # for the kit's models


def library(error, name=LIBRARY):
    """The kit's model library under $PDK_ROOT; a missing one raises error."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set")
    path = Path(root, name)
    if not path.is_file():
        raise error(f"no model library at {path}")
    return path


def run(folder, deck, error, timeout, name="deck.sp", init=KIT, env=None):
    """Writes the deck, a .spiceinit and run.log into folder; returns the log.

    A missing ngspice, a time-out or a non-zero exit raises error.
    """
    if shutil.which("ngspice") is None:
        raise error("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / name).write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1", **(env or {}))
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise error(f"ngspice ran past {timeout} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise error(f"ngspice exited with {result.returncode} in {folder}:\n{log[-2000:]}")
    return log
