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

LEAVES  := header decoder wl_driver out_buffer

.PHONY: all check test signoff read model logic flow flow-slow-path integration code-reads tables datasheet-plots sources stimuli array rtl layout-array layout layout-plot extract extract-array views liberty liberty-check crossings supply-sweep worst-energy clean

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

# Drawn blocks, the top cell and its LEF abstract
layout-array: $(VENV)/done
	$(VPY) layout/draw_array.py build/layout/array.gds

layout: layout-array
	@for leaf in $(LEAVES); do $(VPY) layout/draw_$$leaf.py build/layout/$$leaf.gds || exit 1; done
	$(VPY) layout/draw_bidrom.py build/layout/bidrom.gds
	$(VPY) layout/write_lef.py build/layout/bidrom.gds build/layout/bidrom.lef

layout-plot: layout
	$(VPY) layout/draw_array.py build/layout/array.gds --png doc/plots/array_layout.png
	$(VPY) layout/draw_bidrom.py build/layout/bidrom.gds --png doc/plots/macro_layout.png

# Magic leaves most of the array's shared diffusions at as=0, where the kit's
# devices take isolated-device junctions, so the array is simulated from a
# copy of Magic's netlist with the drawn shares. The first comparison is
# Magic's own netlist and is expected to differ; the second must agree.
extract-array: layout-array
	signoff extract signoff/array.toml array -D drawn_netlist=
	@$(VPY) layout/junctions.py --write build/extracted/array_drawn.spice; \
	    status=$$?; [ $$status -le 1 ] || exit $$status
	$(VPY) layout/junctions.py --extracted build/extracted/array_drawn.spice

# The leaves' own netlists must agree with their drawing as Magic writes
# them. Magic's netlist of the top cell does not, so every device of the copy
# that is simulated takes its areas from its own leaf's netlist.
extract: layout extract-array
	@for leaf in $(LEAVES); do \
	    signoff extract signoff/$$leaf.toml $$leaf || exit 1; \
	    $(VPY) layout/junctions.py --any-cell --extracted build/extracted/$$leaf.spice \
	        --gds build/layout/$$leaf.gds || exit 1; \
	done
	signoff extract signoff/macro.toml bidrom -D top_netlist=
	@$(VPY) layout/junctions.py --top spice/bidrom.sp --extracted build/extracted/bidrom.spice \
	    --gds build/layout/bidrom.gds --leaf array=build/extracted/array_drawn.spice \
	    $(foreach leaf,$(LEAVES),--leaf $(leaf)=build/extracted/$(leaf).spice) \
	    --write build/extracted/bidrom_drawn.spice; \
	    status=$$?; [ $$status -le 1 ] || exit $$status
	$(VPY) layout/junctions.py --any-cell --extracted build/extracted/bidrom_drawn.spice --gds build/layout/bidrom.gds

# Views of the macro for a chip team. The Liberty files are committed, and
# the target fails when any of them was characterised from another layout or
# netlist than the one just built. Each file under views/ is checked; a
# drawing that has none yet ships none (signoff/pending says so).
LIBERTY_FILES := $(sort $(wildcard views/bidrom_*.lib))
LIBERTY_CORNERS := $(patsubst views/bidrom_%.lib,%,$(LIBERTY_FILES))
VERILOG_VIEW := $(wildcard views/bidrom.v)

views: extract $(VENV)/done
	$(if $(LIBERTY_CORNERS),$(VPY) -m bidrom.views check $(LIBERTY_CORNERS),@echo "views: no Liberty file is committed for this drawing")
	rm -rf build/views
	mkdir -p build/views
	$(VPY) -m bidrom.views prefix build/layout/bidrom.gds build/views/bidrom.gds
	cp build/layout/bidrom.lef build/views/
	cp build/extracted/bidrom_drawn.spice build/views/bidrom.spice
	cp $(LIBERTY_FILES) $(VERILOG_VIEW) rtl/bidrom.sv rtl/bidrom_code.sv build/views/
	$(VPY) -m bidrom.views manifest build/views
	@cat build/views/manifest.txt

# Liberty at tt, ss and ff, outside CI. Each corner is one command bench
# that runs LIBERTY_JOBS ngspice processes, so the three corners side by
# side take 3 x LIBERTY_JOBS cores.
LIBERTY_JOBS ?= 2

liberty: extract $(VENV)/done
	@start=$$SECONDS; \
	    BIDROM_LIBERTY_JOBS=$(LIBERTY_JOBS) signoff sim views/characterise.toml liberty --corner tt,ss,ff -j 3 \
	        --out build/liberty; status=$$?; \
	    echo "stage liberty: $$((SECONDS - start)) s wall, exit $$status"; exit $$status

# The committed Liberty against the transistors, outside CI
liberty-check: extract $(VENV)/done
	$(VPY) -m bidrom.views check $(LIBERTY_CORNERS)
	@mkdir -p build/logs; start=$$SECONDS; \
	    signoff run views/liberty.toml -j $$(nproc) > build/logs/liberty.log 2>&1; status=$$?; \
	    echo "stage views/liberty.toml: $$((SECONDS - start)) s wall, exit $$status" >> build/logs/liberty.log; \
	    tail -n 40 build/logs/liberty.log; exit $$status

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

