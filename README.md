# lugworm-cells

lugworm-cells is a Python library of laygo2 template-and-grid layout primitives for SkyWater 130 (the sky130A PDK). Each primitive is generated from a few parameters: a common-centroid differential pair with dummies, a current mirror with the diode at the centre, an interleaved resistor array, a MiM unit-capacitor array, and N-well and P-tap guard rings. The block that proves the library is `vaf_osc`, a 32 MHz voltage-averaging-feedback relaxation oscillator, which is carried from its sizing equations to extracted sign-off. It is followed by `cdac6`, a 6-bit MiM capacitor DAC built from the same unit capacitor.

## Set-up

On a fresh machine, two commands are needed:

```
make
make check
```

`make` creates a virtual environment in `.venv` from the pinned `requirements.txt` (with `python3 -m venv`, Python 3.11) and builds every layout into `build/gds` and every schematic netlist into `build/spice`. `make check` then runs, and needs each to exit 0:

| Step | What it checks |
|---|---|
| `pytest` | unit tests of the generators, the sizing code and our own checks |
| `python -m lugworm.checks.structure` | guard rings and their tap contacts, dummies, common centroids, units drawn alike and the MiM top-plate wiring in every matched group |
| `python -m lugworm.sizing.ideal` | the period solver against the ideal-element benches |
| `python -m lugworm.sizing.tc --card-tc` | the resistor TC ratio against a second simulation of the composed resistor |
| `python -m lugworm.checks.devices` | device kinds and sizes in every schematic and extracted netlist |
| `signoff run` | each configuration in CI: `signoff/primitives.toml` and `signoff/vaf_osc.toml` |

`make` also installs the package into `.venv` in editable mode, so a script outside the repository can import `lugworm` when it is run with `.venv/bin/python`. To draw a cell of your own, start from [A designer's first cell](doc/library.rst), which lists the generator parameters and works through an example.

`make clean` removes `build/`.

laygo2's own GDS writer needs gdspy, which we do not install. Our export goes through `klayout.db` instead.

## Tools

These tools are not installed by `make` and must be on PATH. The kit must be at `$PDK_ROOT/sky130A`.

| Tool | Used for | Version on our machines |
|---|---|---|
| magic | DRC and parasitic extraction | 8.3.629 |
| netgen | LVS | 1.5.321 |
| klayout | KLayout DRC and viewing layouts (the Python module comes from `make`) | 0.30.8 |
| ngspice | testbenches | 45 |
| signoff | the sign-off command, which runs DRC, LVS, extraction and the benches against the limits | 1.6c |

A configuration is signed off only by a run whose last line is `SIGNOFF PASS`. A run that ends in `SIGNOFF OPEN` also exits 0, because everything that failed is listed in `signoff/pending`, the list of what is still open. CI prints that list at the end of every run.

`signoff/comparators.toml` is a working configuration for the two comparators, not a CI configuration. It ends in `SIGNOFF FAIL` while they miss rows of their own, and both cells stay in `signoff/pending` until they meet them (see the comparator notes). The oscillator configurations already load the OTAs with both drawn comparators.

CI also prints `tests/misses.txt`, which lists failing test cases of our own by pytest node ID, each with its reason. These cases stay in and run as strict xfail, so they do not fail CI, but a listed case that starts to pass does, and so does a row naming a test that no longer exists.

## Layout

| Folder | Contains |
|---|---|
| `lugworm/` | the Python package: `tech/` (layers, grids, templates), `primitives/`, `blocks/`, `sizing/`, `checks/`, GDS export and netlists |
| `benches/` | ngspice testbenches for sign-off and sizing |
| `cells/` | hand-written schematics, except the comparators, generated finger by finger by `python -m lugworm.blocks.comparator` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design notes, the design review and the changes to the plan |
| `tests/` | pytest tests, with their inputs in `cases/` and deliberate-bug patches in `faults/` |

The symbol, LEF and Verilog views will go in `views/` once they are built.
