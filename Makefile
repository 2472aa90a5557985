# icdqlink: one Makefile drives netlists, benches, plots and tests.
#   make netlist   every leaf schematic (cells/*.sch) to build/netlist/NAME.spice, through xschem
#   make logicsim  the logic's Verilator images (tb/train_tb.sv and tb/logic_tb.sv over rtl/) in
#                  build/logicsim, each named by a digest of its sources (icdqlink/logicsim.py)
#   make lane      the whole lane at one corner (LANE_CORNER=tt, ss or ff; signoff sim), and its eye plot
#   make txeye     the transmitter's eye at the far pad without the whole lane (CORNER=tt, ss or ff)
#   make lane-long the lane on PRBS15 (432 bits) at LONG_CORNER (ss unless given), outside CI
#   make test      the tests of the project's own measurement code (pytest)
#   make signoff   signoff run, whole
#   make design BENCH=NAME CORNER=C [ARGS=...]   a design run of benches/NAME.py outside the
#                  sign-off (header from the locked corners, folder under build/work)
PYTHON  ?= python3
XSCHEM  ?= xschem
CELLS   := $(basename $(notdir $(wildcard cells/*.sch)))
NETLIST := $(CELLS:%=build/netlist/%.spice)

SIGNOFF ?= signoff
CONFIG  := signoff/icdqlink.toml
RUNS    := build/signoff/icdqlink.sim

.PHONY: all setup netlist logicsim lane lane-long txeye test signoff channel plots clean design driver-mismatch
all: netlist

# Everything the two README commands need on a fresh machine: the Python packages the project
# imports, and xschem's per-user folder.
setup: build/.setup
build/.setup: requirements.txt
	@mkdir -p build $(HOME)/.xschem
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: setup $(NETLIST)

# The benches build a missing image themselves (one build at a time, under a lock); building
# both first keeps that cost out of the runs that start together.
logicsim: setup
	$(PYTHON) -m icdqlink.logicsim

# xschem comments out the top cell's .subckt line; signoff restores it. Each netlist is made
# alone (a few xschem runs at once at most), with undo kept in memory.
build/netlist/%.spice: cells/%.sch cells/%.sym $(wildcard cells/finfet/*.sym) xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --tcl 'set undo_type memory' --rcfile xschemrc -o build/netlist $< > build/netlist/$*.xschem.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/netlist/$*.xschem.log)"; rm -f $@; exit 1; }

# The lane at one corner (CORNER=tt, ss or ff; tt unless given) at the specification's wire load,
# through the sign-off's simulation: the model, the logic on the model, the transistor lane on
# the codes it found; then the eye plot of that run.
LANE_CORNER ?= tt
lane: netlist
	$(SIGNOFF) sim $(CONFIG) lane --corner $(LANE_CORNER) --at cwire=1.5e-16
	$(PYTHON) benches/plot_eye.py $(RUNS).lane/spec/lane/$(LANE_CORNER)_cwire_1.5e-16/eye.npz docs/plots/eye_$(LANE_CORNER).png

# The lane on a longer pattern than PRBS7 (PRBS15 from a seed of its own, 432 checked bits), a
# design bench outside the sign-off and outside CI (benches/design.toml, lane_long), at the
# specification's wire load; it prints the lane's figures without model_error_pct.
LONG_CORNER ?= ss
lane-long: netlist
	$(SIGNOFF) sim benches/design.toml lane_long --corner $(LONG_CORNER) --at cwire=1.5e-16

# The transmitter's design bench at one corner (benches/txeye.py), through the sign-off's simulation.
CORNER ?= tt
txeye: netlist
	$(SIGNOFF) sim benches/design.toml txeye --corner $(CORNER)

# The driver over the specification's mismatch run (32 seeds, both wire loads) at one corner
# (CORNER=tt, ss or ff), outside the sign-off (benches/design.toml, driver_mismatch).
driver-mismatch: netlist logicsim
	$(SIGNOFF) sim benches/design.toml driver_mismatch --corner $(CORNER)

channel: netlist
	$(SIGNOFF) sim $(CONFIG) channel --corner tt
	$(PYTHON) benches/plot_channel.py

test: netlist logicsim
	$(PYTHON) -m pytest -q tests

signoff: netlist
	$(SIGNOFF) run $(CONFIG)

# A design run of one bench at one corner, outside the sign-off (refdac, slicer, slicer_timing,
# rx_padcap, rx_pattern, txser), e.g. make design BENCH=rx_pattern CORNER=tt ARGS="--ck2-delay 60"
BENCH  ?=
CORNER ?= tt
ARGS   ?=
design: netlist
	@test -n "$(BENCH)" || { echo "make design: set BENCH to a script of benches/ (make design BENCH=refdac CORNER=tt)"; exit 1; }
	$(PYTHON) benches/$(BENCH).py --corner $(CORNER) $(ARGS)

clean:
	rm -rf build

# The logic: synthesis check (Yosys, built-in read_slang; fails on an error or a latch) and its
# cell count, and the logic bench (Verilator on the views, the reset test in Icarus; the sign-off's logic bench).
.PHONY: synth logic
synth:
	@mkdir -p build
	yosys -q -l build/synth.log rtl/synth.ys > /dev/null
	@grep -E '^ +[0-9]+ +cells$$' build/synth.log | tail -1

logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt
