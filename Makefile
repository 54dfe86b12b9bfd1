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

# ---- outside CI: the crossings (doc/crossings.md) and mismatch on the whole circuit (doc/mc.md) -----------------
# Each block's shortest bench and both cal benches once at each of the four crossings of signoff/crossings.toml,
# judged against the specification's rows where their bench runs (build/crossings/all.toml includes them).
CROSS_BENCHES := capbank_c tail_dac gbias_dc tank_g tailref detector_pk comparator_dec vddl_load vdddl_load \
                 dbuf_edge cal_high cal_low
.PHONY: crossings mc
build/crossings/all.toml: signoff/crossings.toml
	mkdir -p build/crossings
	sed 's#^include = "signoff/crossings.limits.toml"#include = ["signoff/crossings.limits.toml", "signoff/timbrel.limits.toml"]#' $< > $@
	grep -q 'timbrel.limits.toml' $@
build/crossings/%.done: build/crossings/all.toml all
	tclsh scripts/crossings.tcl run build/crossings/all.toml $*
	touch $@
crossings: $(CROSS_BENCHES:%=build/crossings/%.done)
	tclsh scripts/crossings.tcl report build/crossings/all.toml doc/crossings.md $(CROSS_BENCHES)

# Both cal benches at tt over 8 fixed seeds with mismatch on the whole circuit.
MC_SAMPLES := 8
build/mc/%.done: all
	tclsh scripts/mc.tcl run $* $(MC_SAMPLES)
	touch $@
mc: build/mc/cal_high.done build/mc/cal_low.done
	tclsh scripts/mc.tcl report doc/mc.md $(MC_SAMPLES) cal_high cal_low
