# -----------------------------------------------------------------------------
# Makefile  Bidrom build, simulation and sign-off targets
# -----------------------------------------------------------------------------
PYTHON  ?= python3
VENV    := .venv
VPY     := $(VENV)/bin/python
CONFIG  := signoff/bidrom.toml
SIM     := signoff sim $(CONFIG)
CORNER  ?= tt

.PHONY: all check test signoff read tables plots sources stimuli array clean

all: sources

# Python environment
$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $@

# Generated sources
sources: stimuli array

stimuli:
	$(PYTHON) -m bidrom.schedule

array:
	$(PYTHON) -m bidrom.arraygen

# Main job: the sixteen words read at typical
read:
	$(SIM) read --corner $(CORNER) --out build/read
	@cat build/read/spec/read/$(CORNER)/post.log
	@echo "figures from the schematic, run folder build/read/spec/read/$(CORNER)"

# Sizing tables at typical, slow and fast
tables: $(VENV)/done
	$(SIM) tables --corner tt,ss,ff --out build/tables
	$(VPY) -m bidrom.collect_tables build/tables/spec/tables doc/tables doc/plots

# Datasheet plot of the slowest access at ss
plots: $(VENV)/done
	$(SIM) access --corner ss --out build/plots
	$(VPY) -m bidrom.plots build/plots/spec/access/ss doc/plots

# Tests and sign-off
test: $(VENV)/done
	$(VPY) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
