# ------------------------------------------------------------------------------
# Makefile  Netlists, sequencer build and tests for Onastim
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC ?= $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS    = ona_bias ona_dac ona_sink ona_ota ona_comp ona_ctrl ona_ls ona_bridge
NETLISTS = $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl test signoff clean

all: netlists rtl

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no netlist for $*"; cat build/xschem/$*.log; exit 1; }

clean:
	rm -rf build
