# navpix build

IVERILOG ?= iverilog
BUILD    ?= build
CONFIG   := signoff/navpix.toml
VENV     := $(BUILD)/venv
PYTHON   := $(VENV)/bin/python3

.PHONY: all cosim sequencer gds column column_stress venv unit signoff test crossings clean

all: cosim

# sequencer for d_cosim

SEQUENCER_RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv
SEQUENCER_VVP := $(BUILD)/cosim/sequencer_cosim.vvp

cosim: $(SEQUENCER_VVP)

$(SEQUENCER_VVP): $(SEQUENCER_RTL)
	@mkdir -p $(dir $@)
	@echo "Compiling $@"
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -o $@ $(SEQUENCER_RTL)

# sequencer check and reset test around the column model, in Icarus
# MODEL_PARAMS names another parameter file of the model.

sequencer:
	IVERILOG=$(IVERILOG) bash scripts/sequencer_bench.sh

# drawn blocks, one KLayout script each

KLAYOUT    ?= klayout
PDK_ROOT   ?= /opt/pdk
DRAWN      := pixel4 sample_hold bias column_amp output_mirror
DRAWN_CONFIGS := $(filter $(patsubst %,signoff/%.toml,$(DRAWN)),$(wildcard signoff/*.toml))
DRAWN_GDS  := $(patsubst %,$(BUILD)/gds/%.gds,$(filter $(DRAWN),$(basename $(notdir $(wildcard layout/*.py)))))

gds: $(DRAWN_GDS)

$(BUILD)/gds/%.gds: layout/%.py layout/drawing.py
	@mkdir -p $(dir $@)
	@echo "Drawing $@"
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r $< -rd output=$(abspath $@)

# whole column at typical, with its reads

column: cosim
	signoff sim $(CONFIG) column --corner tt

# terminal voltages of every column device at ff_hot, outside CI

column_stress: cosim venv
	PATH=$(abspath $(VENV))/bin:$$PATH scripts/column_stress.sh $(BUILD)/column_stress doc/column_stress.rst

# Python for the measurement scripts

venv: $(PYTHON)

$(PYTHON): requirements.txt
	@echo "Creating $(VENV)"
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	@touch $@

# tests

unit: venv
	$(PYTHON) -m pytest -q tests

# The benches' post scripts call python3, so the environment goes first on PATH
signoff: cosim venv gds
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run $(CONFIG)
	for config in $(DRAWN_CONFIGS); do PATH=$(abspath $(VENV))/bin:$$PATH signoff run $$config || exit 1; done

test: unit signoff

# benches at the corner crossings, outside CI

CROSSINGS_OUT ?= /tmp/navpix_crossings

crossings: venv
	PATH=$(abspath $(VENV))/bin:$$PATH python3 scripts/crossings.py run --out $(CROSSINGS_OUT) --doc doc/crossings.rst

clean:
	rm -rf $(BUILD)
