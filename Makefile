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

.PHONY: all cells layout layout-rules png stimulus rtl sequencer-tb sequencer-flow macro long-sleep sleep-split plain crossings model-sweep devices run-times test signoff check clean bank-full bank-sleep-split bank-signoff

all: cells spice/array_core.spice layout stimulus rtl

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

spice/array_core.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py > $@

spice/bank_rows.spice: scripts/gen_bank_rows.py
	$(PYTHON) scripts/gen_bank_rows.py > $@

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/array_core.gds

build/layout/array_core.gds: layout/array_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/array_core.tcl > build/layout/magic.log 2>&1 </dev/null
	@test -s $@ || (tail -20 build/layout/magic.log; exit 1)

# datasheet picture, committed; KLayout's Python module renders it
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

png: doc/array_core.png

doc/array_core.png: build/layout/array_core.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@ --width 800

# datasheet plots from a run's spec folder and the model's sweep, committed
# A whole signoff run keeps only the hold bench's mismatch samples, so HOLD_RUN
# names the spec folder of a nominal run (signoff sim ... hold --samples 0).
RUN            ?= build/signoff/davret/spec
HOLD_RUN       ?= $(RUN)
BITFAIL        ?= build/model_sweep/bitfail.csv
DATASHEET_SKIP ?=

.PHONY: datasheet-plots
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py $(RUN) doc --hold-run $(HOLD_RUN) --bitfail $(BITFAIL) \
	  $(addprefix --skip ,$(DATASHEET_SKIP))

# own check of LU.b and the wide-line spacing rules
layout-rules:
	$(PYTHON_EXE) scripts/layout_rules.py build/layout/array_core.gds array_core

# ------------------------------------------------------------------------------
# Bench stimulus
# ------------------------------------------------------------------------------

stimulus: bench/macro_stimulus.spice bench/macro_long_stimulus.spice bench/wake_stimulus.spice \
bench/inputs_stimulus.spice bench/plain_stimulus.spice bench/pattern_force.spice bench/hold_array.spice \
bench/latch_force.spice bench/bank_stimulus.spice bench/bank_full_stimulus.spice bench/bank_pattern_force.spice \
bench/bank_latch_force.spice

bench/macro_stimulus.spice bench/macro_expect.txt bench/macro_long_stimulus.spice bench/macro_long_expect.txt \
bench/wake_stimulus.spice bench/wake_expect.txt bench/inputs_stimulus.spice bench/inputs_expect.txt \
bench/plain_stimulus.spice bench/plain_expect.txt: \
scripts/gen_macro_stimulus.py scripts/gen_pattern.py
	$(PYTHON) scripts/gen_macro_stimulus.py bench

bench/bank_stimulus.spice bench/bank_expect.txt bench/bank_full_stimulus.spice bench/bank_full_expect.txt: \
scripts/gen_bank_stimulus.py scripts/gen_macro_stimulus.py scripts/gen_pattern.py
	$(PYTHON) scripts/gen_bank_stimulus.py bench

bench/pattern_force.spice bench/pattern_check.spice bench/pattern_save.spice \
bench/hold_array.spice bench/hold_force.spice bench/hold_check.spice bench/hold_save.spice \
bench/bank_pattern_force.spice bench/bank_pattern_check.spice bench/bank_pattern_save.spice \
bench/bank_hold_force.spice bench/bank_hold_check.spice bench/bank_hold_save.spice: scripts/gen_pattern.py
	$(PYTHON) scripts/gen_pattern.py bench

bench/latch_force.spice bench/bank_latch_force.spice: scripts/gen_latch_force.py
	$(PYTHON) scripts/gen_latch_force.py bench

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

# ------------------------------------------------------------------------------
# Runs outside CI, recorded in the design notes
# ------------------------------------------------------------------------------

LONG_CORNER ?= ss_1p08V_0C

long-sleep: all
	signoff sim runs/long_sleep.toml macro_long --corner $(LONG_CORNER) --out build/long_sleep

