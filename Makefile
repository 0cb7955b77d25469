SHELL := /bin/bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3

CONFIG := signoff/remneut.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := remneut_pair remneut_feed remneut_mirror remneut_match_in remneut_match_out remneut_step_base remneut_step_port
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES := sparam noise function cmloop compression biasloop model model_low gainstep modechange logic flow

.PHONY: all schematics netlist gds lef figures typical test rules check powerup crossings loopprobe touchstone mismatch compression-corners nfsweep compression-record cmloop-peak plots iip3 synth flow cosim clean

all: typical

# The pair is typed out by cells/draw_schematics.tcl, and tests/schematics.test holds it equal.
# The other cells are drawn in xschem.
schematics:
	tclsh cells/draw_schematics.tcl cells

netlist: $(NETLISTS)

$(NETLISTS) &: $(CELLS:%=cells/%.sch) cells/coil.sym cells/coil_ct.sym cells/netlist.sh
	bash cells/netlist.sh build/netlist

# LAYOUT OF THE CORE AND THE PORT BRANCH
# The kit's PCell library writes its preprocessed modules under a fixed name in TMPDIR, so
# concurrent builds (the planted faults run side by side, and make -j runs both layouts) each
# get a folder of their own.
KLAYOUT_TMP := $(CURDIR)/build/tmp
KLAYOUT = mkdir -p $(KLAYOUT_TMP)/$(basename $(@F)) && TMPDIR=$(KLAYOUT_TMP)/$(basename $(@F)) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

LAYOUTS := remneut_core remneut_step_port
GDS := $(LAYOUTS:%=build/gds/%.gds)

gds: $(GDS)

$(GDS): build/gds/%.gds: layout/%.py layout/drawing.py
	@mkdir -p $(@D)
	$(KLAYOUT) -r $< -rd output=$@

# ABSTRACTS OF THE DRAWN CELLS
# Magic runs in a scratch folder of its own, with HOME there too, because CI runs with an
# empty HOME.
MAGIC_RC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC_TMP := $(CURDIR)/build/tmp/magic
LEFS := $(LAYOUTS:%=build/lef/%.lef)

lef: $(LEFS)

$(LEFS): build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	@mkdir -p $(@D) $(MAGIC_TMP)/$*
	cd $(MAGIC_TMP)/$* && HOME=$(MAGIC_TMP)/$* LEF_CELL=$* LEF_GDS=$(CURDIR)/$< LEF_OUT=$(CURDIR)/$@ \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/lef.tcl < /dev/null > $(CURDIR)/$(@D)/$*.log 2>&1 \
	  || { rm -f $(CURDIR)/$@; cat $(CURDIR)/$(@D)/$*.log; exit 1; }

# GAIN CONTROL LOGIC
# abc hangs under a long TMPDIR.
synth: build/rtl/remneut_gain_ctrl.v

build/rtl/remneut_gain_ctrl.v: rtl/remneut_gain_ctrl.sv rtl/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp SYNTH_DIR=$(@D) yosys -q -l $(@D)/synth.log -c rtl/synth.tcl

# PLACE AND ROUTE
# The kit's stock OpenROAD flow builds the logic from its RTL into build/flow.
FLOW_RESULTS := build/flow/results/ihp-sg13g2/remneut_gain_ctrl/base
FLOW_NETLIST := $(FLOW_RESULTS)/6_final.v
flow: $(FLOW_NETLIST)

FLOW_SOURCES := flow/config.mk flow/remneut_gain_ctrl.sdc flow/run.tcl flow/timing.tcl flow/tracks.tcl flow/fastroute.tcl flow/post_cts.tcl
$(FLOW_NETLIST): rtl/remneut_gain_ctrl.sv $(FLOW_SOURCES)
	tclsh flow/run.tcl build/flow

# The modechange bench runs the flow's routed netlist in Icarus through d_cosim. OpenROAD
# writes it without a timescale, and Icarus would give it 1 s, so one is put in front, and the
# logic bench runs the same file. The kit's
# cell models carry zero delays, and their specify blocks only draw Icarus's "sorry" notes,
# which are dropped.
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
cosim: build/rtl/remneut_gain_ctrl_cosim.vvp

build/rtl/remneut_gain_ctrl_routed.v: $(FLOW_NETLIST)
	@mkdir -p $(@D)
	{ echo '`timescale 1ns / 1ps'; cat $<; } > $@

build/rtl/remneut_gain_ctrl_cosim.vvp: build/rtl/remneut_gain_ctrl_routed.v benches/modechange_cosim.v
	set -o pipefail; iverilog -g2012 -gno-specify -s remneut_gain_ctrl_cosim -o $@ benches/modechange_cosim.v $< \
	  -l $(STDCELL_VERILOG)/sg13g2_stdcell.v -l $(STDCELL_VERILOG)/sg13g2_udp.v 2>&1 \
	  | { grep -v 'sorry: ifnone with an edge-sensitive path' || true; }

figures: $(LAYOUTS:%=doc/figures/%.png) doc/figures/remneut_gain_ctrl.png plots

$(LAYOUTS:%=doc/figures/%.png): doc/figures/%.png: layout/plot.py build/gds/%.gds
	@mkdir -p $(@D)
	$(KLAYOUT) -r $< -rd input=build/gds/$*.gds -rd output=$@

# The flow writes its GDS beside the netlist, in the same run.
doc/figures/remneut_gain_ctrl.png: layout/plot.py $(FLOW_NETLIST)
	@mkdir -p $(@D)
	$(KLAYOUT) -r $< -rd input=$(FLOW_RESULTS)/6_final.gds -rd output=$@

# TYPICAL CORNER
# One signoff sim runs every bench side by side, one ngspice thread a run. Lower TYPICAL_JOBS on
# a shared or small machine.
TYPICAL_JOBS ?= $(words $(BENCHES))
typical: netlist gds flow cosim
	@mkdir -p build/typical
	@status=0; \
	signoff sim $(CONFIG) $(BENCHES) --corner typical -j $(TYPICAL_JOBS) > build/typical/benches.txt 2>&1 || status=1; \
	for bench in $(BENCHES); do \
	  grep -E "^$$bench typical:" build/typical/benches.txt || status=1; \
	done; \
	if [ $$status -ne 0 ]; then cat build/typical/benches.txt; exit 1; fi
	@echo; echo "Results at typical. signoff labels every row of this models configuration 'schematic'; they simulate:"
	@echo "  transistor rows: remneut_core (pair, feed, mirror, base step branch) and remneut_step_port extracted,"
	@echo "    the matching networks and their coils in schematic"
	@echo "  model rows: the real-number model in Icarus, set from those transistors at the corner"
	@echo "  logic rows: the RTL and its testbenches in Icarus, and the routed netlist beside them; modechange runs the routed netlist"
	@echo; grep '^row ' build/typical/benches.txt | sort -u

# UNIT TESTS
test:
	tclsh tests/all.tcl
	$(PYTHON_EXE) tests/test_rules.py

# OWN RULE CHECKS ON EACH DRAWN CELL
rules: gds
	@status=0; for gds in $(GDS); do \
	  $(PYTHON_EXE) layout/rules.py $$gds || status=1; \
	done; exit $$status

# SIGN-OFF
check: test netlist gds lef rules flow cosim
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== pending"; cat signoff/pending; exit $$status

# POWER-UP RAMP, OUTSIDE CI
powerup: netlist gds
	@mkdir -p build/records
	signoff sim $(CONFIG) powerup --corner typical 2>&1 | tee build/records/powerup_typical.txt
	signoff sim $(CONFIG) powerup --corner slow_cold 2>&1 | tee build/records/powerup_slow_cold.txt

