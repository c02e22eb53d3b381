# bhiquad builds

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
BUILD := build/tiles
TILES := mirror_pfet mirror_nfet pair_nfet pair_pfet caps_8p8
SOURCES := $(shell find bhiquad -name '*.py') pyproject.toml

# Matched transistor tiles that must lie inside their guard rings
RING_TILES := mirror_pfet mirror_nfet pair_nfet pair_pfet

.PHONY: all setup gds views demo test signoff clean study sizing

all: gds

# Install the package, klayout and pytest into a local virtual environment
setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

BLOCKS_DIR := build/blocks
BLOCKS := mo_ota

NETLISTS := servo

gds: $(TILES:%=$(BUILD)/%.gds) $(BLOCKS:%=$(BLOCKS_DIR)/%.gds) $(NETLISTS:%=$(BLOCKS_DIR)/%.spice)

# The servo has no layout yet, only its netlist
$(BLOCKS_DIR)/servo.spice: $(SOURCES) | setup
	$(PY) -m bhiquad.cli build servo --cs 600p --ib 1.7n --name servo --out $(BLOCKS_DIR)

$(BLOCKS_DIR)/mo_ota.gds: $(SOURCES) | setup
	$(PY) -m bhiquad.cli build mo-ota --outputs +2,-2 --ib 20n --name mo_ota --out $(BLOCKS_DIR)

$(BUILD)/mirror_pfet.gds: $(SOURCES) | setup
	$(PY) -m bhiquad.cli tile mirror --dev pfet_01v8_lvt --w 2 --l 2 --ratio 1:1:1:1 --dummies 1 --ring nwell --name mirror_pfet --out $(BUILD)

$(BUILD)/mirror_nfet.gds: $(SOURCES) | setup
	$(PY) -m bhiquad.cli tile mirror --dev nfet_01v8_lvt --w 2 --l 2 --ratio 1:1:1:1 --dummies 1 --ring psub --name mirror_nfet --out $(BUILD)

$(BUILD)/pair_nfet.gds: $(SOURCES) | setup
	$(PY) -m bhiquad.cli tile pair --dev nfet_01v8_lvt --w 4 --l 2 --pattern ABBA/BAAB --dummies 1 --ring psub --name pair_nfet --out $(BUILD)

$(BUILD)/pair_pfet.gds: $(SOURCES) | setup
	$(PY) -m bhiquad.cli tile pair --dev pfet_01v8_lvt --w 4 --l 2 --pattern ABBA/BAAB --dummies 1 --ring nwell --name pair_pfet --out $(BUILD)

$(BUILD)/caps_8p8.gds: $(SOURCES) | setup
	$(PY) -m bhiquad.cli tile caps --unit cap_mim_m3_1:10x10 --count 8+8 --centroid --dummies 1 --name caps_8p8 --out $(BUILD)

# Refresh the committed views from a fresh build
views: gds
	for tile in $(TILES); do cp $(BUILD)/$$tile.spice $(BUILD)/$$tile.lef views/; done
	for block in $(BLOCKS); do cp $(BLOCKS_DIR)/$$block.spice $(BLOCKS_DIR)/$$block.lef views/; done

# The demo block, as a new user would draw it
demo: setup
	mkdir -p build/demo
	cd build/demo && ../../$(VENV)/bin/bhiquad tile mirror --dev pfet_01v8_lvt --w 2 --l 2 --ratio 1:1:1:1 --dummies 1 --ring nwell

test: setup
	$(PY) -m pytest -q -rx

signoff: gds
	for config in signoff/tiles.toml signoff/mo_ota.toml signoff/biquad.toml; do signoff run $$config || exit 1; done

# Check the guard rings of the matched tiles
.PHONY: check-ring
check-ring: $(RING_TILES:%=$(BUILD)/%.gds) $(BLOCKS:%=$(BLOCKS_DIR)/%.gds)
	$(PY) -m bhiquad.cli check ring $^

# The behavioural study of the biquad: prints its figures, checks and misses
study:
	python3 benches/biquad_model/run_study.py

# The demo sizing of the biquad, which fails when a check of the sizing fails
sizing: setup
	$(VENV)/bin/bhiquad build biquad --f0 5k --c 5p --qbias 20n --inputs 3 --dry-run

clean:
	rm -rf build
