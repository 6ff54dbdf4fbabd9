# ==============================================================================
# Makefile : davret build, benches and tests
# ==============================================================================

export PDK := ihp-sg13g2

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CORNER   ?= tt_1p20V_27C
CONFIG    = signoff/davret.toml

CELLS     = $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS  = $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all cells stimulus rtl sequencer-tb sequencer-flow macro devices test signoff check clean

all: cells spice/array16x8.spice stimulus rtl

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

cells: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/cells \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@test -s $@

# ------------------------------------------------------------------------------
# Generated array
# ------------------------------------------------------------------------------

spice/array16x8.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py > $@

# ------------------------------------------------------------------------------
# Bench stimulus
# ------------------------------------------------------------------------------

stimulus: bench/macro_stimulus.spice bench/wake_stimulus.spice bench/inputs_stimulus.spice bench/pattern_force.spice

bench/macro_stimulus.spice bench/macro_expect.txt bench/wake_stimulus.spice bench/wake_expect.txt \
bench/inputs_stimulus.spice bench/inputs_expect.txt: scripts/gen_macro_stimulus.py scripts/gen_pattern.py
	$(PYTHON) scripts/gen_macro_stimulus.py bench

bench/pattern_force.spice bench/pattern_check.spice bench/pattern_save.spice: scripts/gen_pattern.py
	$(PYTHON) scripts/gen_pattern.py bench

# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s sequencer_cosim $^

build/rtl/sequencer_tb.vvp: rtl/sequencer.sv rtl/sequencer_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s sequencer_tb $^

sequencer-tb: build/rtl/sequencer_tb.vvp
	vvp -n $<

sequencer-flow:
	bash flow/sequencer_flow.sh

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

devices: cells
	signoff sim $(CONFIG) devices --corner ff_1p32V_70C
	signoff sim $(CONFIG) devices --corner tt_1p20V_27C

macro: all
	signoff sim $(CONFIG) macro --corner $(CORNER)

test: all
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
