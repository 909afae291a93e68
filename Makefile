# Limba build, benches and sign-off

SHELL := /bin/bash
PYTHON_EXE ?= python3
CELLS := cg_stage cas_stage sf_buffer bias_ref supply_decap step_bias
BENCHES := sparam sparam_low noise compression function startup ringing mode package model
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

# xschem wants a writable ~/.xschem; a private home keeps CI independent of the caller's HOME
XSCHEM_HOME := $(CURDIR)/build/xschem_home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set undo_type memory'

NETLISTS := $(CELLS:%=build/netlist/%.spice)

# drawn core: Magic writes build/gds/raw, then KLayout adds EXTBlock over each rppd
DRAWN := cg_stage cas_stage
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS := $(DRAWN:%=build/gds/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)
LAYOUT_PLOTS := $(DRAWN:%=doc/plots/%.png)

.PHONY: all netlists schematics layout layout_plots extract merged mismatch model benches budget datasheet plots p1db currents crossings crossings_schematic sensitivity package supply touchstone test unit signoff clean

# Neither all nor test writes doc/. Only the targets whose comment says so do.
all: netlists model benches

netlists: $(NETLISTS)

build/netlist/%.spice: design/%.sch
	@mkdir -p $(XSCHEM_HOME)/.xschem build/netlist
	$(XSCHEM) -o build/netlist --netlist_filename $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit header"; rm -f $@; exit 1; }

# Pictures of the leaf schematics for their documents, written into doc/schematics.
# The canvas follows each drawing's aspect. The title block's absolute path and file
# date are taken out, so a picture changes only with its drawing.
SCHEMATIC_SVGS := $(CELLS:%=doc/schematics/%.svg)
SVG_SIZE_bias_ref := 4400 1500
SVG_SIZE_supply_decap := 2000 1300
SVG_SIZE_step_bias := 4600 2000
XSCHEM_SVG := HOME=$(XSCHEM_HOME) xschem -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set undo_type memory; set dark_colorscheme 0'

schematics: $(SCHEMATIC_SVGS)

doc/schematics/%.svg: design/%.sch
	@mkdir -p $(XSCHEM_HOME)/.xschem build/schematics doc/schematics
	$(XSCHEM_SVG) -o build/schematics --command 'xschem print svg build/schematics/$*.svg $(or $(SVG_SIZE_$*),2000 1500)' $<
	@test -s build/schematics/$*.svg || { echo "xschem wrote no picture of $*"; exit 1; }
	sed -E -e 's|$(CURDIR)/||' -e '/>[0-9]{4}-[0-9]{2}-[0-9]{2} +[0-9]{2}:[0-9]{2}:[0-9]{2}</d' \
	  -e '1a <!-- written by make schematics from design/$*.sch -->' build/schematics/$*.svg > $@

# the drawn cells and their merged extraction, which the amplifier's benches simulate
layout: $(GDS) $(MERGED)

build/gds/raw/cg_stage.gds build/gds/raw/cas_stage.gds &: layout/core.tcl
	@mkdir -p build/gds/raw
	$(MAGIC) layout/core.tcl > build/gds/raw/magic.log 2>&1 || { tail -n 20 build/gds/raw/magic.log; exit 1; }
	@for cell in $(DRAWN); do test -s build/gds/raw/$$cell.gds || { echo "Magic wrote no $$cell.gds: see build/gds/raw/magic.log"; exit 1; }; done

build/gds/%.gds: build/gds/raw/%.gds layout/extblock.py
	$(PYTHON_EXE) layout/extblock.py $< $@

# cell pictures for doc/layout.md
layout_plots: $(LAYOUT_PLOTS)

doc/plots/%.png: build/gds/%.gds layout/snapshot.py
	klayout -zz -rd gds=$< -rd png=$@ -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -r layout/snapshot.py

# Verilog-A model, outside build/signoff because every signoff run empties that folder
model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	@mkdir -p build/model
	openvaf $< -o $@

# Extracted netlists of the drawn cells: Magic's, in build/extracted (read by tests/layout.test),
# and a copy with each device's parallel fingers merged into one instance with m, in
# build/merged, which signoff/lna.toml names as the cells' extraction. doc/layout.md (Merged
# fingers) gives the figures of both and the run times.
extract merged: $(MERGED)

build/merged/%.spice: build/gds/%.gds build/netlist/%.spice layout/extract.toml scripts/merge_fingers.tcl
	@mkdir -p build/merged
	signoff extract layout/extract.toml $* > build/extract.$*.log 2>&1 || { tail -n 20 build/extract.$*.log; exit 1; }
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

