# lauwin: build the LNA from source, sign it off, and test the tool

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
VENV := .venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: setup netlist layout check rules window mc signoff test bench-window clean

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

netlist: build/netlist/lna.spice

# xschem needs a writable ~/.xschem even in batch, so it runs with a HOME of its own under build/
# and leaves the user's HOME alone (an empty HOME would have put .xschem at the root)
XSCHEM_HOME := $(CURDIR)/build/xschem-home
build/netlist/lna.spice: designs/lna/lna.sch designs/lna/lna.param lauwin/params.py | setup
	mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	cd build/netlist && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1' \
		-o . -N lna.xschem.spice $(CURDIR)/designs/lna/lna.sch
	test -s build/netlist/lna.xschem.spice
	$(PYTHON) -m lauwin.params designs/lna/lna.param build/netlist/lna.xschem.spice $@

layout: build/gds/lna.gds

build/gds/lna.gds: designs/lna/lna.param $(wildcard lauwin/layout/*.py) | setup
	mkdir -p build/gds
	$(PYTHON) -m lauwin.layout.lna designs/lna/lna.param $@

# signoff's LVS passes a res_high_po head without licon, so the cuts are counted here
check: layout build/check/currents.toml
	$(PYTHON) -m lauwin.layout.heads build/gds/lna.gds
	$(PYTHON) -m lauwin.layout.density build/gds/lna.gds build/check/currents.toml --config signoff/lna.toml

# branch currents at every corner of the signoff configuration, the input of the current-density check
build/check/currents.toml: build/netlist/lna.spice designs/lna/benches/currents.sp signoff/lna.toml \
		signoff/lna.limits.toml lauwin/layout/density.py | setup
	mkdir -p build/check
	$(PYTHON) -m lauwin.layout.density --simulate build/netlist/lna.spice signoff/lna.toml $@

# the project's own rule deck: the input pair inside one closed p-tap ring tied to vss
rules: layout
	mkdir -p build/rules
	klayout -b -r rules/lna.lydrc -rd input=build/gds/lna.gds -rd report=build/rules/lna.lyrdb

# full window studies run outside CI; JOBS sets the worker count
JOBS ?= $(shell nproc)
window: netlist
	$(VENV)/bin/lauwin window designs/lna/study.toml -j $(JOBS)

# Monte Carlo at the pick when lauwin pick has written one, else at the sizes in lna.param.
# MC=process adds the kit's process variation to the mismatch. MC_STUDY, MC_PICK and MC_OUT run
# another study at another point, such as the design study's candidate (doc/study.rst).
MC_SAMPLES ?= 200
MC_STUDY ?= designs/lna/study.toml
MC_PICK ?= $(wildcard build/window/pick.toml)
MC_OUT ?= build/mc
mc: netlist
	@case "$(MC)" in ""|process) ;; *) echo "MC=$(MC): leave MC unset, or set MC=process" >&2; exit 1;; esac
	$(VENV)/bin/lauwin mc $(MC_STUDY) --samples $(MC_SAMPLES) -j $(JOBS) --out $(MC_OUT) \
		$(if $(filter process,$(MC)),--process) \
		$(if $(MC_PICK),--pick $(MC_PICK))

signoff: netlist layout
	signoff run signoff/lna.toml

test: setup netlist
	$(PYTHON) -m pytest -q tests

# the batch runner against one fresh ngspice process a point, printed and never asserted
bench-window: setup netlist
	$(PYTHON) -m lauwin.bench_window

clean:
	rm -rf build
