# -----------------------------------------------------------------------------
# Makefile    isebuf netlists, benches and checks
# -----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SPICEINIT:= $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
export PDK_ROOT PDK

CELLS    := isebuf_bias isebuf_input isebuf_replica isebuf_battery isebuf_output isebuf_comp
NETLISTS := $(CELLS:%=build/cells/%.spice)
BLOCKS   := $(patsubst benches/blocks/%.sp,%,$(wildcard benches/blocks/*.sp))
LAYOUTS  := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/isebuf_*.tcl))

.PHONY: all run check test signoff blocks layout clean $(BLOCKS:%=block-%)

FOLLOWER := function openloop settle offset supply psrr replica startup iq
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: $(NETLISTS)

# Netlists
build/cells/%.spice: cells/%.sch | build/cells
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set netlist_dir $(CURDIR)/build/cells; set undo_type memory' $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: symbols missing, wrong PDK?"; rm -f $@; exit 1; }

build/cells:
	mkdir -p $@

# Layouts
# Each cell is drawn in its own folder, because writeall leaves a hashed
# subcell for every changed device parameter.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/gds_layers.py
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$< </dev/null >magic.log 2>&1
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; echo "magic wrote no GDS for $<"; exit 1; }
	$(PYTHON_EXE) layout/gds_layers.py build/layout/$*/$*.gds $@

# Block benches at tt
blocks: $(BLOCKS:%=block-%)

$(BLOCKS:%=block-%): block-%: benches/blocks/%.sp $(NETLISTS)
	@rm -rf build/blocks/$* && mkdir -p build/blocks/$*
	@cp $(SPICEINIT) build/blocks/$*/.spiceinit
	cd build/blocks/$* && ngspice -b ../../../$< 2>&1 | tee run.log | grep -E '^[a-z_0-9]+ *= ' ; \
	  ! grep -qiE '^error|fatal' run.log

# Follower benches at tt
run: $(NETLISTS)
	@for bench in $(FOLLOWER); do \
	  signoff sim signoff/isebuf.toml $$bench --corner tt | grep -E '^row |^stretch ' || exit 1; \
	done

# Test command
check: test signoff
	@echo "--- signoff/pending"; cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

signoff: $(NETLISTS) layout
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
