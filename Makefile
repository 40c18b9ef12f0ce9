# Kobalt-span build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias ladder integrator comparator pga sh_buffer level_up level_down clock_gate
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
Q ?= 2.592
Q_FIRST ?= 0.162

.PHONY: all netlists rtl model layout layout-plot extraction check reset-bench demo first-frame plot transfer crossings test clean

all: netlists rtl

netlists: $(NETLISTS)

# One xschem at a time with the undo buffer in memory: parallel runs can lose a netlist.
.NOTPARALLEL:
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; exit 1; }

rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Real-number model of the channel with the sequencer RTL, in Verilator
MODEL_SOURCES := model/kobalt_span_params.sv rtl/sequencer.sv model/kobalt_span_model.sv model/model_bench.sv
model: build/model/kobalt_span_model

build/model/kobalt_span_model: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary -j 2 --timescale 1ns/1ps --top-module model_bench -Mdir build/model/obj -o ../kobalt_span_model \
		$(MODEL_SOURCES) >build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }

# Integrator layout from its KLayout script; PCells come from the kit's SG13_dev library
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: build/gds/integrator.gds

build/gds/integrator.gds: layout/integrator.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/integrator.py

# Integrator as simulated in signoff/kobalt_span.toml: signoff's extraction with each device's parallel
# fingers merged into one instance
extraction: build/extracted/integrator_merged.spice

build/extracted/integrator.spice: build/gds/integrator.gds build/netlist/integrator.spice
	signoff extract signoff/integrator.toml integrator

build/extracted/integrator_merged.spice: build/extracted/integrator.spice scripts/merge_fingers.py
	python3 scripts/merge_fingers.py $< $@

# Picture of the drawn integrator for the documents
layout-plot: build/gds/integrator.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/plot.py

# Own tests: frame-record figures, the deck measurements, the model's agreement, the command benches' decks and
# model frames, the finger merge, the results table, the trim procedure, the model's readers, known answers and
# fits, the sequencer's frame order, and the reset test against a planted bug
check: netlists model build/tests/sequencer_tb.vvp
	tclsh tests/frames.test
	tclsh tests/noise.test
	tclsh tests/supply.test
	tclsh tests/loop.test
	tclsh tests/wave.test
	tclsh tests/agree.test
	tclsh tests/benches.test
	tclsh tests/model.test
	python3 tests/merge_fingers_test.py
	python3 tests/results_table_test.py
	python3 tests/trim_test.py
	vvp -n build/tests/sequencer_tb.vvp | tee build/tests/sequencer.log
	@grep -q '^[0-9]* passed, 0 failed$$' build/tests/sequencer.log
	rm -rf build/tests/no_reset && mkdir -p build/tests/no_reset/rtl
	cp rtl/sequencer.sv build/tests/no_reset/rtl/
	patch -s -d build/tests/no_reset -p1 < tests/cases/sequencer_no_overrange_reset.patch
	iverilog -g2012 -o build/tests/no_reset/reset_tb.vvp build/tests/no_reset/rtl/sequencer.sv tests/reset_tb.sv
	vvp -n build/tests/no_reset/reset_tb.vvp | tee build/tests/no_reset/reset.log
	@grep -q '^unknown_outputs = [1-9]' build/tests/no_reset/reset.log \
		&& echo "reset test: the planted missing reset is caught"

build/tests/%_tb.vvp: rtl/sequencer.sv tests/%_tb.sv
	@mkdir -p build/tests
	iverilog -g2012 -o $@ $^

# Reset test, run by signoff as the bench reset
reset-bench: build/tests/reset_tb.vvp
	@vvp -n build/tests/reset_tb.vvp | grep '^unknown_outputs = '

# One auto-ranged frame at the typical corner: make demo Q=2.592 (pC)
demo: netlists rtl extraction
	signoff sim signoff/kobalt_span.toml demo --corner tt --at q=$(Q)

# The same charge in the first frame after power-up and in the next, at tt and the fast corner; outside CI
first-frame: netlists rtl extraction
	signoff sim signoff/kobalt_span.toml first_frame --corner tt --at charge_pc=$(Q_FIRST)
	signoff sim signoff/kobalt_span.toml first_frame --corner fast --at charge_pc=$(Q_FIRST)

# Waveforms of the demo frame at the typical corner into doc/frame.png; matplotlib comes from PyPI if missing
plot: demo
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 scripts/plot_frame.py build/signoff/kobalt_span.sim.demo/spec/demo/tt_q_$(Q)/frame_waves.txt \
		doc/frame.png "One auto-ranged frame of $(Q) pC at tt, integrator extracted, make plot"

# Transfer of the model with each corner's trim at tt, slow and fast into doc/transfer.png; outside CI
transfer: netlists extraction model
	for corner in tt slow fast; do \
		signoff sim signoff/kobalt_span.toml transfer --corner $$corner --out build/transfer/$$corner || exit 1; \
	done
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 scripts/plot_transfer.py build/transfer doc/transfer.png \
		"Model transfer with the trim of each corner's process, make transfer"

# Block benches at the four crossed corners, outside CI since a whole-circuit frame still costs more than
# 6.6 CPU minutes; their results are recorded in the README
crossings: netlists extraction
	signoff run -j 2 records/crossings.toml

# What CI runs
# The short configurations run on two cores each beside the whole-channel one, whose last frames
# leave cores idle; their reports are printed once all have ended.
MAIN_CONFIG := signoff/kobalt_span.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
test: netlists rtl layout extraction check
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
		signoff run -j 2 $$config >build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(MAIN_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
