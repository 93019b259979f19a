# southtile views and tests

VENV ?= .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
BUILD := build

.PHONY: all views test unit signoff views-commit clean check-patterns check-wiring check-rings check-design study

all: views

# local environment with the package and its test dependencies. pip skips byte-compiling, which took
# 16 s of the install, and Python compiles only the modules that the tests import.
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-compile --editable ".[test]"
	touch $@

# write GDS, SPICE and LEF of every cell
views: $(VENV)/installed
	$(PYTHON) -m southtile.build $(BUILD)

# The unit tests run the whole design check once, lcapy and S3 on the extracted OTA and bank, so make
# test leaves check-design out
test: unit check-patterns check-wiring check-rings signoff

# spread the unit tests over the cores that this process may use
unit: views
	$(PYTHON) -m pytest -q -rx -n $(shell nproc) --dist loadgroup tests

signoff: views
	$(SIGNOFF) run signoff/if_filter.toml

# compare the design code's poles, Q and figures with an lcapy model, and S3 with ngspice on the
# extracted OTA and trim bank
check-design: views
	$(PYTHON) -m southtile.design.lcapy_check

# trimmed cascade with one-pole OTAs over the OTA's spread
study: $(VENV)/installed
	$(PYTHON) -m southtile.design.study

# compare the fingers drawn with each primitive's pattern
check-patterns: views
	$(PYTHON) -m southtile.checks.patterns $(BUILD)

# compare the drawn wiring of each pair of nets
check-wiring: views
	$(PYTHON) -m southtile.checks.wiring $(BUILD)

# require a closed, contacted tap ring of the right kind around every gate
check-rings: views
	$(PYTHON) -m southtile.checks.rings $(BUILD)

# refresh the committed SPICE and LEF views
views-commit: views
	cp $(BUILD)/spice/*.spice views/spice/
	cp $(BUILD)/lef/*.lef views/lef/

clean:
	rm -rf $(BUILD)
