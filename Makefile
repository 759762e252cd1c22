# ------------------------------------------------------------------------------
# Makefile  Netlists, sequencer build and tests for Onastim
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC ?= $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
VENV     = build/venv
PYTHON   = $(VENV)/bin/python
PATHVENV = PATH=$(CURDIR)/$(VENV)/bin:$$PATH

# pyenv's shims want a HOME with pyenv in it, so take the interpreter by path
PYTHON_BASE ?= $(firstword $(wildcard /root/.pyenv/versions/3.11.*/bin/python3) python3)

CELLS    = ona_bias ona_dac ona_sink ona_ota ona_comp ona_ctrl ona_ls ona_bridge ona_shg ona_core
NETLISTS = $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl test signoff check channel clean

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

# ------------------------------------------------------------------------------
# Sequencer for d_cosim
# ------------------------------------------------------------------------------

rtl: build/rtl/ona_seq.vvp build/rtl/ona_seq.cosim.spice

build/rtl/ona_seq.vvp: rtl/ona_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s ona_seq -o $@ $<

# ngspice lowers the case of sim_args and leaves $ROOT unexpanded there, so the
# model card carries the absolute path and decks reach it by .include $ROOT/...
build/rtl/ona_seq.cosim.spice: build/rtl/ona_seq.vvp
	printf '%s\n' '* ona_seq.cosim.spice  Sequencer model card, made by make rtl' \
	  '.model ona_seq d_cosim simulation="ivlng" sim_args=["$(CURDIR)/$<"]' > $@

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

# the EDA tools' Python has the klayout module
PYTHON_EXE ?= $(firstword $(wildcard /opt/eda/bin/python3) python3)

.PHONY: layout layout-png
all: layout
layout: build/layout/ona_core.gds

# the core's netlist holds the sink and op-amp subcircuits
build/xschem/ona_core.spice: xschem/ona_sink.sch xschem/ona_sink.sym xschem/ona_ota.sch xschem/ona_ota.sym

build/layout/ona_core.gds: layout/ona_core.py
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/ona_core.py $@

# the committed picture is made here only
layout-png: build/layout/ona_core.gds
	$(PYTHON_EXE) layout/ona_core_png.py $< doc/ona_core_layout.png

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

# pinned packages of requirements.txt in a local environment
$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Sign-off and the main job
# ------------------------------------------------------------------------------

# Every configuration runs whole, the pending list is printed whatever the
# verdicts, and any failed verdict fails the target.
CONFIGS = signoff/onastim.toml signoff/ona_core.toml

signoff: all $(VENV)/ready
	status=0; for config in $(CONFIGS); do \
	  $(PATHVENV) signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

check: test signoff

# Four pulses at tt, the imbalance and a plot of the electrode. A missed row
# makes signoff sim exit 1, which must not stop the plot.
channel: all $(VENV)/ready
	-$(PATHVENV) signoff sim signoff/onastim.toml channel --corner tt
	$(PYTHON) benches/channel_plot.py \
	  build/signoff/onastim.sim.channel/spec/channel/tt/channel.dat doc/channel_tt.png

clean:
	rm -rf build
