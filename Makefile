PYTHON := build/venv/bin/python
CORNER ?= typ
NGSPICE_DECK ?= benches/channel.sp

.PHONY: all venv test flow lane lane-standin bench channel channel-check plots signoff clean crossed

all: venv channel-check test

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# the lane on transistors at one corner
lane: venv
	$(PYTHON) -m lane.run --corner $(CORNER) --half-at slow

# the same deck on behavioural stand-ins of every block, a check of the bench and its measurements that
# is never signed off (the codes still come from the block runs of cells/)
lane-standin: venv
	$(PYTHON) -m lane.run --corner $(CORNER) --standin all --dir build/run/lane-standin-$(CORNER)

# one plain deck at one corner: make bench NGSPICE_DECK=benches/x.sp CORNER=slow
bench: venv
	$(PYTHON) tools/ngrun.py --corner $(CORNER) $(NGSPICE_DECK)

# the far clock's own best deskew code at one corner, for design work; the sign-off rows read the trained codes
.PHONY: farclk
farclk: venv
	$(PYTHON) tools/ngrun.py --corner $(CORNER) benches/farclk.sp

channel: venv
	$(PYTHON) channel/gen_channel.py

# the committed ladder must be what its generator writes
channel-check: venv
	$(PYTHON) channel/gen_channel.py --output build/channel.spice
	cmp build/channel.spice channel/channel.spice

plots: venv
	$(PYTHON) channel/plot_channel.py

signoff: venv
	signoff run signoff/spalatch.toml

clean:
	rm -rf build

# the real-number model: its self-test on a known pulse, the model bench at one corner, the budget
.PHONY: model-selftest model budget model-plots
model-selftest: venv
	$(PYTHON) -m pytest -q tests/test_model.py

model: venv
	$(PYTHON) -m model.run --corner $(CORNER)

# the training testbench, built once for the benches that train on the model (each uses it only if
# its sources are unchanged)
.PHONY: model-tb
model-tb: venv
	$(PYTHON) -m model.run --build-only

budget: venv
	$(PYTHON) -m model.budget tests/cases/params_typ.txt

model-plots: venv
	$(PYTHON) -m model.plots build/run/model-$(CORNER)

.PHONY: logic logic-standin logic-lint logic-synth

# the logic bench around the model, and the reset test
logic: venv
	$(PYTHON) -m tb.run

# the same on the testbench's stand-in for the model, never signed off; the stand-in runs in Icarus
# only, because in Verilator its lanes carry no words (15 of 18 cases miss)
logic-standin: venv
	$(PYTHON) -m tb.run --standin --simulator icarus --dir build/run/logic-standin

logic-lint:
	verilator --lint-only -Wall -f rtl/files.f --top-module near_top
	verilator --lint-only -Wall -f rtl/files.f --top-module far_top

# both dies' logic through the stock flow (build/flow/), one die or fewer steps with
# FLOW_ARGS="--die near_top --through place"
flow: venv
	$(PYTHON) -m flow.run $(FLOW_ARGS)

# synthesis of both tops: no latch, then the cells and flip-flops mapped to the kit's slow Liberty
SLOW_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib

logic-synth:
	@test -f "$(SLOW_LIBERTY)" || { echo "no slow Liberty at $(SLOW_LIBERTY)"; exit 1; }
	mkdir -p build/run/synth
	for top in near_top far_top; do \
	  yosys -q -l build/run/synth/$$top.log -p "read_slang $$(tr '\n' ' ' < rtl/files.f) --top $$top; synth -top $$top -flatten; check -assert; select -assert-none t:\$$_DLATCH*; dfflibmap -liberty $(SLOW_LIBERTY); abc -liberty $(SLOW_LIBERTY); opt_clean; tee -q -o build/run/synth/$$top.stat stat -liberty $(SLOW_LIBERTY)" || exit 1; \
	  awk -v top=$$top '$$NF == "cells" { cells = $$1 } $$NF ~ /^sg13g2_s?df/ { flops += $$1 } \
	    END { if (!cells) exit 1; printf "%s: %d cells, %d flip-flops\n", top, cells, flops }' build/run/synth/$$top.stat || exit 1; \
	done

# every block bench once at the crossed corners, outside CI: make crossed CROSSED_ARGS="--bench deskew"
crossed: venv
	$(PYTHON) tools/crossed.py $(CROSSED_ARGS)

.PHONY: layout layout-gds

# the drawn 2:1 cell, its extraction and the same with parallel fingers merged (build/extracted/mcml_mux2_merged.spice)
# signoff extract refuses a configuration whose extracted netlist is not there yet, so on a fresh
# build it reads a copy without that key. Coupling capacitors under 0.1 fF are moved to VSS at both nets
# to cut the lane deck's CPU time, and every net keeps its total
layout: layout-gds
	mkdir -p build
	rm -f build/extracted/mcml_mux2_merged.spice
	grep -v '^extracted = ' signoff/mcml_mux2.toml > build/mcml_mux2_magic.toml
	signoff extract build/mcml_mux2_magic.toml
	python3 tools/merge_fingers.py --ground-below 0.1f build/extracted/mcml_mux2.spice build/extracted/mcml_mux2_merged.spice

# build/layout/mcml_mux2.gds alone; MUX2_PNG=doc/plots/mcml_mux2_layout.png also draws its picture
layout-gds:
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout MUX2_PNG=$(MUX2_PNG) klayout -zz -r layout/mux2.py

# peak current of every rsil in short fast-corner lane runs at both rates against the kit's rating,
# outside CI: the table of the datasheet's section on resistor current
.PHONY: rsil-table
rsil-table: venv
	$(PYTHON) tools/rsil_current.py --corner fast --table build/rsil_table.md
