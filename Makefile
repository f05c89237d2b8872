# Telemetry SAR ADC build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := driver refdiv bias tgate cdac dacdrv comparator lvlshift dnshift
NETLISTS := $(CELLS:%=build/netlist/%.spice)

JOBS ?= $(shell nproc)

.PHONY: all build netlists logic convert test signoff tools clean

all: build convert

build: tools netlists logic

# Stop early on a missing tool or kit
tools:
	@for tool in xschem ngspice iverilog vvp yosys signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "make: $$tool is not installed" >&2; exit 1; }; done
	@test -f $(XSCHEMRC) || { echo "make: the IHP SG13G2 kit is not under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }

netlists: $(NETLISTS)

# Netlist one leaf schematic
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "make: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

# Convert the eight DC taps at tt and print their codes
convert: build
	signoff sim signoff/adc.toml convert --corner tt | tee build/convert_tt.log
	@grep -o 'code[0-9]=[0-9]*' build/convert_tt.log | tr '\n' ' '; echo

test: build
	bash tests/run.sh
	$(MAKE) signoff

signoff:
	signoff run signoff/adc.toml -j $(JOBS)

clean:
	rm -rf build
