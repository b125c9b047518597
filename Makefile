SIGNOFF ?= signoff
CONFIG := signoff/padchop.toml
CONFIGS := signoff/padchop.toml signoff/ota.toml
BUILD := build
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export TMPDIR ?= /tmp

.PHONY: all loop build rtl layout unit test signoff logic flow crossings mismatch transfer sweep plots clean

all: loop

# whole converter at the typical corner, 48 decisions at 0.15 pF
loop: layout
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 0

build: rtl layout

rtl: $(BUILD)/rtl/sequencer_tb.vvp $(BUILD)/rtl/sequencer.json

$(BUILD)/rtl/sequencer_tb.vvp: rtl/sequencer.sv tests/logic/sequencer_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# synthesis check only: the sequencer must map to gates with no latch
$(BUILD)/rtl/sequencer.json: rtl/sequencer.sv
	@mkdir -p $(@D)
	yosys -q -p "read_slang $<; synth -top sequencer; check -assert; write_json $@"

# the OTA core, drawn by a klayout.db script, and its picture in doc/
layout: $(BUILD)/layout/ota.gds

$(BUILD)/layout/ota.gds: layout/ota.py
	@mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/ota.py $@

doc/ota_layout.png: $(BUILD)/layout/ota.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

logic:
	sh benches/logic.sh

# sequencer through the stock OpenROAD flow, under build/flow
flow:
	sh benches/flow.sh

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# the unit tests and the small configurations run beside the converter's sign-off, which takes
# every core for about 25 minutes; their logs are printed whole once each has ended
test: build
	@mkdir -p $(BUILD)/test
	status=0; \
	$(PYTHON) -m pytest -q tests > $(BUILD)/test/unit.log 2>&1 & unit=$$!; \
	others=""; for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > $(BUILD)/test/$$name.log 2>&1 & others="$$others $$!:$$name"; \
	done; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait $$unit || status=1; echo "unit tests:"; cat $(BUILD)/test/unit.log; \
	for job in $$others; do \
	  wait $${job%%:*} || status=1; echo "$${job#*:}:"; cat $(BUILD)/test/$${job#*:}.log; \
	done; \
	exit $$status

# outside CI: block benches at the corner crossings, and mismatch at the extremes, tabled under build/
crossings: layout
	SIGNOFF=$(SIGNOFF) PYTHON=$(PYTHON) bash crossings/run.sh crossings

mismatch: layout
	SIGNOFF=$(SIGNOFF) PYTHON=$(PYTHON) bash crossings/run.sh mismatch

# outside CI: the whole converter at dC of 0 to 0.3 pF at tt, for the transfer curve
transfer: layout
	SIGNOFF=$(SIGNOFF) PYTHON=$(PYTHON) bash crossings/run.sh transfer

# outside CI: the denser SNDR sweep from the model parameters of the last signoff run
sweep:
	$(PYTHON) benches/sweep.py $(foreach corner,tt ss_cold ff_hot,build/signoff/padchop/spec/model/$(corner)/model_parameters.json)

# datasheet curves from the last signoff run and make transfer, into doc/
plots:
	$(PYTHON) doc/plots.py --runs build/signoff/padchop/spec --transfer build/transfer/runs/spec --out doc

clean:
	rm -rf $(BUILD)
