# -----------------------------------------------------------------------------
# Makefile    isebuf netlists, benches and checks
# -----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
export PDK_ROOT PDK

CELLS    := isebuf_bias isebuf_input isebuf_replica isebuf_battery isebuf_output isebuf_comp
NETLISTS := $(CELLS:%=build/cells/%.spice)
LEAVES   := $(patsubst signoff/%.toml,%,$(wildcard signoff/isebuf_*.toml))
LAYOUTS  := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/isebuf_*.tcl))

.PHONY: all run check test rules plots signoff blocks layout crossings levels mismatch diagnostics clean $(LEAVES:%=block-%)
.DELETE_ON_ERROR:

FOLLOWER := function openloop settle offset supply psrr replica startup iq
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: $(NETLISTS)

# Netlists
# A failed xschem run can leave a netlist with ports and no devices, which
# make would then take as up to date, so every failure removes the output.
build/cells/%.spice: cells/%.sch | build/cells
	@mkdir -p $(HOME)/.xschem
	@rm -f $@
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set netlist_dir $(CURDIR)/build/cells; set undo_type memory' $< \
	  >build/cells/$*.log 2>&1 || { cat build/cells/$*.log; echo "xschem failed on $<"; rm -f $@; exit 1; }
	@test -s $@ || { cat build/cells/$*.log; echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: symbols missing, wrong PDK?"; rm -f $@; exit 1; }
	@grep -qiE '^[xmrcqd]' $@ || { cat build/cells/$*.log; echo "$@: no devices"; rm -f $@; exit 1; }
	@echo "netlisted $<"

build/cells:
	mkdir -p $@

# Layouts
# Each cell is drawn in its own folder, because writeall leaves a hashed
# subcell for every changed device parameter.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/rows.tcl layout/gds_layers.py
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$< </dev/null >magic.log 2>&1
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; echo "magic wrote no GDS for $<"; exit 1; }
	$(PYTHON_EXE) layout/gds_layers.py build/layout/$*/$*.gds $@

# Block benches at tt
# Each drawn leaf's configuration names its benches, which signoff runs on
# the extraction.
blocks: $(LEAVES:%=block-%)

$(LEAVES:%=block-%): block-%: $(NETLISTS) layout
	signoff sim signoff/$*.toml --corner tt \
	  $$($(PYTHON) -c "import tomllib; print(*(b['name'] for b in tomllib.load(open('signoff/$*.toml', 'rb'))['bench']))")

# Follower benches at tt
# Each bench's rows are shown, and a bench whose rows are missed or not
# measured stops the target with signoff's own status.
run: $(NETLISTS) layout
	@mkdir -p build/run
	@for bench in $(FOLLOWER); do \
	  signoff sim signoff/isebuf.toml $$bench --corner tt >build/run/$$bench.log 2>&1; status=$$?; \
	  grep -E '^row |^stretch ' build/run/$$bench.log; \
	  [ $$status -eq 0 ] || { tail -3 build/run/$$bench.log; exit $$status; }; \
	done

# Records outside CI
# Crossing corners, loop gain against input level and the trim spread with
# mismatch, each written to doc/ by isebuf/records.py.
crossings levels mismatch: $(NETLISTS) layout
	$(PYTHON) -m isebuf.records $@

# Review diagnostics on the schematic
diagnostics: $(NETLISTS)
	@for bench in balance switches replica_step pins; do \
	  signoff sim benches/diagnostics.toml $$bench --schematic || exit 1; \
	done

# Own rule checks
# LU.b and the wide-metal spaces on every built layout, by isebuf/rules.py.
rules: layout
	$(PYTHON) -m isebuf.rules $(LAYOUTS)

# Datasheet plots
# From a sign-off run (PLOT_RUN) and the assembled cell's layout, into doc/.
PLOT_RUN  ?= build/signoff/isebuf
PLOT_CELL ?= isebuf_open

plots:
	$(PYTHON) -m isebuf.plots $(PLOT_RUN) --cell $(PLOT_CELL)

# Test command
check: test rules signoff
	@echo "--- signoff/pending"; cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

signoff: $(NETLISTS) layout
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
