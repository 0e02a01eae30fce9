# -----------------------------------------------------------------------------
# Makefile    isebuf netlists, benches and checks
# -----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SPICEINIT:= $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
export PDK_ROOT PDK

CELLS    := isebuf_bias isebuf_input isebuf_replica isebuf_battery isebuf_output isebuf_comp
NETLISTS := $(CELLS:%=build/cells/%.spice)
BLOCKS   := $(patsubst benches/blocks/%.sp,%,$(wildcard benches/blocks/*.sp))

.PHONY: all run check test signoff blocks clean $(BLOCKS:%=block-%)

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

signoff: $(NETLISTS)
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
