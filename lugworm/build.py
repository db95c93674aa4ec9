"""Build every layout into GDS."""

import argparse
import sys
from pathlib import Path

from lugworm import cells, groups
from lugworm.blocks import comparator, demo_ota5, ota
from lugworm.export import write_gds
from lugworm.primitives import caparray, mirror, pair, resarray, rings


def designs():
    for name, params in cells.PAIRS.items():
        yield name, pair.layout(name, **params)
    for name, params in cells.MIRRORS.items():
        yield name, mirror.layout(name, **params)
    for name, params in cells.RINGS.items():
        yield name, rings.layout(name, **params)
    for name, params in cells.RESARRAYS.items():
        yield name, resarray.layout(name, **params)
    for name, params in cells.CAPARRAYS.items():
        yield name, caparray.layout(name, **params)
    yield demo_ota5.NAME, demo_ota5.layout()
    yield "ota_pin", ota.layout_pin()
    yield "ota_nin", ota.layout_nin()
    yield "comp_nin", comparator.layout_nin()
    yield "comp_pin", comparator.layout_pin()


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python -m lugworm.build",
        description="Writes every layout and its matched groups into FOLDER/gds.")
    parser.add_argument("folder", nargs="?", default="build", type=Path, metavar="FOLDER",
                        help="build folder (default: build)")
    out = parser.parse_args(arguments).folder
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for name, design in designs():
        write_gds(design, out / "gds" / f"{name}.gds")
        groups.write(out / "gds" / f"{name}.groups.json", name, design.params["groups"])
        print(f"{name}: {design.params['width'] / 1000:.2f} x {design.params['height'] / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