# CROSSINGS, OUTSIDE CI
# The lot-skew corners are corners of remneut.toml, so CI already runs them. sparam, cmloop and
# compression rows carry at = {lowgain = 1} too, so each of those runs takes both gain states.
# A missed row is recorded, and the loop goes on to the next case.
CROSSINGS := fast_hot_low slow_cold_high
crossings: netlist gds
	@mkdir -p build/records
	@rm -f build/records/crossings.txt
	@for corner in $(CROSSINGS); do \
	  for bench in sparam function cmloop biasloop gainstep; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 2>&1 | tee -a build/records/crossings.txt; \
	  done; \
	done

# BIAS LOOP PROBE, OUTSIDE CI
CORNERS := typical slow_cold slow_hot fast_cold skew_under_cold skew_under_hot skew_over_cold skew_over_hot
loopprobe: netlist
	@mkdir -p build/records
	@rm -f build/records/loopprobe.txt
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) loopprobe --corner $$corner --schematic 2>&1 | tee -a build/records/loopprobe.txt; \
	  test $${PIPESTATUS[0]} -eq 0 || exit 1; \
	done

# TOUCHSTONE FILES, OUTSIDE CI
JOBS ?= 2
comma := ,
empty :=
space := $(empty) $(empty)
CORNER_LIST := $(subst $(space),$(comma),$(CORNERS))

# One run takes both gain states. The low-gain files end in _lowgain.
touchstone: netlist gds
	@mkdir -p build/touchstone
	signoff sim $(CONFIG) touchstone --corner $(CORNER_LIST) --at lowgain=0,1 -j $(JOBS) --out build/signoff/touchstone
	@for corner in $(CORNERS); do \
	  cp build/signoff/touchstone/spec/touchstone/$${corner}_lowgain_0.0/remneut.s4p build/touchstone/remneut_$$corner.s4p || exit 1; \
	  cp build/signoff/touchstone/spec/touchstone/$${corner}_lowgain_1.0/remneut.s4p build/touchstone/remneut_$${corner}_lowgain.s4p || exit 1; \
	done

# MISMATCH SPREAD, OUTSIDE CI
# --samples replaces the 20 samples of the isolation rows, and the run is timed for the record.
MISMATCH_SAMPLES := 200
mismatch: netlist gds
	@mkdir -p build/records
	@start=$$(date +%s); \
	signoff sim $(CONFIG) sparam --corner typical,slow_cold --samples $(MISMATCH_SAMPLES) -j $(JOBS) \
	  --out build/signoff/mismatch > build/records/mismatch_sim.txt 2>&1 || { tail -20 build/records/mismatch_sim.txt; exit 1; }; \
	seconds=$$(( $$(date +%s) - start )); \
	tclsh benches/mismatch.tcl build/signoff/mismatch $(MISMATCH_SAMPLES) typical slow_cold > build/records/mismatch.txt || exit 1; \
	printf '\nsignoff sim took %d s of wall time with -j %s.\n' $$seconds $(JOBS) >> build/records/mismatch.txt
	@cat build/records/mismatch.txt

# DATASHEET PLOTS, OUTSIDE CI
# Both gain states at every corner: S-parameters, noise figure from 20 to 28 GHz, compression.
compression-corners: netlist gds
	signoff sim $(CONFIG) compression --corner $(CORNER_LIST) -j $(JOBS) --out build/signoff/compression

nfsweep: netlist gds
	signoff sim $(CONFIG) nfsweep --corner $(CORNER_LIST) --at lowgain=0,1 -j $(JOBS) --out build/signoff/nfsweep

plots: touchstone compression-corners nfsweep
	tclsh doc/figures/datasheet.tcl build/touchstone build/signoff/compression/spec/compression \
	  build/signoff/nfsweep/spec/nfsweep build/plots $(CORNERS)

