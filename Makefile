PYTHON := build/venv/bin/python
CORNER ?= typ
NGSPICE_DECK ?= benches/channel.sp

.PHONY: all venv test lane lane-standin bench channel channel-check plots signoff clean crossed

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
	$(PYTHON) -m lane.run --corner $(CORNER)

# the same deck on behavioural stand-ins of every block: a quick check of the bench, never signed off
lane-standin: venv
	$(PYTHON) -m lane.run --corner $(CORNER) --standin all --dir build/run/lane-standin-$(CORNER)

# one plain deck at one corner: make bench NGSPICE_DECK=benches/x.sp CORNER=slow
bench: venv
	$(PYTHON) tools/ngrun.py --corner $(CORNER) $(NGSPICE_DECK)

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

# every block bench once at the crossed corners, outside CI: make crossed CROSSED_ARGS="--bench deskew"
crossed: venv
	$(PYTHON) tools/crossed.py $(CROSSED_ARGS)
