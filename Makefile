# Timbrel: build, calibration run and tests. Every target builds from source.
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

LEAVES  := pair gbias tailref tail capbank detector comparator vddl vdddl dbuf
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists cal test clean
all: netlists cosim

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

# ---- search logic: Icarus benches, and its d_cosim library (Verilator) with the cosim deck's check ----------
COSIM_SO := build/cosim/timbrel_cal_cosim.so

.PHONY: logic cosim
logic:
	tclsh tests/logic/run.test
	tclsh tests/logic/cosim.test
	tclsh flow/run.test
	tclsh tests/logic/run.tcl

cosim: $(COSIM_SO)
	tclsh tests/logic/cosim.tcl

# vlnggen names the library after the first *.v argument: the wrapper goes in through a .v link, read as SystemVerilog.
$(COSIM_SO): rtl/timbrel_cal.sv rtl/timbrel_cal_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../rtl/timbrel_cal_cosim.sv build/cosim/timbrel_cal_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module timbrel_cal_cosim timbrel_cal_cosim.v \
	    ../../rtl/timbrel_cal.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

# ---- the high-range calibration at typical, and its plot (envelope and code steps) --------------------------
CAL_DIR := build/signoff/timbrel.sim.cal_high/spec/cal_high/tt
cal: all
	signoff sim signoff/timbrel.toml cal_high --corner tt
	tclsh scripts/plot_cal.tcl $(CAL_DIR)/envelope.dat doc/cal_high_tt.png \
	    "Timbrel high-range calibration, tt, schematic (signoff sim cal_high --corner tt)"

# ---- the drawn core: GDS from layout/core.tcl (Magic, batch) and the LVS netlist of its schematic ---------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_LEAVES := build/netlist/pair.spice build/netlist/gbias.spice build/netlist/tail.spice
WIRE_LOADS := pair/XCWP pair/XCWN

.PHONY: layout
all: layout
layout: build/gds/core.gds build/netlist/core_lvs.spice

# Magic exits 0 after a script error: the script's last line is 'wrote PATH', and any 'Error' line fails the build.
build/gds/core.gds: layout/core.tcl scripts/gdswrite.tcl
	@mkdir -p build/gds
	rm -f $@ build/gds/core.log
	OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/gds/core.log 2>&1 || \
	    { cat build/gds/core.log; exit 1; }
	@if grep -q -i '^error\|error parsing\|core.tcl:' build/gds/core.log || ! grep -q '^wrote $@' build/gds/core.log; \
	    then grep -i -A3 'error\|core.tcl:' build/gds/core.log; rm -f $@; echo "layout: Magic failed (build/gds/core.log)"; exit 1; fi

build/netlist/core_lvs.spice: spice/core.spice $(CORE_LEAVES) scripts/core_lvs.tcl
	tclsh scripts/core_lvs.tcl $@ spice/core.spice $(CORE_LEAVES) -- $(WIRE_LOADS)
