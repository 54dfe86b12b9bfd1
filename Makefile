# Timbrel: build, calibration run and tests. Every target builds from source.
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

LEAVES  := pair gbias tailref tail capbank detector comparator vddl dbuf
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists cal test clean
all: netlists

netlists: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch scripts/netlist.tcl
	tclsh scripts/netlist.tcl $< build/netlist

clean:
	rm -rf build

# ---- tests: the measurement code's tests, then signoff on every configuration in signoff/ ------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: tcltests signoff
tcltests:
	tclsh tests/all.tcl

signoff: all
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

test: tcltests signoff
