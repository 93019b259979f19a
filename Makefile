# southtile views and tests

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

.PHONY: all views test unit signoff views-commit clean

all: views

# write GDS, SPICE and LEF of every cell
views:
	$(PYTHON) -m southtile.build $(BUILD)

test: unit signoff

unit: views
	$(PYTHON) -m pytest -q tests

signoff: views
	$(SIGNOFF) run signoff/if_filter.toml

# refresh the committed SPICE and LEF views
views-commit: views
	cp $(BUILD)/spice/*.spice views/spice/
	cp $(BUILD)/lef/*.lef views/lef/

clean:
	rm -rf $(BUILD)