# The hard macro placed, powered, routed and timed in a registered wrapper by
# the stock flow, outside CI. INTEGRATION_LIBERTY names another folder for
# the macro's Liberty than views/.
integration: views
	$(PYTHON) -m bidrom.integration $(if $(INTEGRATION_LIBERTY),--liberty $(INTEGRATION_LIBERTY))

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

# Lowest supply at which every figure of the read holds, outside CI. The
# --at temp settings keep the rows' own conditions from adding runs.
SUPPLIES := 0.45,0.5,0.55,0.6,0.65,0.7
supply-sweep: $(VENV)/done extract
	rm -rf build/supply
	-$(SIM) read --corner tt --at vdd=$(SUPPLIES) --at temp=25 -j 6 --out build/supply/tt
	-$(SIM) read --corner ss --at vdd=$(SUPPLIES) --at temp=0 -j 6 --out build/supply/ss
	$(VPY) -m bidrom.supply build/supply/tt build/supply/ss | tee build/supply/summary.txt

# Tests and sign-off
test: $(VENV)/done
	@start=$$SECONDS; $(VPY) -m pytest -q tests; status=$$?; \
	    echo "stage pytest: $$((SECONDS - start)) s"; exit $$status

# Energy of a code in which every output toggles on every step, read on a
# copy of the tree rebuilt from that code, outside CI
worst-energy: $(VENV)/done
	rm -rf build/worst
	mkdir -p build/worst/tree
	rsync -a --exclude /build --exclude /.git --exclude /.venv ./ build/worst/tree/
	cp sweeps/code_toggling.hex build/worst/tree/rom/code.hex
	ln -s $(CURDIR)/$(VENV) build/worst/tree/$(VENV)
	$(MAKE) -C build/worst/tree sources extract
	-cd build/worst/tree && signoff sim signoff/bidrom.toml read --corner tt --out ../read
	cat build/worst/read/spec/read/tt/post.log

# Reads of the codes at the ends of what the read handles, outside CI: every
# output high in one word only (a sleep at every word) and no 1 at all. Each
# is read at typical on a copy of the tree rebuilt from that code.
EDGE_CODES := one_word_each blank
code-reads: $(VENV)/done
	rm -rf build/codes
	@for code in $(EDGE_CODES); do \
	    mkdir -p build/codes/$$code/tree; \
	    rsync -a --exclude /build --exclude /.git --exclude /.venv ./ build/codes/$$code/tree/; \
	    cp sweeps/code_$$code.hex build/codes/$$code/tree/rom/code.hex; \
	    ln -s $(CURDIR)/$(VENV) build/codes/$$code/tree/$(VENV); \
	    $(MAKE) -C build/codes/$$code/tree sources extract || exit 1; \
	done
	@status=0; \
	for code in $(EDGE_CODES); do \
	    ( cd build/codes/$$code/tree && signoff sim signoff/bidrom.toml read --corner tt --samples 0 \
	        --out ../read > ../sim.log 2>&1 ) & \
	done; \
	wait; \
	for code in $(EDGE_CODES); do \
	    echo "== code_$$code.hex, read at tt"; \
	    cat build/codes/$$code/read/spec/read/tt/post.log || status=1; \
	done; exit $$status

# Configurations in two lanes, so that no more ngspice runs start than the
# machine has cores: the macro's configuration with most of the cores, and
# the others one after another on the rest. Below four cores every
# configuration runs alone on all of them, the macro's first because it
# holds the long poles. Each log ends with its wall time and the user and
# system time of everything its run started.
MAIN_CONFIG := bidrom
SIDE_CONFIGS := macro array header decoder wl_driver out_buffer

signoff: extract
	@mkdir -p build/logs; \
	cores=$$(nproc); \
	if [ $$cores -ge 4 ]; then side=$$((cores / 4)); main=$$((cores - side)); else side=$$cores; main=$$cores; fi; \
	run() { \
	    ( start=$$SECONDS; lane=$$BASHPID; \
	      signoff run signoff/$$1.toml -j $$2 > build/logs/$$1.log 2>&1; status=$$?; \
	      ticks=$$(awk '{print $$16 + $$17}' /proc/$$lane/stat); \
	      core=$$(awk -v t=$$ticks -v hz=$$(getconf CLK_TCK) 'BEGIN {printf "%.1f", t / hz / 60}'); \
	      echo "stage signoff/$$1.toml: $$((SECONDS - start)) s wall, $$core core-minutes, $$2 jobs, exit $$status" \
	          >> build/logs/$$1.log; \
	      exit $$status ); \
	}; \
	side_lane() { local failed=0; for config in $(SIDE_CONFIGS); do run $$config $$side || failed=1; done; return $$failed; }; \
	status=0; \
	if [ $$cores -ge 4 ]; then \
	    run $(MAIN_CONFIG) $$main & main_job=$$!; \
	    side_lane || status=1; \
	    wait $$main_job || status=1; \
	else \
	    run $(MAIN_CONFIG) $$main || status=1; \
	    side_lane || status=1; \
	fi; \
	for config in $(MAIN_CONFIG) $(SIDE_CONFIGS); do cat build/logs/$$config.log; done; exit $$status

check: test signoff

clean:
	rm -rf build
