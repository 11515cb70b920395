# Plarx: the multiphase receive clock PLL. `make help` lists the targets.
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNERS    := tt ss_hot ff_cold sf_cold fs_hot
SCH        := $(wildcard cells/*.sch)
NETLISTS   := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCH))
KIT        := $(patsubst %,build/kit/%.spice,$(CORNERS))
export PDK_ROOT

DRAWN      := ring_core ring_bias
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: help deps netlist kit layout lvs-ref extract extraction-factor flow loop loop-corners powerup-corners test pytest \
        signoff pending plots clean
help:
	@echo "make netlist   xschem leaves -> build/netlist/*.spice (subcircuits with diffusion areas)"
	@echo "make kit       build/kit/CORNER.spice: model headers for the design decks in benches/blocks"
	@echo "make layout    layout/*.tcl -> build/layout/*.mag (Magic): the drawn ring_core and ring_bias"
	@echo "make lvs-ref   build/lvs/*.spice: the drawn blocks' schematic netlists for LVS (no areas, no wire estimates)"
	@echo "make extract   build/extracted/*.spice: signoff's extraction of the drawn blocks (signoff/ring.toml)"
	@echo "make extraction-factor  the extracted ring over the wire-loaded schematic at the five corners"
	@echo "make flow      plarx_ctrl through the stock OpenROAD flow (sky130hd): slack, DRC, area, power"
	@echo "make loop      the loop bench at tt through signoff: lock time and power (the main job)"
	@echo "make loop-corners     the whole transistor loop from calibration's end state, five corners (hours)"
	@echo "make powerup-corners  the transistor loop's lock from power-up, five corners (hours)"
	@echo "make test      pytest, then signoff run signoff/plarx.toml, then signoff/pending"
	@echo "make plots     docs/lock_tt.png from the last loop run's data (RUN=folder NAME='run name')"

netlist: $(NETLISTS) build/netlist/ring_core.spice
# ring_core's schematic as the benches simulate it before extraction: ring_stage and the SPICE level with its
# estimated wire loads (spice/ring_core.spice)
build/netlist/ring_core.spice: build/netlist/ring_stage.spice spice/ring_core.spice
	cat $^ > $@
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

# The drawn blocks: one Magic Tcl script each (the kit's device generators, the block's own wiring).
layout: $(patsubst %,build/layout/%.mag,$(DRAWN))
build/layout/%.mag: layout/%.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< $(@D) > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@" >&2; exit 1; }

# LVS references: xschem's netlist without diffusion areas; ring_core's SPICE level without its wire estimates.
lvs-ref: $(patsubst %,build/lvs/%.spice,$(DRAWN))
build/lvs/ring_bias.spice: cells/ring_bias.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 1' -o $(@D) $<
	@grep -q '^\.subckt ring_bias' $@ || { echo "lvs-ref: $@ has no .subckt ring_bias" >&2; rm -f $@; exit 1; }
build/lvs/ring_core.spice: cells/ring_stage.sch spice/ring_core.spice
	@mkdir -p $(@D)/stage $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 1' -o $(@D)/stage $<
	{ cat $(@D)/stage/ring_stage.spice; grep -vE '^(cw[0-9]|\.param wire)' spice/ring_core.spice | sed 's/ *;.*$$//'; } > $@
	@test $$(grep -c '^x[0-9].* ring_stage$$' $@) -eq 4 || { echo "lvs-ref: $@ lacks four ring_stage" >&2; rm -f $@; exit 1; }

# signoff's own extraction (capacitance only), the netlist every bench simulates for a drawn block.
extract: layout lvs-ref
	signoff extract signoff/ring.toml $(DRAWN)
	for c in $(DRAWN); do $(PYTHON) benches/parallel.py build/extracted/$$c.spice build/extracted/merged/$$c.spice || exit 1; done

kit: $(KIT)
build/kit/%.spice: benches/kit.sh
	@mkdir -p $(@D)
	benches/kit.sh $* > $@

# python packages, once a machine (the stamp under build/)
DEPS := build/deps.stamp
deps: $(DEPS)
$(DEPS):
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet numpy scipy control cocotb pytest pytest-xdist matplotlib
	@touch $@

loop: deps netlist extract
	signoff sim signoff/plarx.toml loop --corner tt

# Long sweeps outside CI, by hand; each corner runs N = 16 and 12 side by side (two ngspice processes), so
# `make -j1` keeps two at once. Figures and failures go to build/run/SWEEP/CORNER.txt, then SWEEP.txt.
loop-corners: $(patsubst %,build/run/loop-corners/%.txt,$(CORNERS))
	@for c in $(CORNERS); do echo "== $$c"; cat build/run/loop-corners/$$c.txt; done | tee build/run/loop-corners.txt
powerup-corners: $(patsubst %,build/run/powerup-corners/%.txt,$(CORNERS))
	@for c in $(CORNERS); do echo "== $$c"; cat build/run/powerup-corners/$$c.txt; done | tee build/run/powerup-corners.txt
build/run/loop-corners/%.txt: deps netlist kit extract
	@mkdir -p $(@D)/$*
	-nice $(PYTHON) benches/loop.py loop --whole --corner $* --folder $(@D)/$* > $@.tmp 2>&1; \
	  echo "exit $$? ($$(date -u +%FT%TZ))" >> $@.tmp; mv $@.tmp $@
build/run/powerup-corners/%.txt: deps netlist kit extract
	@mkdir -p $(@D)/$*
	-nice $(PYTHON) benches/loop.py loop --powerup --corner $* --folder $(@D)/$* > $@.tmp 2>&1; \
	  echo "exit $$? ($$(date -u +%FT%TZ))" >> $@.tmp; mv $@.tmp $@

# The logic's OpenROAD flow by hand (signoff runs the same script as its flow bench).
flow: deps
	$(PYTHON) flow/run.py

# The extracted ring over the wire-loaded schematic, by hand at the five corners (build/run/xfactor.txt).
extraction-factor: deps netlist kit extract
	@for c in $(CORNERS); do echo "== $$c"; $(PYTHON) benches/xfactor.py --corner $$c || exit 1; done | tee build/run/xfactor.txt

pytest: deps netlist kit extract
	$(PYTHON) -m pytest -q -n $(JOBS) tests   # one test a core (pytest-xdist); the ngspice runs take slots too

# signoff's runs at once: one a core. Every ngspice run of every bench (and the flow and the logic bench) first
# takes one of nproc slots in $(PLARX_SLOTS) (benches/cores.py), so a bench may keep several runs going side by
# side and the machine is still never given more simulations than cores, on two cores as on eight; signoff's
# copies for its planted faults share the same slots.
JOBS ?= $(shell nproc)
export PLARX_SLOTS ?= $(CURDIR)/build/slots
# numpy's OpenBLAS starts a spinning thread a core at import (about 1 s of CPU a process on eight cores); signoff
# sets one thread for its benches, and so does every other target here
export OPENBLAS_NUM_THREADS ?= 1

signoff: netlist extract
	signoff run -j $(JOBS) signoff/ring.toml
	signoff run -j $(JOBS) signoff/plarx.toml

pending:
	@echo "== signoff/pending: what is not met or not built yet"; grep -vE '^[[:space:]]*(#|$$)' signoff/pending

# The README's test command: pytest, the sign-off runs of both configurations (the drawn blocks, then the
# whole specification), then the pending list. The sign-off verdicts are signoff's own; the exit code is
# the first failure's.
test: pytest
	@rc=0; signoff run -j $(JOBS) signoff/ring.toml || rc=$$?; signoff run -j $(JOBS) signoff/plarx.toml || { r=$$?; [ $$rc -ne 0 ] || rc=$$r; }; \
	  $(MAKE) --no-print-directory pending; exit $$rc

# The lock plot from a loop run's own data: by default the last `make loop` (signoff sim at tt).
RUN  ?= build/signoff/plarx.sim.loop/spec/loop/tt
NAME ?= make loop (signoff sim signoff/plarx.toml loop --corner tt)
plots:
	$(PYTHON) docs/plots/lock.py $(RUN) "$(NAME)"

clean:
	rm -rf build