# one bench at one corner each; a missed row is printed, a bench that prints no figure stops the build
benches: netlists layout model
	@mkdir -p build/benches
	@for bench in $(BENCHES); do \
	  log=build/benches/$$bench.$(CORNER).log; \
	  signoff sim signoff/lna.toml $$bench --corner $(CORNER) > $$log 2>&1; \
	  grep -q "^$$bench $(CORNER)\( ramp=[^:]*\)\?: " $$log || { echo "bench $$bench printed no figure at $(CORNER): see $$log"; exit 1; }; \
	  grep -E "^($$bench $(CORNER)|row )" $$log; \
	done

# node gains and noise shares at typical and at slow_hot, where NF is highest
budget: netlists
	@mkdir -p build/benches
	signoff sim signoff/lna.toml budget --corner typical,slow_hot --schematic > build/benches/budget.log 2>&1
	{ tclsh scripts/budget.tcl build/signoff/lna.sim.budget/spec/budget/typical/run.log typical && echo && \
	  tclsh scripts/budget.tcl build/signoff/lna.sim.budget/spec/budget/slow_hot/run.log slow_hot; } > build/benches/budget.rst
	mv build/benches/budget.rst doc/budget.rst

# datasheet plots at typical into doc/plots; needs gnuplot with the pngcairo terminal,
# and the p1db bench's run from make p1db for the transistor points of pout.png
plots: netlists layout model
	@mkdir -p build/benches
	signoff sim signoff/lna.toml curves --corner typical > build/benches/curves.typical.log 2>&1
	tclsh scripts/plots.tcl build/signoff/lna.sim.curves/spec/curves/typical doc/plots build/benches/curves.typical.log
	signoff sim signoff/lna.toml model --corner typical --samples 0 --out build/benches/model.typical > build/benches/model.typical.log 2>&1
	tclsh scripts/pout.tcl build/benches/p1db.log $(wildcard build/signoff/lna.sim.p1db/spec/p1db/typical*/run.log) \
	  build/benches/model.typical/spec/model/typical/model/parameters.spice build/pout doc/plots/pout.png

# corner tables and the results tables of README.md and doc/datasheet.md, from the last signoff run
datasheet:
	tclsh scripts/datasheet.tcl build/signoff/lna/spec build/signoff.lna.log > build/corners.md
	mv build/corners.md doc/corners.md
	tclsh scripts/results.tcl build/signoff/lna build/signoff.lna.log signoff/lna.limits.toml signoff/lna.toml README.md doc/datasheet.md

# Input 1 dB compression point at the four corners in both modes, outside CI. The
# sweeps start a few dB under compression because each level is a long transient.
# P1DB_LOW_CORNERS=typical,slow_cold shortens the low-gain sweep.
P1DB_LOW_CORNERS ?= typical,slow_cold,slow_hot,fast_cold
p1db: netlists layout
	@mkdir -p build/benches
	signoff sim signoff/lna.toml p1db --corner typical,slow_cold,slow_hot,fast_cold -j 2 --at first_dbm=-18 > build/benches/p1db.log 2>&1
	@rm -rf build/benches/p1db_low
	signoff sim signoff/lna.toml p1db --corner $(P1DB_LOW_CORNERS) -j 2 --at lo_high=1 --at first_dbm=-14 --out build/benches/p1db_low > build/benches/p1db_low.log 2>&1
	tclsh scripts/p1db.tcl build/signoff/lna.sim.p1db/spec/p1db build/benches/p1db_low/spec/p1db > build/benches/p1db.md
	mv build/benches/p1db.md doc/p1db.md

# Runs outside CI. Each writes its logs under build/ and its record in doc/. A bench
# that fails or a missed row is written down in the record and does not stop the run.
LOCKED := typical slow_cold slow_hot fast_cold
CROSSINGS := slow_cold_high fast_hot_low fast_hot_high typical_rc_slow typical_rc_fast \
	slow_cold_rc_fast slow_hot_rc_fast fast_cold_rc_slow
SIM_LOG = { echo "command: signoff sim $(1)"; signoff sim $(1) -j $(or $(3),1) --out $(2).run; echo "exit: $$?"; } > $(2).log 2>&1

# Mismatch draws at slow_cold on the extracted core, for the benches whose operating point
# is hardest to find there. Every draw is listed in the record, with or without its figures.
MISMATCH_BENCHES := compression sparam_low
MISMATCH_SAMPLES ?= 50
mismatch: netlists layout
	@rm -rf build/mismatch; mkdir -p build/mismatch
	@for bench in $(MISMATCH_BENCHES); do \
	  echo "mismatch: $$bench at slow_cold, $(MISMATCH_SAMPLES) draws"; \
	  $(call SIM_LOG,signoff/lna.toml $$bench --corner slow_cold --samples $(MISMATCH_SAMPLES),build/mismatch/$$bench.slow_cold,2); \
	done
	tclsh scripts/record.tcl mismatch build/mismatch doc/mismatch.md > build/mismatch.md
	mv build/mismatch.md doc/mismatch.md