# The bank's whole pattern in all 64 words, a 2 us sleep and every word read
BANK_FULL_CORNER ?= tt_1p20V_27C

bank-full: all
	signoff sim runs/bank_full.toml bank_full --corner $(BANK_FULL_CORNER) -j 1 --out build/bank_full

# Retention current by block at the DC retention point, on the sign-off's
# netlists. The deck is the sleep bench's circuit with device probes; each
# corner runs even when another fails.
SPLIT_CORNERS ?= ff_1p32V_70C tt_1p20V_27C

sleep-split: all
	$(PYTHON) scripts/sleep_split.py deck build/sleep_split/sleep_split.sp
	status=0; \
	for corner in $(SPLIT_CORNERS); do \
	  signoff sim runs/sleep_split.toml sleep_split --corner $$corner -j 1 --out build/sleep_split/$$corner || status=1; \
	done; \
	exit $$status

# The bank's retention current by block at its DC retention point, at ff
bank-sleep-split: all
	$(PYTHON) scripts/sleep_split.py deck build/bank_sleep_split/bank_sleep_split.sp --bank
	signoff sim runs/bank_sleep_split.toml bank_sleep_split --corner ff_1p32V_70C -j 1 --out build/bank_sleep_split/ff_1p32V_70C

# The core with no step limit and the sign-off's options only. PLAIN_AT adds
# a crossing such as temp=0.
PLAIN_AT ?=

plain: all
	signoff sim runs/plain.toml plain --corner $(CORNER) $(if $(PLAIN_AT),--at $(PLAIN_AT)) -j 1 --out build/plain

# Each short bench once at every crossing, two runs at a time. A run that
# fails still leaves its log, so every result can be read afterwards.
CROSS_JOBS    ?= 2
CROSS_CORNERS  = ff_1p08V_70C ss_1p32V_0C ff_1p32V_70C_wcs ss_1p08V_0C_bcs
CROSS_BENCHES  = read hold sleep wake
CROSS_LOGS     = $(foreach corner,$(CROSS_CORNERS),$(foreach bench,$(CROSS_BENCHES),build/crossings/$(bench)-$(corner).log))

crossings: all
	rm -rf build/crossings
	@mkdir -p build/crossings
	$(MAKE) -j$(CROSS_JOBS) --no-print-directory $(CROSS_LOGS)
	@grep -h -E '^($(subst $() ,|,$(CROSS_BENCHES))) |^row ' $(CROSS_LOGS)

build/crossings/%.log: runs/crossings.toml
	@stem=$*; bench=$${stem%%-*}; corner=$${stem#*-}; \
	samples=$$( [ $$bench = hold ] && echo 20 || echo 0 ); \
	signoff sim runs/crossings.toml $$bench --corner $$corner --samples $$samples -j 1 \
	  --out build/crossings/$* > $@.part 2>&1; mv $@.part $@

# The model bench at every corner, two at a time. The table and the record of
# each corner, failures too, are left in build/model_sweep.
SWEEP_JOBS ?= 2

model-sweep: all
	$(PYTHON) -m model.sweep --jobs $(SWEEP_JOBS) --out build/model_sweep
	$(PYTHON) scripts/datasheet_plots.py build/model_sweep build/model_sweep --bitfail build/model_sweep/bitfail.csv \
	  --skip hold --skip read --skip retention

# where a sign-off run's simulation time went, bench by bench
RUN_TIMES ?= build/signoff/array_core build/signoff/davret

run-times:
	$(PYTHON) scripts/run_times.py $(RUN_TIMES)

test: all
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

# Both configurations run whole, even when the first one fails.
signoff: all
	status=0; \
	signoff run signoff/array_core.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# The 64-word bank's configuration, outside CI until its runs fit CI's time
# (design notes section 13.4).
bank-signoff: all
	signoff run signoff/davret64.toml

check: test signoff

clean:
	rm -rf build
