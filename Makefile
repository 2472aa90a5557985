# icdqlink: one Makefile drives netlists, benches, plots and tests.
#   make netlist   every leaf schematic (cells/*.sch) to build/netlist/NAME.spice, through xschem
#   make lane      the whole lane at the typical corner (signoff sim), and its eye plot
#   make test      the tests of the project's own measurement code (pytest)
#   make signoff   signoff run, whole
PYTHON  ?= python3
XSCHEM  ?= xschem
CELLS   := $(basename $(notdir $(wildcard cells/*.sch)))
NETLIST := $(CELLS:%=build/netlist/%.spice)

SIGNOFF ?= signoff
CONFIG  := signoff/icdqlink.toml
RUNS    := build/signoff/icdqlink.sim

.PHONY: all setup netlist lane test signoff channel plots clean
all: netlist

# Everything the two README commands need on a fresh machine: the Python packages the project
# imports, and xschem's per-user folder.
setup: build/.setup
build/.setup: requirements.txt
	@mkdir -p build $(HOME)/.xschem
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: setup $(NETLIST)

# xschem comments out the top cell's .subckt line; signoff restores it. Each netlist is made
# alone (a few xschem runs at once at most), with undo kept in memory.
build/netlist/%.spice: cells/%.sch cells/%.sym $(wildcard cells/finfet/*.sym) xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --tcl 'set undo_type memory' --rcfile xschemrc -o build/netlist $< > build/netlist/$*.xschem.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/netlist/$*.xschem.log)"; rm -f $@; exit 1; }

# The lane at the typical corner, through the sign-off's simulation, and its eye plot.
lane: netlist
	$(SIGNOFF) sim $(CONFIG) lane --corner tt
	$(PYTHON) benches/plot_eye.py $(RUNS).lane/spec/lane/tt/eye.npz docs/plots/eye_tt.png

channel: netlist
	$(SIGNOFF) sim $(CONFIG) channel --corner tt
	$(PYTHON) benches/plot_channel.py

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# The logic: synthesis check (Yosys, built-in read_slang; fails on an error or a latch) and its
# cell count, and the logic bench in Icarus (the sign-off's logic bench).
.PHONY: synth logic
synth:
	@mkdir -p build
	yosys -q -l build/synth.log rtl/synth.ys > /dev/null
	@grep -E '^ +[0-9]+ +cells$$' build/synth.log | tail -1

logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt
