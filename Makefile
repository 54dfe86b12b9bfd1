# Timbrel: build, calibration run and tests. Every target builds from source.
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

LEAVES  := pair gbias tailref tail capbank detector comparator vddl vdddl vddlc dbuf por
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

# The configurations run at the same time, each into its own log, printed in turn; any that does not end in PASS or
# OPEN fails the target. core and crossings have one run at a time each (the core bench at three corners in turn,
# cal_low at one crossing) and end within about 15 minutes; timbrel, with about 200 CPU-minutes of benches, takes one
# run a core less one, so it shares a core with them while they last.
NCORES := $(shell nproc)
JOBS_core := 1
JOBS_crossings := 1
JOBS_timbrel := $(shell n=$$(( $(NCORES) - 1 )); [ $$n -lt 1 ] && n=1; echo $$n)
signoff: all
	@mkdir -p build; pids=""; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); case $$n in core) j=$(JOBS_core);; \
	    crossings) j=$(JOBS_crossings);; timbrel) j=$(JOBS_timbrel);; *) j=1;; esac; \
	    signoff run -j $$j $$c > build/signoff-$$n.log 2>&1 & pids="$$pids $$!"; done; \
	rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "==== signoff run $$c"; cat build/signoff-$$n.log; done; \
	exit $$rc

# The drawn core also meets two kit rules by our own measure (make rules) and Magic's full rule set (make magic-drc).
test: tcltests rules magic-drc signoff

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

# ---- the behavioural model: OpenVAF compiles model/*.va into build/model/*.osdi (loaded by pre_osdi) ------------
# --target_cpu generic: OpenVAF's default is the build host's own CPU, which another machine may not run.
MODEL_OSDI := build/model/timbrel_gm.osdi build/model/timbrel_thr.osdi

.PHONY: model
all: model
model: $(MODEL_OSDI)

# The old library goes first, so a failed compile leaves none; an error code or no library fails the target.
build/model/%.osdi: model/%.va
	@mkdir -p build/model
	rm -f $@
	openvaf --target_cpu generic -o $@ $< > build/model/$*.log 2>&1 || \
	    { cat build/model/$*.log; echo "model: openvaf failed on $< (build/model/$*.log)"; exit 1; }
	@test -s $@ || { cat build/model/$*.log; echo "model: openvaf wrote no $@ (build/model/$*.log)"; exit 1; }

# ---- the model bench at the three corners (make model-runs), and from its runs the model's amplitude table for the
# logic's bench (make model-table) ----------------------------------------------------------------------------------
MODEL_RUNS := build/signoff/timbrel.sim.model/spec/model
.PHONY: model-runs model-table
model-runs: all
	signoff sim signoff/timbrel.toml model -j 3
model-table:
	tclsh scripts/model_table.tcl tt=$(MODEL_RUNS)/tt slow=$(MODEL_RUNS)/slow fast=$(MODEL_RUNS)/fast \
	    tests/cases/logic/model_amp.txt

# ---- the model's calibration and start-up over 500 offset draws a corner and range (doc/sweeps.md) -----------------
# The offsets' sigma from the offset bench's 30 seeds at tt, the parameters from the model bench at each corner.
.PHONY: sweeps
sweeps: all
	signoff sim signoff/timbrel.toml offset --corner tt --samples 30 -j $(NCORES)
	signoff sim signoff/timbrel.toml model -j 3
	tclsh scripts/sweeps.tcl -n 500 -j $(NCORES)

# ---- the datasheet from the last sign-off run of signoff/timbrel.toml: doc/datasheet.md and its two plots ----------
DATASHEET_RUN ?= $(error set DATASHEET_RUN to the run's name, e.g. DATASHEET_RUN="[CI] .ci/run on a clean clone of COMMIT (DATE)")
.PHONY: datasheet
datasheet:
	tclsh scripts/datasheet.tcl build/signoff/timbrel "$(DATASHEET_RUN)"

# ---- the high-range calibration at typical, and its plot (envelope and code steps) --------------------------
CAL_DIR := build/signoff/timbrel.sim.cal_high/spec/cal_high/tt
cal: all
	signoff sim signoff/timbrel.toml cal_high --corner tt
	tclsh scripts/plot_cal.tcl $(CAL_DIR)/envelope.dat doc/cal_high_tt.png \
	    "Timbrel high-range calibration, tt, extracted core (signoff sim cal_high --corner tt)"

# ---- the drawn core: GDS from layout/core.tcl (Magic, batch) and the LVS netlist of its schematic ---------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_LEAVES := build/netlist/pair.spice build/netlist/gbias.spice build/netlist/tail.spice
WIRE_LOADS := pair/XCWP pair/XCWN tail/XCWG

.PHONY: layout extracted
all: layout extracted
layout: build/gds/core.gds build/netlist/core_lvs.spice

# The netlist the benches simulate: signoff's extraction of the core (capacitance only, `signoff extract` on a copy of
# signoff/core.toml without its `extracted` key, which names this file) with its exactly parallel devices merged into
# instances with m = N (scripts/merge_parallel.tcl): the same circuit with a sixth of the MOS instances.
extracted: build/extracted_sim/core.spice
build/extracted_sim/core.spice: build/gds/core.gds build/netlist/core_lvs.spice signoff/core.toml scripts/merge_parallel.tcl
	@mkdir -p build/extracted_sim
	grep -v '^extracted = ' signoff/core.toml | sed 's#^include = "signoff/#include = "$(CURDIR)/signoff/#' > build/extracted_sim/extract.toml
	signoff extract build/extracted_sim/extract.toml core
	tclsh scripts/merge_parallel.tcl build/extracted/core.spice $@

# Magic exits 0 after a script error: the script's last line is 'wrote PATH', and any 'Error' line fails the build.
build/gds/core.gds: layout/core.tcl scripts/gdswrite.tcl
	@mkdir -p build/gds
	rm -f $@ build/gds/core.log
	OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/gds/core.log 2>&1 || \
	    { cat build/gds/core.log; exit 1; }
	@if grep -q -i '^error\|error parsing\|core.tcl: GDS' build/gds/core.log || ! grep -q '^wrote $@' build/gds/core.log; \
	    then grep -i -A3 'error\|core.tcl: GDS' build/gds/core.log; rm -f $@; echo "layout: Magic failed (build/gds/core.log)"; exit 1; fi

build/netlist/core_lvs.spice: spice/core.spice $(CORE_LEAVES) scripts/core_lvs.tcl
	tclsh scripts/core_lvs.tcl $@ spice/core.spice $(CORE_LEAVES) -- $(WIRE_LOADS)

# The layout's picture for doc/ (generated by scripts/layout_png.py from the GDS).
.PHONY: layout-png
layout-png: build/gds/core.gds
	klayout -zz -r scripts/layout_png.py -rd gds=build/gds/core.gds -rd png=doc/core_layout.png -rd width=1200

# Two kit rules measured on the core's GDS by our own script (LU.b, wide-metal spacing); non-zero on a violation.
.PHONY: rules
rules: build/gds/core.gds
	tclsh scripts/rules.tcl build/gds/core.gds

# Magic's own full rule set on the core's GDS (the drc check of signoff/core.toml runs the kit's KLayout deck).
.PHONY: magic-drc
magic-drc: build/gds/core.gds
	GDS=build/gds/core.gds TOP=core magic -dnull -noconsole -rcfile $(MAGICRC) scripts/magic_drc.tcl </dev/null \
	    > build/gds/magic_drc.log 2>&1; rc=$$?; grep '^magic_drc' build/gds/magic_drc.log; \
	    [ $$rc -eq 0 ] && grep -q '^magic_drc_errors = 0$$' build/gds/magic_drc.log

# ---- outside CI: the crossings (doc/crossings.md) and mismatch on the whole circuit (doc/mc.md) -----------------
# Each block's shortest bench and both cal benches once at each of the four crossings of signoff/crossings.toml,
# judged against the specification's rows where their bench runs (build/crossings/all.toml includes them); the four
# corners of a bench run at once, so `make -j2 crossings` keeps 8 cores busy.
CROSS_BENCHES := capbank_c tail_dac gbias_dc tank_g tailref detector_pk comparator_dec vddl_load vdddl_load \
                 por dbuf_edge tail_settle cal_high cal_low
.PHONY: crossings mc
build/crossings/all.toml: signoff/crossings.toml
	mkdir -p build/crossings
	sed 's#^include = "signoff/crossings.limits.toml"#include = ["signoff/crossings.limits.toml", "signoff/timbrel.limits.toml"]#' $< > $@
	grep -q 'timbrel.limits.toml' $@
build/crossings/%.done: build/crossings/all.toml all
	tclsh scripts/crossings.tcl run build/crossings/all.toml $* 4
	touch $@
crossings: $(CROSS_BENCHES:%=build/crossings/%.done)
	tclsh scripts/crossings.tcl report build/crossings/all.toml doc/crossings.md $(CROSS_BENCHES)

# Both cal benches at tt and at slow over 8 fixed seeds with mismatch on the whole circuit.
# MC_JOBS: runs of one bench at a time (signoff -j); the samples and their seeds do not depend on it.
MC_SAMPLES := 8
MC_JOBS ?= 4
MC_CORNERS := tt slow
MC_RUNS := $(foreach b,cal_high cal_low,$(foreach c,$(MC_CORNERS),build/mc/$(b).$(c).done))
build/mc/%.done: all
	tclsh scripts/mc.tcl run $(basename $*) $(subst .,,$(suffix $*)) $(MC_SAMPLES) $(MC_JOBS)
	touch $@
mc: $(MC_RUNS)
	tclsh scripts/mc.tcl report doc/mc.md $(MC_SAMPLES) "$(MC_CORNERS)" cal_high cal_low
