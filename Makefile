# Telemetry SAR ADC build

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := driver refdiv bias tgate cdac dacdrv comparator lvlshift dnshift
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists tools clean

all: tools netlists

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

clean:
	rm -rf build