# The currents bench prints M1's gm only where device_probes is set, which needs the
# schematic (the extracted M1 is renumbered), so this table is made on the schematic.
currents: netlists
	@rm -rf build/currents; mkdir -p build/currents
	@printf 'include = "tb/crossings.toml"\n\n[spice]\ninit = ["set device_probes"]\n' > build/currents/probes.toml
	@for corner in $(LOCKED) $(CROSSINGS); do \
	  $(call SIM_LOG,build/currents/probes.toml currents --corner $$corner --schematic,build/currents/$$corner); \
	done
	tclsh scripts/record.tcl currents build/currents > doc/currents.md

# crossings on the extracted core, and crossings_schematic on the schematics alone
crossings: NETLIST_FLAG :=
crossings_schematic: NETLIST_FLAG := --schematic
crossings crossings_schematic: netlists layout
	@rm -rf build/$@; mkdir -p build/$@
	@for corner in $(CROSSINGS); do \
	  for bench in sparam sparam_low noise compression function mode loop currents startup; do \
	    echo "$@: $$bench at $$corner"; \
	    $(call SIM_LOG,tb/crossings.toml $$bench --corner $$corner --samples 0 $(NETLIST_FLAG),build/$@/$$bench.$$corner); \
	  done; \
	done
	@for corner in $(LOCKED); do \
	  echo "$@: startup at $$corner with a 1 ms ramp"; \
	  $(call SIM_LOG,signoff/lna.toml startup --corner $$corner --samples 0 --at ramp=1m $(NETLIST_FLAG),build/$@/startup.$$corner); \
	done
	tclsh scripts/record.tcl crossings build/$@ > build/$@.md
	mv build/$@.md doc/$@.md

# SENSITIVITY_FLAGS=--schematic runs every variant on the schematics while the layout lags
SENSITIVITY_FLAGS ?=
sensitivity: netlists layout
	@rm -rf build/sensitivity
	@for variant in specified winding pad both network network_winding esd esd_network; do \
	  mkdir -p build/sensitivity/$$variant; \
	  config=build/sensitivity/$$variant/lna.toml; \
	  if [ $$variant = specified ]; then config=signoff/lna.toml; else tclsh scripts/variant.tcl $$variant build/sensitivity/$$variant || exit 1; fi; \
	  benches="sparam noise"; [ $$variant = winding ] && benches="coil_q sparam noise"; \
	  for bench in $$benches; do \
	    corners="$(LOCKED)"; [ $$bench = coil_q ] && corners=typical; \
	    for corner in $$corners; do \
	      echo "sensitivity: $$bench at $$corner, $$variant"; \
	      $(call SIM_LOG,$$config $$bench --corner $$corner --samples 0 $(SENSITIVITY_FLAGS),build/sensitivity/$$variant/$$bench.$$corner); \
	    done; \
	  done; \
	done
	tclsh scripts/record.tcl sensitivity build/sensitivity > doc/sensitivity.md

# gain from the vdd pad to rfout at the four corners; SUPPLY_FLAGS=--schematic as for package
SUPPLY_FLAGS ?=
supply: netlists layout
	@rm -rf build/supply; mkdir -p build/supply
	@for corner in $(LOCKED); do \
	  echo "supply: $$corner"; \
	  $(call SIM_LOG,signoff/lna.toml supply --corner $$corner --samples 0 $(SUPPLY_FLAGS),build/supply/supply.$$corner); \
	done
	tclsh scripts/record.tcl supply build/supply > build/supply.md
	mv build/supply.md doc/supply.md

# Largest inductance between the IP's vss and the board, with rfin's source on the
# board, that keeps K above 1, by bisection. PACKAGE_FLAGS=--schematic runs it on
# the schematics while the layout lags.
PACKAGE_FLAGS ?=
package: netlists layout
	@rm -rf build/package
	tclsh scripts/package.tcl build/package -j 2 $(PACKAGE_FLAGS) > build/package.md
	mv build/package.md doc/package.md

# Touchstone files for integrators at the four corners, on the extracted core. Each
# corner's NF at 6 GHz from the file's noise parameters must agree with the noise
# bench within 0.1 dB, or the target stops.
touchstone: netlists layout
	@rm -rf build/touchstone; mkdir -p build/touchstone
	@for corner in $(LOCKED); do \
	  echo "touchstone: $$corner"; \
	  $(call SIM_LOG,signoff/lna.toml touchstone --corner $$corner --samples 0,build/touchstone/touchstone.$$corner); \
	  $(call SIM_LOG,signoff/lna.toml noise --corner $$corner --samples 0,build/touchstone/noise.$$corner); \
	  tclsh scripts/touchstone.tcl compare build/touchstone/touchstone.$$corner.log build/touchstone/noise.$$corner.log || exit 1; \
	  cp build/touchstone/touchstone.$$corner.run/spec/touchstone/$$corner/limba.s2p build/touchstone/limba_$$corner.s2p || exit 1; \
	done

unit: extract model
	tclsh tests/all.tcl

signoff: netlists layout model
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
