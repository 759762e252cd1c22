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

# ngspice lowers the case of sim_args and leaves $ROOT unexpanded there, and
# Icarus then waits with no output on a model it cannot open. The card names
# the model by its absolute path where that holds no capital, and otherwise
# through links in a folder under /tmp named by a hash of the checkout's path.
# It first includes a marker by the same path, so a path that does not resolve
# stops ngspice at once. The card is rewritten whenever the checkout moves.
SEQ_MODEL = build/rtl/ona_seq.vvp
SEQ_LINKS = /tmp/onastim-$(shell printf '%s' '$(CURDIR)' | md5sum | cut -c1-12)

build/rtl/ona_seq.cosim.spice: $(SEQ_MODEL) FORCE
	@printf '%s\n' '* ona_seq.vvp.spi  Marker beside the sequencer model, made by make rtl' > $(SEQ_MODEL).spi
	@root='$(CURDIR)'; \
	if [ "$$root" = "$$(printf '%s' "$$root" | tr A-Z a-z)" ]; then model="$$root/$(SEQ_MODEL)"; \
	else mkdir -p $(SEQ_LINKS) && \
	  ln -sfn "$$root/$(SEQ_MODEL)" $(SEQ_LINKS)/ona_seq.vvp && \
	  ln -sfn "$$root/$(SEQ_MODEL).spi" $(SEQ_LINKS)/ona_seq.vvp.spi || exit 1; \
	  model="$(SEQ_LINKS)/ona_seq.vvp"; \
	  echo "note: $$root holds capitals, so the sequencer card reaches its model through $(SEQ_LINKS)"; fi; \
	printf '%s\n' '* ona_seq.cosim.spice  Sequencer model card, made by make rtl' \
	  ".include $$model.spi" \
	  ".model ona_seq d_cosim simulation=\"ivlng\" sim_args=[\"$$model\"]" > $@.new; \
	if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

.PHONY: FORCE
FORCE:

# ------------------------------------------------------------------------------
# Verilog-A model of DAC and sink
# ------------------------------------------------------------------------------

.PHONY: model
all: model
model: build/model/ona_model.osdi

build/model/ona_model.osdi: model/ona_model.va
	@mkdir -p build/model
	openvaf $< -o $@

# 64 pulses in the transistor bridge, 1,024 pulses and every code on the model
# at tt, into doc/model_records.rst
.PHONY: model-records
model-records: all $(VENV)/ready
	$(PATHVENV) python3 tools/model_records.py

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

build/layout/%.gds: layout/%.py
	@mkdir -p build/layout
	$(PYTHON_EXE) $< $@

# The kit's antenna check in Magic on every drawn cell. The sign-off runs no
# antenna rules, so a violation or a check that did not finish fails here.
DRAWN = ona_core

.PHONY: antenna
antenna: $(DRAWN:%=build/layout/%.gds)
	$(PYTHON_BASE) layout/antenna.py $^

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
# verdicts, and any failed verdict fails the target. The configurations run
# side by side, because the core's DRC, LVS and extraction use one core each
# while the channel's benches fill the rest, and their logs are printed in turn.
CONFIGS = signoff/onastim.toml signoff/ona_core.toml

signoff: all $(VENV)/ready
	@mkdir -p build/logs
	status=0; pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(PATHVENV) signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	  pids="$$pids $$!"; \
	done; \
	wait $$pids; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "--- signoff run $$config ---"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

check: antenna test signoff

# ------------------------------------------------------------------------------
# Main job, plots and the code sweep
# ------------------------------------------------------------------------------

.PHONY: plots codesweep

CHANNEL_SPEC  = build/signoff/onastim.sim.channel/spec
CHANNEL_TABLE = $(CHANNEL_SPEC)/channel/tt/channel.dat
RUN_COMMIT    = $(shell git diff --quiet HEAD -- benches spice xschem rtl onastim signoff layout 2>/dev/null \
                  && git rev-parse --short HEAD || echo "to be filled")

# Four pulses at tt: the figures, each row met or missed against
# signoff/pending, and a plot under build/channel. signoff sim exits 1 on any
# missed row, pending or not, so its log goes to the verdict instead.
channel: all $(VENV)/ready
	@mkdir -p build/channel
	$(PATHVENV) signoff sim signoff/onastim.toml channel --corner tt -j 1 2>&1 | tee build/channel/signoff.log
	$(PYTHON) benches/channel_plot.py $(CHANNEL_TABLE) build/channel/channel_tt.png \
	  --values $(CHANNEL_SPEC)/values.csv --title "channel bench at tt, code 63, commit $(RUN_COMMIT), ona_core extracted"
	$(PYTHON) -m onastim.verdict build/channel/signoff.log signoff/pending

# The committed picture of the channel, from a fresh run of the main job
plots: channel
	$(PYTHON) benches/channel_plot.py $(CHANNEL_TABLE) doc/channel_tt.png \
	  --values $(CHANNEL_SPEC)/values.csv --title "channel bench at tt, code 63, commit $(RUN_COMMIT), ona_core extracted"

# Imbalance at codes 1 to 63 at tt and ss_hot, two runs at a time, into
# doc/codesweep.rst and doc/codesweep.png
codesweep: all $(VENV)/ready
	$(PATHVENV) python3 tools/codesweep.py --jobs 2

# ------------------------------------------------------------------------------
# Records outside CI: crossings of the ranges, channel mismatch
# ------------------------------------------------------------------------------

.PHONY: crossings crossings-doc channel-mismatch channel-mismatch-doc wake-standby

# The first wake after standby at every corner, into doc/wakestandby.rst
wake-standby: all $(VENV)/ready
	$(PATHVENV) python3 tools/wakestandby_record.py


MISMATCH_SAMPLES ?= 5

# Each block's shortest bench at every crossing, two runs at a time. A missed
# row goes into doc/crossings.rst and does not stop the target.
crossings: all $(VENV)/ready
	$(PATHVENV) python3 crossings/run.py

crossings-doc:
	$(PYTHON_BASE) crossings/report.py

# The whole channel at fixed mismatch seeds, into doc/mismatch.rst
channel-mismatch: all $(VENV)/ready
	$(PATHVENV) python3 crossings/mismatch.py run $(MISMATCH_SAMPLES)

channel-mismatch-doc:
	$(PYTHON_BASE) crossings/mismatch.py

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Sequencer testbench
# ------------------------------------------------------------------------------

.PHONY: seq

seq:
	$(PYTHON_BASE) benches/seq.py

# ------------------------------------------------------------------------------
# Sequencer through the stock flow
# ------------------------------------------------------------------------------

.PHONY: flow

# Flow output goes to $SIGNOFF_DIR, or build/flow outside signoff. NUM_CORES
# sets the flow's threads (2 by default).
flow:
	python3 flow/run.py
