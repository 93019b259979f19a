# southtile views and tests

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

.PHONY: all views test unit signoff views-commit clean check-patterns check-wiring

all: views

# write GDS, SPICE and LEF of every cell
views:
	$(PYTHON) -m southtile.build $(BUILD)

test: unit check-patterns check-wiring signoff

unit: views
	$(PYTHON) -m pytest -q tests

signoff: views
	$(SIGNOFF) run signoff/if_filter.toml

# compare the fingers drawn with each primitive's pattern
check-patterns: views
	$(PYTHON) -m southtile.checks.patterns $(BUILD)

# compare the drawn wiring of each pair of nets
check-wiring: views
	$(PYTHON) -m southtile.checks.wiring $(BUILD)

# refresh the committed SPICE and LEF views
views-commit: views
	cp $(BUILD)/spice/*.spice views/spice/
	cp $(BUILD)/lef/*.lef views/lef/

clean:
	rm -rf $(BUILD)
