# Telemetry SAR ADC build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := driver refdiv bias bootsw cdac dacdrv comparator lvlshift dnshift
NETLISTS := $(CELLS:%=build/netlist/%.spice)

JOBS ?= $(shell nproc)

.PHONY: all build netlists logic layout extracted layout-png convert model-check flow test signoff crossings tools clean

all: build convert

build: tools netlists logic layout extracted

# Stop early on a missing tool or kit
tools:
	@for tool in xschem ngspice magic iverilog vvp yosys openroad klayout signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "make: $$tool is not installed" >&2; exit 1; }; done
	@test -f $(XSCHEMRC) || { echo "make: the IHP SG13G2 kit is not under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }

netlists: $(NETLISTS)

# Controller: synthesis on the kit's cells, the SPICE subcircuit of the supply deck,
# the cell models for Icarus and the compiled netlist that d_cosim runs
STDCELL := $(KIT)/libs.ref/sg13g2_stdcell
LOGIC := build/logic/sar_ctrl_synth.v build/logic/sar_ctrl.spice build/logic/sg13g2_stdcell_sim.v build/logic/sar_ctrl.vvp

logic: $(LOGIC)

build/logic/sar_ctrl_synth.v: rtl/sar_ctrl.sv flow/synth.tcl
	@mkdir -p $(@D)
	yosys -q -l build/logic/synth.log -c flow/synth.tcl

build/logic/sar_ctrl.spice: build/logic/sar_ctrl_synth.v flow/netlists.py
	$(PYTHON) flow/netlists.py spice $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

build/logic/sg13g2_stdcell_sim.v: flow/netlists.py
	@mkdir -p $(@D)
	$(PYTHON) flow/netlists.py models $(STDCELL)/verilog/sg13g2_stdcell.v $@

build/logic/sar_ctrl.vvp: build/logic/sar_ctrl_synth.v build/logic/sg13g2_stdcell_sim.v
	iverilog -g2012 -o $@ $^ $(STDCELL)/verilog/sg13g2_udp.v

# Netlist one leaf schematic
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "make: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

# Draw the driver in Magic. Magic stays at its prompt after a Tcl error, so it
# reads from /dev/null and the log must hold the script's last line.
LAYOUT := build/layout/driver.gds

layout: $(LAYOUT)

$(LAYOUT): layout/driver.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc layout/driver.tcl \
	  </dev/null >$(@D)/magic.log 2>&1
	@grep '^driver: wrote' $(@D)/magic.log || { tail -n 20 $(@D)/magic.log >&2; \
	  echo "make: layout/driver.tcl stopped early; see $(@D)/magic.log" >&2; rm -f $@; exit 1; }

# Extract the driver with Magic through signoff, then merge its parallel fingers into
# multi-finger devices, because the converter decks cost twice as much with one PSP
# instance a finger
EXTRACTED := build/layout/driver_extracted.spice

extracted: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT) build/netlist/driver.spice layout/merge.py
	signoff extract layout/extract.toml driver
	$(PYTHON) layout/merge.py build/extracted/driver.spice $@

# Picture of the layout for the documents (not run in CI)
layout-png: $(LAYOUT)
	$(PYTHON) layout/png.py $(LAYOUT) doc/driver_layout.png

# Convert the eight DC taps at tt and print their codes
convert: build
	signoff sim signoff/adc.toml convert --corner tt | tee build/convert_tt.log
	@grep -o 'code[0-9]=[0-9]*' build/convert_tt.log | tr '\n' ' '; echo

# Run the model once at tt and fail when its SNDR is below the specification's 56 dB. The
# planted DAC fault is caught here, because the model rows rerun at every corner and sample.
model-check: netlists
	-signoff sim signoff/adc.toml model --corner tt --samples 0 --out build/model_check
	@log=build/model_check/spec/model/tt/command.log; \
	  sndr=$$(sed -n 's/^sndr_db = \([-0-9.]*\)$$/\1/p' $$log 2>/dev/null | tail -n 1); \
	  if [ -z "$$sndr" ]; then echo "model-check: the model printed no sndr_db in $$log" >&2; exit 1; fi; \
	  if awk -v s="$$sndr" 'BEGIN {exit !(s >= 56)}'; then echo "model-check: sndr_db $$sndr dB"; \
	  else echo "model-check: sndr_db $$sndr dB is below 56 dB" >&2; exit 1; fi

# Take the controller through the kit's OpenROAD flow and print its slack and violations
flow: logic
	SIGNOFF_DIR=$(abspath build/flow) sh flow/run.sh

test: build
	bash tests/run.sh
	$(MAKE) signoff

# Run every configuration, and fail at the end if any of them failed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

# Run the crossings that the locked corners leave out, once, outside CI, and record them in
# doc/crossings.md. A missed row is recorded and fails the target.
CROSSINGS := sf_cold_2v7,sf_cold_3v6,sf_hot_2v7,sf_hot_3v6,fs_cold_2v7,fs_cold_3v6,fs_hot_2v7,fs_hot_3v6,ff_wcs_hot,ff_wcs_cold,ss_bcs_hot,ss_bcs_cold

crossings: build
	@mkdir -p build/crossings
	-signoff sim bench/crossings.toml gain loop settle holdstep comparator startup --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/blocks > build/crossings/blocks.log 2>&1
	-signoff sim bench/crossings.toml convert --corner ss_cold_3v6,sf_cold_3v6 -j $(JOBS) --out build/crossings/converter > build/crossings/converter.log 2>&1
	$(PYTHON) bench/crossings_doc.py

clean:
	rm -rf build
