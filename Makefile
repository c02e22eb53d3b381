# bhiquad builds

PYTHON ?= python3
BUILD := build/tiles
TILES := mirror_pfet mirror_nfet

.PHONY: all gds views demo test signoff clean

all: gds

gds: $(TILES:%=$(BUILD)/%.gds)

$(BUILD)/mirror_pfet.gds: $(shell find bhiquad -name '*.py')
	$(PYTHON) -m bhiquad.cli tile mirror --dev pfet_01v8_lvt --w 2 --l 2 --ratio 1:1:1:1 --dummies 1 --ring nwell --name mirror_pfet --out $(BUILD)

$(BUILD)/mirror_nfet.gds: $(shell find bhiquad -name '*.py')
	$(PYTHON) -m bhiquad.cli tile mirror --dev nfet_01v8_lvt --w 2 --l 2 --ratio 1:1:1:1 --dummies 1 --ring psub --name mirror_nfet --out $(BUILD)

# Refresh the committed views from a fresh build
views: gds
	for tile in $(TILES); do cp $(BUILD)/$$tile.spice $(BUILD)/$$tile.lef views/; done

demo:
	$(PYTHON) -m bhiquad.cli tile mirror --dev pfet_01v8_lvt --w 2 --l 2 --ratio 1:1:1:1 --dummies 1 --ring nwell --out build/demo

test:
	$(PYTHON) -m pytest -q

signoff: gds
	signoff run signoff/tiles.toml

clean:
	rm -rf build
