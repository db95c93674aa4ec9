PYTHON3 ?= python3
PYTHON := .venv/bin/python
CI_CONFIGS := signoff/primitives.toml signoff/vaf_osc.toml

.PHONY: all check clean

all: .venv/stamp
	$(PYTHON) -m lugworm.build build
	$(PYTHON) -m lugworm.netlist build/spice

.venv/stamp: requirements.txt pyproject.toml
	$(PYTHON3) -m venv .venv
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-deps -e .
	touch $@

# Every step must exit 0. pytest's exit 5 (no tests collected) stops make like any other failure.
check: all
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m lugworm.checks.structure --gds-folder build/gds
	$(PYTHON) -m lugworm.sizing.ideal build/sizing/ideal
	$(PYTHON) -m lugworm.sizing.tc build/sizing/tc --card-tc
	signoff extract signoff/primitives.toml
	$(PYTHON) -m lugworm.checks.devices build/spice/*.spice cells/*.spice
	$(PYTHON) -m lugworm.checks.devices --extracted build/extracted/*.spice
	status=0; for config in $(CI_CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
