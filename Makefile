# orcdqs build and runs

PYTHON_VENV := build/venv
PYTHON := $(PYTHON_VENV)/bin/python
LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_subckt 1; set undo_type memory'

.SECONDARY:

.PHONY: all netlists venv test signoff check lock-transient time-segment flow plots area clean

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

# LONG RUNS (recorded in the datasheet, not part of CI)
lock-transient: all
	signoff sim signoff/orcdqs.toml lock_long --corner tt
	$(PYTHON) -m tools.plots lock build/signoff/orcdqs.sim.lock_long/spec/lock_long/tt doc/lock_transient.png

time-segment: all
	signoff sim signoff/orcdqs.toml segment --corner tt

# the logic through the stock OpenROAD flow, slow and fast corners
flow: venv
	$(PYTHON) -m benches.flow

# the datasheet's plots from the last whole signoff run
plots: all
	$(PYTHON) -m tools.plots tuning build/signoff/orcdqs/spec/ring doc/tuning_curves.png
	$(PYTHON) -m tools.plots settling build/signoff/orcdqs/spec/loop doc/settling.png
	$(PYTHON) -m tools.plots noise build/signoff/orcdqs/spec/jitter/tt doc/phase_noise.png

# area estimate of every block, for the datasheet, after the gate currents that set each capacitor's kind
area: all
	$(PYTHON) -m tools.moscap_leakage
	$(PYTHON) -m tools.area

clean:
	rm -rf build
