PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build layout extracted test unit signoff pending sample figures model crossings clean

all: build

$(BIN)/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -r requirements.txt
	touch $@

build: $(BIN)/python
	@for deck in cells/*.spice; do test -s $$deck || { echo "empty netlist $$deck"; exit 1; }; done

layout: build
	mkdir -p build/gds
	$(BIN)/python layout/ota.py build/gds/ota.gds

extracted: layout
	PATH=$(abspath $(BIN)):$$PATH signoff extract layout/magic.toml ota
	$(BIN)/python -m rousehold.annotate build/gds/ota.gds build/extracted/ota.spice build/extracted/ota_stress.spice

unit: build
	$(BIN)/python -m pytest -q tests

signoff: extracted
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		PATH=$(abspath $(BIN)):$$PATH signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit layout signoff pending

SAMPLE := build/sample/spec

sample: extracted
	PATH=$(abspath $(BIN)):$$PATH signoff sim signoff/rousehold.toml track_hold wake --corner tt --samples 0 --out build/sample
	$(BIN)/python -m rousehold.plots track_hold $(SAMPLE)/track_hold/tt/track_hold.dat build/track_hold_tt.png
	$(BIN)/python -m rousehold.plots wake $(SAMPLE)/wake/tt/wake.dat build/wake_tt.png

figures: sample
	cp build/track_hold_tt.png doc/track_hold_tt.png
	cp build/wake_tt.png doc/wake_tt.png
	$(BIN)/python layout/ota.py build/gds/ota.gds --png doc/ota_layout.png

CORNERS := tt,ss_cold,ss_hot,ss_hot_lowrc,ff_hot

model: extracted
	PATH=$(abspath $(BIN)):$$PATH signoff sim signoff/rousehold.toml model noise --corner $(CORNERS) --at code=0,1,2 --samples 0 --out build/model
	$(BIN)/python -m rousehold.model_records build/model doc

CROSSINGS := ss_cold_lowrc,ss_cold_highvdd,ff_hot_lowvdd,ff_hot_highrc,ff_cold_lowvdd,tt_hot_lowvdd_lowrc

crossings: extracted
	PATH=$(abspath $(BIN)):$$PATH signoff sim sweeps/crossings.toml bias_start ota_ac ota_op hold_loop phases track_hold wake \
		--corner $(CROSSINGS) --samples 0 --out build/crossings

clean:
	rm -rf build

include mk/characterise.mk
