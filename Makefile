# icdqlink: one Makefile drives netlists, benches, plots and tests.
#   make netlist   every leaf schematic (cells/*.sch) to build/netlist/NAME.spice, through xschem
#   make lane      the whole lane at the typical corner (signoff sim), and its eye plot
#   make test      the tests of the project's own measurement code (pytest)
#   make signoff   signoff run, whole
PYTHON  ?= python3
XSCHEM  ?= xschem
CELLS   := $(basename $(notdir $(wildcard cells/*.sch)))
NETLIST := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist lane test signoff channel plots clean
all: netlist

netlist: $(NETLIST)

# xschem comments out the top cell's .subckt line; signoff restores it. Each netlist is made
# alone (a few xschem runs at once at most), with undo kept in memory.
build/netlist/%.spice: cells/%.sch cells/%.sym $(wildcard cells/finfet/*.sym) xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --tcl 'set undo_type memory' --rcfile xschemrc -o build/netlist $< > build/netlist/$*.xschem.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/netlist/$*.xschem.log)"; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
