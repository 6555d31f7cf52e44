# Curlew-synth build

SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIG := signoff/curlew.toml
CORNER ?= typ
PYTHON_EXE ?= /opt/eda/bin/python3

export PDK := ihp-sg13g2

.PHONY: all netlists venv test lock power-blocks loop-two-run ilfd-sweep pump-bench loop-vmid crossings vcodiv ilfd-codes vco-plot standby standby-op synth logic flow model fit signoff layout layout-plot extracted clean

all: netlists

# Netlist each leaf from xschem
netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $<"
	@cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $*.sch
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

# Install Python packages
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $@

# Run tests
test: venv netlists synth
	$(VPY) -m pytest -q model/tests benches/tests tb/tests layout/tests flow/tests

# Synthesise the logic to the kit's typical cells
synth:
	@mkdir -p build/synth
	yosys -q -l build/synth/synth.log -c rtl/synth.tcl

# Take the logic through the kit's stock flow and time it at slow and fast
# NUM_CORES sets the flow's threads (default 2); the work folders are under build/flow.
flow:
	$(PYTHON) flow/flow.py

# Run the logic bench by hand
logic: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VPY) tb/logic.py build/runs/logic

# Run the whole transistor loop at one corner
lock: venv netlists extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/loop.toml loop_whole --corner $(CORNER) --samples 0 --out build/runs/lock.$(CORNER)

# Run the loop bench, the two-run form, at one corner
loop-two-run: venv netlists extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) loop --corner $(CORNER) --samples 0 --out build/runs/loop.$(CORNER)

# Measure supply power by block in lock at typical
power-blocks: venv netlists extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/loop.toml power_blocks --corner typ --samples 0 --out build/runs/power_blocks.typ

signoff: venv netlists extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG)

# Draw the ILFD core's layout with KLayout's Python
layout: build/gds/ilfd_core.gds

build/gds/ilfd_core.gds: layout/ilfd_core.py
	$(PYTHON_EXE) layout/ilfd_core.py $@

# Extract the drawn core and merge its parallel fingers
# signoff extract matches the layout with the schematic before it writes the netlist; its own
# configuration leaves out the merged netlist, which it would check in place of writing one.
extracted: build/pex/ilfd_core.spice

build/pex/ilfd_core.spice: build/gds/ilfd_core.gds build/xschem/ilfd_core.spice layout/extract.toml layout/merge_parallel.py
	signoff extract layout/extract.toml ilfd_core
	@mkdir -p build/pex
	$(PYTHON) layout/merge_parallel.py build/extracted/ilfd_core.spice $@

# Plot the ILFD core's layout for the documents
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/ilfd_core.gds doc/ilfd_core_layout.png

clean:
	rm -rf build

# Sweep the ILFD tail current at typical
ilfd-sweep: venv netlists extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/ilfd.toml ilfd_sweep --corner typ

# Measure pump currents, PFD reset and the detector-and-pump bench at one corner
# Without --samples 0 signoff starts all ten mismatch samples at once.
pump-bench: venv netlists extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/pump.toml pump_iv --corner $(CORNER)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/pump.toml pfd --corner $(CORNER)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/pump.toml pump --corner $(CORNER) --samples 0

# Run the loop bench from vmid presets at slow
loop-vmid: venv netlists extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/loop.toml loop_vmid --corner slow
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/loop.toml loop_vmid_off --corner slow

# Run each block's shortest bench at the four crossings, and lock_det and standby at typ with the
# reference at 40% and 60% duty, lock_det also at slow and slow_cold, where its RC delay is longest.
# The model bench runs at the two passive crossings; CI runs it at the other two (signoff/cross.toml). A run that misses a row or fails is recorded and the rest go on;
# the report at the end exits non-zero only for a run that could not run. make -j2 runs two at once.
CROSSINGS := slow_cold fast_hot slow_passives_fast fast_passives_slow
CROSSING_BENCHES := vco standby vcodiv lock_det pump div16 pfd pump_iv bias vctrl_mon
CROSSING_RUNS ?= lock_det.typ.40 lock_det.typ.60 standby.typ.40 standby.typ.60 \
	lock_det.slow.40 lock_det.slow.60 lock_det.slow_cold.40 lock_det.slow_cold.60 \
	$(foreach corner,$(CROSSINGS),$(addsuffix .$(corner),$(CROSSING_BENCHES))) \
	model.slow_passives_fast model.fast_passives_slow
CROSSING_DIR := build/runs/crossings
crossings: venv netlists extracted
	@$(MAKE) --no-print-directory $(addprefix crossing-run-,$(CROSSING_RUNS))
	@$(VPY) benches/crossings.py report $(CROSSING_DIR) $(CROSSING_RUNS)

crossing-run-%:
	@rm -rf $(CROSSING_DIR)/$*
	@PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VPY) benches/crossings.py run $(CROSSING_DIR) $*

# Run the VCO-and-divider bench at one corner
vcodiv: venv netlists extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/vcodiv.toml vcodiv --corner $(CORNER)

# Find the ILFD's lock edges on each code at one corner, at the VCO's swing
ilfd-codes: venv netlists extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/ilfd.toml ilfd_codes --corner $(CORNER)

# Run the vco bench at every corner and draw the tuning curves
vco-plot: venv netlists extracted
	@for corner in typ slow fast; do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/curlew.toml vco --corner $$corner --out build/runs/vco.$$corner || exit 1; \
	done
	$(VPY) benches/plot_vco.py doc/vco_tuning.png "$$(git describe --always --dirty)" $(foreach c,typ slow fast,$(c)=build/runs/vco.$(c)/spec/vco/$(c)/vco_table.txt)

# Run the standby exit bench at one corner
standby: venv netlists extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/curlew.toml standby --corner $(CORNER) --samples 0

# Run the standby operating point at one corner, the crossings included
standby-op: venv netlists extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/standby_op.toml standby_op --corner $(CORNER) --samples 0 --out build/runs/standby_op.$(CORNER)

# Run the model bench at one corner: fit, worst loop, cold lock and relock
model: venv netlists extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/runs/model.$(CORNER)

# Run the block fit alone at one corner
fit: venv netlists extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/model.toml fit --corner $(CORNER) --samples 0 --out build/runs/fit.$(CORNER)
