"""Matched groups of a generated cell, written beside its GDS for the structure check.

A group names its members by the net that identifies each one in the top cell (the gate net
of a MOS unit, the end net of a resistor branch, the top-plate net of a capacitor group),
the order of units along each row, and the nets of its dummies. Coordinates are in nm.
"""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

KINDS = ("mos", "res", "cap")
RINGS = ("ptap", "ntap")


@dataclass
class Group:
    name: str
    kind: str
    ring: str
    members: dict  # unit letter: net
    rows: list  # unit letters along each row, dummies as "-"
    dummies: list  # nets of the dummy units
    region: list  # [x0, y0, x1, y1] holding every unit and dummy
    fingers: int = 1  # gates or bodies per unit
    extra: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"unknown group kind {self.kind!r}")
        if self.ring not in RINGS:
            raise ValueError(f"unknown ring {self.ring!r}")
        letters = set("".join(self.rows)) - {"-"}
        if letters != set(self.members):
            raise ValueError(f"rows use {sorted(letters)} but members are {sorted(self.members)}")


def write(path, cell, groups):
    path = Path(path)
    path.write_text(json.dumps({"cell": cell, "groups": [asdict(group) for group in groups]},
                               indent=1) + "\n")
    return path


def read(path):
    data = json.loads(Path(path).read_text())
    return data["cell"], [Group(**group) for group in data["groups"]]
