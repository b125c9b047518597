SIGNOFF ?= signoff
CONFIG := signoff/padchop.toml
BUILD := build
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all loop build rtl unit test signoff logic crossings mismatch clean

all: loop

# whole converter at the typical corner, 48 decisions at 0.15 pF
loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 0

build: rtl

rtl: $(BUILD)/rtl/sequencer_tb.vvp $(BUILD)/rtl/sequencer.json

$(BUILD)/rtl/sequencer_tb.vvp: rtl/sequencer.sv tests/logic/sequencer_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# synthesis check only: the sequencer must map to gates with no latch
$(BUILD)/rtl/sequencer.json: rtl/sequencer.sv
	@mkdir -p $(@D)
	yosys -q -p "read_slang $<; synth -top sequencer; check -assert; write_json $@"

logic:
	sh benches/logic.sh

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

test: build unit signoff

# outside CI: block benches at the corner crossings, and mismatch at the extremes, tabled under build/
crossings:
	SIGNOFF=$(SIGNOFF) PYTHON=$(PYTHON) bash crossings/run.sh crossings

mismatch:
	SIGNOFF=$(SIGNOFF) PYTHON=$(PYTHON) bash crossings/run.sh mismatch

clean:
	rm -rf $(BUILD)
