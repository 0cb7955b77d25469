SHELL := /bin/bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3

CONFIG := signoff/remneut.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := remneut_pair remneut_feed remneut_mirror remneut_match_in remneut_match_out
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES := sparam noise function cmloop compression biasloop

.PHONY: all schematics netlist gds figures typical test rules check powerup crossings loopprobe iip3 clean

all: typical

# The schematics are typed out by cells/draw_schematics.tcl; tests/schematics.test holds them equal.
schematics:
	tclsh cells/draw_schematics.tcl cells

netlist: $(NETLISTS)

$(NETLISTS) &: $(CELLS:%=cells/%.sch) cells/coil.sym cells/coil_ct.sym cells/netlist.sh
	bash cells/netlist.sh build/netlist

# LAYOUT OF THE CORE
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

gds: build/gds/remneut_core.gds

build/gds/remneut_core.gds: layout/remneut_core.py
	@mkdir -p $(@D)
	$(KLAYOUT) -r $< -rd output=$@

figures: doc/figures/remneut_core.png

doc/figures/remneut_core.png: layout/plot.py build/gds/remneut_core.gds
	@mkdir -p $(@D)
	$(KLAYOUT) -r $< -rd input=build/gds/remneut_core.gds -rd output=$@

# TYPICAL CORNER
typical: netlist gds
	@mkdir -p build/typical
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner typical > build/typical/$$bench.txt 2>&1 || exit 1; \
	  grep -E '^'$$bench' typical:' build/typical/$$bench.txt || { cat build/typical/$$bench.txt; exit 1; }; \
	done
	@echo; echo "Results at typical, extracted core:"; cat build/typical/*.txt | grep '^row ' | sort -u

# UNIT TESTS
test:
	tclsh tests/all.tcl
	$(PYTHON_EXE) tests/test_rules.py

# OWN RULE CHECKS ON THE CORE
CORE_GDS := build/gds/remneut_core.gds
rules: gds
	$(PYTHON_EXE) layout/rules.py $(CORE_GDS)

# SIGN-OFF
check: test netlist gds rules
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
# The lot-skew corners are corners of remneut.toml, so CI already runs them.
CROSSINGS := fast_hot_low slow_cold_high
crossings: netlist gds
	@mkdir -p build/records
	@for corner in $(CROSSINGS); do \
	  for bench in sparam function cmloop biasloop; do \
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

# TWO-TONE IIP3 RECORD, OUTSIDE CI
# The model bench at every corner, two at a time, leaves its fitted parameters in its run folder,
# and model/iip3.tcl sweeps the model from them. The transistors run two-tone at typical alone.
comma := ,
space := $(subst ,, )
iip3: netlist gds
	@mkdir -p build/records
	@rm -rf build/records/iip3 build/records/iip3_twotone
	set -o pipefail; signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) -j 2 --out build/records/iip3 \
	  2>&1 | tee build/records/iip3_model.txt
	set -o pipefail; signoff sim $(CONFIG) twotone --corner typical --out build/records/iip3_twotone \
	  2>&1 | tee build/records/iip3_twotone.txt
	tclsh model/iip3.tcl build/records/iip3 build/records/iip3_twotone $(CORNERS) > build/records/iip3.sweep
	cat build/records/iip3_model.txt build/records/iip3_twotone.txt build/records/iip3.sweep > build/records/iip3.txt
	@rm build/records/iip3.sweep
	@cat build/records/iip3.txt

clean:
	rm -rf build
