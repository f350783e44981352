# orcdqs build and runs

PYTHON_VENV := build/venv
PYTHON := $(PYTHON_VENV)/bin/python
LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_subckt 1; set undo_type memory'

.SECONDARY:

.PHONY: all netlists venv test signoff check lock lock-transient time-segment standby flow plots area crossings rows clean

all: netlists venv

netlists: $(NETLISTS)

# LEAF NETLISTS
build/xschem/%.spice: cells/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@test -s $@

build/%.spice: build/xschem/%.spice tools/leafnet.py
	python3 tools/leafnet.py $< $@

# PYTHON
venv: $(PYTHON_VENV)/.done

$(PYTHON_VENV)/.done: requirements.txt
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON_VENV)/bin/pip install -q -r requirements.txt
	touch $@

# CHECKS
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/orcdqs.toml

check: test signoff

# LOCK FROM A PHASE ERROR
# the loop bench's settling run at typical, without its transistor run, and doc/lock_transient.png from it
lock: all
	signoff sim signoff/orcdqs.toml lock_short --corner tt
	$(PYTHON) -m tools.plots lock_settling build/signoff/orcdqs.sim.lock_short/spec/lock_short/tt doc/lock_transient.png

# LONG RUNS (recorded in the datasheet, not part of CI)
lock-transient: all
	signoff sim signoff/orcdqs.toml lock_long --corner tt
	$(PYTHON) -m tools.plots lock build/signoff/orcdqs.sim.lock_long/spec/lock_long/tt doc/lock_transient.png

time-segment: all
	signoff sim signoff/orcdqs.toml segment --corner tt

# the standby figures at tt and at the relock point, each in its own folder, since a run empties its folder first
standby: all
	signoff sim signoff/orcdqs.toml standby --corner tt --out build/signoff/orcdqs.sim.standby_tt
	signoff sim signoff/orcdqs.toml standby --corner ff --at temp=105 --out build/signoff/orcdqs.sim.standby_ff

# the logic through the stock OpenROAD flow, slow and fast corners, and a picture of its routed layout
FLOW_RUN = build/flow/orfs
FLOW_RESULTS = results/asap7/orcdqs_logic/base
flow: venv
	$(PYTHON) -m benches.flow
	cd $(FLOW_RUN) && TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk FLOW_VARIANT=base \
		$(FLOW_RESULTS)/6_final.gds
	$(PYTHON_EXE) tools/layout_png.py $(FLOW_RUN)/$(FLOW_RESULTS)/6_final.gds doc/logic_layout.png

# the datasheet's plots from the last whole signoff run
plots: all
	$(PYTHON) -m tools.plots tuning build/signoff/orcdqs/spec/ring doc/tuning_curves.png
	$(PYTHON) -m tools.plots settling build/signoff/orcdqs/spec/loop doc/settling.png
	$(PYTHON) -m tools.plots noise build/signoff/orcdqs/spec/jitter/tt doc/phase_noise.png

# the datasheet's table of every row (doc/rows.rst) from the last whole signoff run; RUN names that run
RUN ?= the last signoff run
rows: venv
	$(PYTHON) -m tools.rows_table "$(RUN)"

# area estimate of every block, for the datasheet, after the gate currents that set each capacitor's kind
area: all
	$(PYTHON) -m tools.moscap_leakage
	$(PYTHON) -m tools.area

# each block's shortest bench at the crossings of the specification's ranges, doc/crossings.rst from the runs
crossings: all
	$(PYTHON) -m tools.crossings

clean:
	rm -rf build
