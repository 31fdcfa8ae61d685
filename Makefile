# dartune build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist schematics layout chain records crossings mismatch100 test clean

all: netlist layout

# leaf netlists
# xschem needs a ~/.xschem even when HOME is empty, and parallel runs need the memory undo.
netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) -o ../$(@D) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }

# leaf schematics and symbols from their device lists
CELLS := $(basename $(notdir $(SCHEMATICS)))
schematics:
	tclsh xschem/generate/leaf.tcl $(CELLS)

# drawn core cells: each Magic script runs in its own folder and writes CELL.gds,
# then the markers that Magic leaves out of its GDS are added
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SCRIPTS := $(filter-out layout/common.tcl,$(wildcard layout/*.tcl))
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(LAYOUT_SCRIPTS))
layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl layout/common.tcl tools/layout/markers.tcl tools/rules/gds.tcl
	rm -rf $(BUILD)/layout/$* && mkdir -p $(BUILD)/layout/$*
	cd $(BUILD)/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
	    < /dev/null > magic.log 2>&1
	@if grep -q "^Error parsing" $(BUILD)/layout/$*/magic.log || [ ! -f $(BUILD)/layout/$*/$*.gds ]; then \
	    grep "^Error" $(BUILD)/layout/$*/magic.log; echo "layout of $* failed"; exit 1; fi
	tclsh tools/layout/markers.tcl $(BUILD)/layout/$*/$*.gds $* $(BUILD)/layout/$*/$*.markers
	cp $(BUILD)/layout/$*/$*.gds $@

# calibrated band at typical, whole IP with its logic
chain: all
	signoff sim signoff/dartune.toml chain --corner tt

# block benches that no row uses, recorded at typical from the schematics
records: all
	signoff sim benches/crossings.toml doubler --corner tt --samples 0 -j 1
	signoff sim benches/crossings.toml prescaler --corner tt --samples 0 -j 1

# each block's shortest bench at the specification's crossings, outside CI
CROSSINGS := ss_high_cold ss_low_hot ff_low_hot ff_high_cold ss_fast_passives ff_slow_passives
CROSSING_BENCHES := loop startup doubler prescaler
crossings: all
	@mkdir -p $(BUILD)/crossings
	$(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),\
	    signoff sim benches/crossings.toml $(b) --corner $(c) --samples 0 \
	        > $(BUILD)/crossings/$(c).$(b).log 2>&1 || echo "$(c) $(b): failed" >> $(BUILD)/crossings/failed.txt;))
	@cat $(BUILD)/crossings/failed.txt 2>/dev/null || echo "every crossing run finished"

# 100 fixed-seed mismatch samples of the two harmonic rows at typical, outside CI
mismatch100: all
	@mkdir -p $(BUILD)/mismatch100
	signoff sim signoff/dartune.toml harm --corner tt --samples 100 > $(BUILD)/mismatch100/harm.log 2>&1
	tclsh tools/post/yield.tcl $(BUILD)/signoff/dartune.sim.harm/spec/harm

# own tests, then the whole sign-off
test: all
	tests/run

clean:
	rm -rf $(BUILD)

# logic begin
# vlnggen names the library after the first argument that ends in .v, so a
# stub of that name pulls in the SystemVerilog sources.
COSIM_DIR := $(BUILD)/cosim
COSIM_SOURCES := rtl/dartune_cal.sv rtl/dartune_cal_cosim.sv

.PHONY: cosim logic-test
all: cosim

cosim: $(COSIM_DIR)/dartune_cal.so

$(COSIM_DIR)/dartune_cal.so: $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	printf '`include "%s"\n' $(abspath $(COSIM_SOURCES)) > $(COSIM_DIR)/dartune_cal.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -sv --top-module dartune_cal_cosim \
	    -Wno-DECLFILENAME dartune_cal.v < /dev/null > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

logic-test:
	bash tests/logic/run.sh
# logic end
