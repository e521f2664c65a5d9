# -----------------------------------------------------------------------------
# Makefile  Bidrom build, simulation and sign-off targets
# -----------------------------------------------------------------------------
SHELL   := bash
PYTHON  ?= python3
VENV    := .venv
VPY     := $(VENV)/bin/python
CONFIG  := signoff/bidrom.toml
SIM     := signoff sim $(CONFIG)
CORNER  ?= tt

.PHONY: all check test signoff read model logic flow flow-slow-path tables datasheet-plots sources stimuli array rtl layout layout-plot extract crossings clean

all: sources

# Python environment
$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $@

# Generated sources
sources: stimuli array rtl

stimuli:
	$(PYTHON) -m bidrom.schedule
	$(PYTHON) -m bidrom.column

array:
	$(PYTHON) -m bidrom.arraygen

rtl:
	$(PYTHON) -m bidrom.rtl_code

# Drawn array
layout: $(VENV)/done
	$(VPY) layout/draw_array.py build/layout/array.gds

layout-plot: layout
	$(VPY) layout/draw_array.py build/layout/array.gds --png doc/plots/array_layout.png

# Magic leaves most shared diffusions at as=0, where the kit's devices take
# isolated-device junctions, so the array is simulated from a copy of Magic's
# netlist with the drawn shares. The first comparison is Magic's own netlist
# and is expected to differ; the second must agree.
extract: layout
	signoff extract signoff/array.toml array -D drawn_netlist=
	@$(VPY) layout/junctions.py --write build/extracted/array_drawn.spice; \
	    status=$$?; [ $$status -le 1 ] || exit $$status
	$(VPY) layout/junctions.py --extracted build/extracted/array_drawn.spice

# Main job: the sixteen words read at typical
read: extract
	$(SIM) read --corner $(CORNER) --out build/read
	@cat build/read/spec/read/$(CORNER)/post.log
	@echo "run folder build/read/spec/read/$(CORNER), cells simulated as:"
	@$(PYTHON) -m bidrom.cells build/read/spec/read/$(CORNER)

# Model against the transistors at one corner
model: extract
	$(SIM) model --corner $(CORNER) --out build/model
	@column -s, -t build/model/spec/model/$(CORNER)/stages.csv

# Logic view in Icarus, and its standard-cell build
logic:
	$(PYTHON) -m bidrom.logic build/logic

flow:
	$(PYTHON) -m bidrom.flow

# The view with a long inverter chain on q[0] must show negative setup slack
flow-slow-path:
	$(PYTHON) -m bidrom.flow --slow-path

# Sizing tables at typical, slow and fast
tables: $(VENV)/done
	$(SIM) tables --corner tt,ss,ff --out build/tables
	$(VPY) -m bidrom.collect_tables build/tables/spec/tables doc/tables doc/plots

# Datasheet plots, each from its own runs under build/plots
# signoff sim exits 1 when a row misses its limit or a run fails, so its
# status is ignored and bidrom.plots judges every run folder itself. The
# extra --at settings keep the rows' own conditions from adding runs.
datasheet-plots: $(VENV)/done extract
	rm -rf build/plots
	-$(SIM) read access --corner ss --at vdd=0.7 --at temp=0 -j 3 --out build/plots/waves
	-$(SIM) model --corner ss --at vdd=0.5,0.6,0.7,0.8,0.9 --at temp=0 -j 3 --out build/plots/supply
	-$(SIM) model --corner ss,ff --at vdd=0.7 --at temp=85 -j 3 --out build/plots/hot
	$(VPY) -m bidrom.plots build/plots doc/plots

# Block benches at the corner crossings, outside CI
crossings: extract
	$(PYTHON) -m bidrom.crossings run
	$(PYTHON) -m bidrom.crossings table

# Tests and sign-off
test: $(VENV)/done
	@start=$$SECONDS; $(VPY) -m pytest -q tests; status=$$?; \
	    echo "stage pytest: $$((SECONDS - start)) s"; exit $$status

# Both configurations run even when the first fails, and each prints its
# time, so a slow stage shows in the CI log.
signoff: extract
	@status=0; for config in signoff/array.toml $(CONFIG); do \
	    start=$$SECONDS; \
	    signoff run $$config || status=1; \
	    echo "stage $$config: $$((SECONDS - start)) s"; \
	done; exit $$status

check: test signoff

clean:
	rm -rf build
