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

.PHONY: help deps netlist kit loop loop-corners powerup-corners test pytest signoff pending plots clean
help:
	@echo "make netlist   xschem leaves -> build/netlist/*.spice (subcircuits with diffusion areas)"
	@echo "make kit       build/kit/CORNER.spice: model headers for the design decks in benches/blocks"
	@echo "make loop      the loop bench at tt through signoff: lock time and power (the main job)"
	@echo "make loop-corners     the whole transistor loop from calibration's end state, five corners (hours)"
	@echo "make powerup-corners  the transistor loop's lock from power-up, five corners (hours)"
	@echo "make test      pytest, then signoff run signoff/plarx.toml, then signoff/pending"
	@echo "make plots     docs/lock_tt.png from the last loop run's data (RUN=folder NAME='run name')"

netlist: $(NETLISTS)
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

kit: $(KIT)
build/kit/%.spice: benches/kit.sh
	@mkdir -p $(@D)
	benches/kit.sh $* > $@

# python packages, once a machine (the stamp under build/)
DEPS := build/deps.stamp
deps: $(DEPS)
$(DEPS):
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet numpy scipy control cocotb pytest matplotlib
	@touch $@

loop: deps netlist
	signoff sim signoff/plarx.toml loop --corner tt

# Long sweeps outside CI, by hand; each corner runs N = 16 and 12 side by side (two ngspice processes), so
# `make -j1` keeps two at once. Figures and failures go to build/run/SWEEP/CORNER.txt, then SWEEP.txt.
loop-corners: $(patsubst %,build/run/loop-corners/%.txt,$(CORNERS))
	@for c in $(CORNERS); do echo "== $$c"; cat build/run/loop-corners/$$c.txt; done | tee build/run/loop-corners.txt
powerup-corners: $(patsubst %,build/run/powerup-corners/%.txt,$(CORNERS))
	@for c in $(CORNERS); do echo "== $$c"; cat build/run/powerup-corners/$$c.txt; done | tee build/run/powerup-corners.txt
build/run/loop-corners/%.txt: deps netlist kit
	@mkdir -p $(@D)/$*
	-nice $(PYTHON) benches/loop.py loop --whole --corner $* --folder $(@D)/$* > $@.tmp 2>&1; \
	  echo "exit $$? ($$(date -u +%FT%TZ))" >> $@.tmp; mv $@.tmp $@
build/run/powerup-corners/%.txt: deps netlist kit
	@mkdir -p $(@D)/$*
	-nice $(PYTHON) benches/loop.py loop --powerup --corner $* --folder $(@D)/$* > $@.tmp 2>&1; \
	  echo "exit $$? ($$(date -u +%FT%TZ))" >> $@.tmp; mv $@.tmp $@

pytest: deps netlist kit
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/plarx.toml

pending:
	@echo "== signoff/pending: what is not met or not built yet"; grep -vE '^[[:space:]]*(#|$$)' signoff/pending

# The README's test command: pytest, the sign-off run, then the pending list. The sign-off verdict
# is signoff's own; its exit code is this target's.
test: pytest
	@rc=0; signoff run signoff/plarx.toml || rc=$$?; $(MAKE) --no-print-directory pending; exit $$rc

# The lock plot from a loop run's own data: by default the last `make loop` (signoff sim at tt).
RUN  ?= build/signoff/plarx.sim.loop/spec/loop/tt
NAME ?= make loop (signoff sim signoff/plarx.toml loop --corner tt)
plots:
	$(PYTHON) docs/plots/lock.py $(RUN) "$(NAME)"

clean:
	rm -rf build