# TWO-TONE IIP3 RECORD, OUTSIDE CI
# Both halves of the model bench at every corner leave their fitted parameters in their run
# folders, and model/iip3.tcl sweeps the model from them in each state. The transistors run
# two-tone at typical alone, once in each state.
TWOTONE_HIGH := build/records/iip3_twotone/spec/twotone/typical
TWOTONE_LOW := build/records/iip3_twotone_low/spec/twotone/typical_lowgain_1.0
iip3: netlist gds
	@mkdir -p build/records
	@rm -rf build/records/iip3 build/records/iip3_twotone build/records/iip3_twotone_low
	set -o pipefail; signoff sim $(CONFIG) model model_low --corner $(CORNER_LIST) -j $(JOBS) --out build/records/iip3 \
	  2>&1 | tee build/records/iip3_model.txt
	set -o pipefail; signoff sim $(CONFIG) twotone --corner typical --out build/records/iip3_twotone \
	  2>&1 | tee build/records/iip3_twotone.txt
	set -o pipefail; signoff sim $(CONFIG) twotone --corner typical --at lowgain=1 --out build/records/iip3_twotone_low \
	  2>&1 | tee -a build/records/iip3_twotone.txt
	tclsh model/iip3.tcl build/records/iip3 $(TWOTONE_HIGH) $(TWOTONE_LOW) $(CORNERS) > build/records/iip3.sweep
	cat build/records/iip3_model.txt build/records/iip3_twotone.txt build/records/iip3.sweep > build/records/iip3.txt
	@rm build/records/iip3.sweep
	@cat build/records/iip3.txt

# COMPRESSION STEP RECORD, OUTSIDE CI
# The bench's 5 ns power steps against 40 ns steps, which read the settled gain: high gain at
# typical and at skew_over_cold (its lowest P1dB), low gain at skew_over_cold and fast_cold.
RECORD_HIGH := typical skew_over_cold
RECORD_LOW := skew_over_cold fast_cold
RECORD_HIGH_LIST = $(subst $(space),$(comma),$(RECORD_HIGH))
RECORD_LOW_LIST = $(subst $(space),$(comma),$(RECORD_LOW))
compression-record: netlist gds
	@mkdir -p build/records
	signoff sim $(CONFIG) compression --corner $(RECORD_HIGH_LIST) -j $(JOBS) --out build/signoff/steps_short
	signoff sim $(CONFIG) compression --corner $(RECORD_HIGH_LIST) --at step=40e-9 -j $(JOBS) --out build/signoff/steps_long
	signoff sim $(CONFIG) compression --corner $(RECORD_LOW_LIST) --at lowgain=1 -j $(JOBS) --out build/signoff/steps_short_low
	signoff sim $(CONFIG) compression --corner $(RECORD_LOW_LIST) --at lowgain=1 --at step=40e-9 -j $(JOBS) --out build/signoff/steps_long_low
	tclsh benches/compression_record.tcl \
	  $(foreach corner,$(RECORD_HIGH),"$(corner), high gain" build/signoff/steps_short/spec/compression/$(corner) build/signoff/steps_long/spec/compression/$(corner)_step_4e-08) \
	  $(foreach corner,$(RECORD_LOW),"$(corner), low gain" build/signoff/steps_short_low/spec/compression/$(corner)_lowgain_1.0 build/signoff/steps_long_low/spec/compression/$(corner)_lowgain_1.0_step_4e-08) \
	  | tee build/records/compression_steps.txt

# COMMON-MODE LOOP AT THE MODE CHANGE'S PEAK PAIR CURRENT, OUTSIDE CI
# The pair current rises by about 0.95 of a reference step, so the default is the first
# half-percent step whose function-bench pair current reaches modechange's ipair_peak_pct at
# fast_cold (3.24 % on the drawn branches). cmloop runs both gain states, at scale 1 and at the peak.
PEAK_SCALE ?= 1.035
cmloop-peak: netlist gds
	@mkdir -p build/records
	set -o pipefail; signoff sim $(CONFIG) cmloop --corner fast_cold,skew_over_cold --at iref_scale=1,$(PEAK_SCALE) \
	  -j $(JOBS) --out build/signoff/cmloop_peak 2>&1 | tee build/records/cmloop_peak.txt

clean:
	rm -rf build
