# Limba build, benches and sign-off

SHELL := /bin/bash
CELLS := cg_stage cas_stage sf_buffer bias_ref supply_decap
BENCHES := sparam noise compression function startup ringing
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

# xschem wants a writable ~/.xschem; a private home keeps CI independent of the caller's HOME
XSCHEM_HOME := $(CURDIR)/build/xschem_home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set undo_type memory'

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists benches budget datasheet plots p1db test unit signoff clean

all: netlists benches budget

netlists: $(NETLISTS)

build/netlist/%.spice: design/%.sch
	@mkdir -p $(XSCHEM_HOME)/.xschem build/netlist
	$(XSCHEM) -o build/netlist --netlist_filename $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit header"; rm -f $@; exit 1; }

# one bench at one corner each; a missed row is printed, a bench that prints no figure stops the build
benches: netlists
	@mkdir -p build/benches
	@for bench in $(BENCHES); do \
	  log=build/benches/$$bench.$(CORNER).log; \
	  signoff sim signoff/lna.toml $$bench --corner $(CORNER) > $$log 2>&1; \
	  grep -q "^$$bench $(CORNER)\( ramp=[^:]*\)\?: " $$log || { echo "bench $$bench printed no figure at $(CORNER): see $$log"; exit 1; }; \
	  grep -E "^($$bench $(CORNER)|row )" $$log; \
	done

# node gains and noise shares for the datasheet
budget: netlists
	@mkdir -p build/benches
	signoff sim signoff/lna.toml budget --corner typical --schematic > build/benches/budget.typical.log 2>&1
	tclsh scripts/budget.tcl build/signoff/lna.sim.budget/spec/budget/typical/run.log typical > doc/budget.rst

# datasheet plots at typical; needs gnuplot with the pngcairo terminal
plots: netlists
	@mkdir -p build/benches
	signoff sim signoff/lna.toml curves --corner typical --schematic > build/benches/curves.typical.log 2>&1
	tclsh scripts/plots.tcl build/signoff/lna.sim.curves/spec/curves/typical doc/plots

# corner tables from the last signoff run
datasheet:
	tclsh scripts/datasheet.tcl build/signoff/lna/spec > doc/corners.md

# input 1 dB compression point at the four corners, outside CI
p1db: netlists
	@mkdir -p build/benches
	signoff sim signoff/lna.toml p1db --corner typical,slow_cold,slow_hot,fast_cold -j 4 > build/benches/p1db.log 2>&1
	tclsh scripts/p1db.tcl build/benches/p1db.log build/signoff/lna.sim.p1db/spec/p1db > build/benches/p1db.md
	mv build/benches/p1db.md doc/p1db.md

unit:
	tclsh tests/all.tcl

signoff: netlists
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/signoff.$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff.$$(basename $$config .toml).log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: netlists unit signoff

clean:
	rm -rf build
