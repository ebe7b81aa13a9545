PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := sky130A
export TMPDIR := /tmp

BUILD := build
CELLS := lift_inv lift_nand lift_nor lift_delay lift_predriver lift_core lift_clamp
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
SEQUENCER := $(BUILD)/sequencer/lift_sequencer.spice
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_LAYOUTS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)

LEVELS := $(BUILD)/spice/lift_phases.spice $(BUILD)/spice/makara_lift.spice

# cells whose extraction carries their own wiring
DRAWN := lift_core

.PHONY: all netlists levels schematics synth test signoff check review-runs clean

all: netlists levels synth layout

levels: $(LEVELS)

# hand-written levels with a wire load on every inner net
$(BUILD)/spice/%.spice: spice/%.spice scripts/parasitics.tcl scripts/netlist.tcl Makefile
	@mkdir -p $(@D)
	tclsh scripts/parasitics.tcl $(if $(DRAWN),-drawn $(DRAWN)) $< > $@.tmp
	mv $@.tmp $@

netlists: $(NETLISTS)

# xschem wants a .xschem folder in HOME, and an empty HOME in CI has none
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) --netlist_filename $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

test:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/makara_lift.toml
	signoff run signoff/lift_core.toml

# the test command that CI runs
check: all test signoff

# runs of the design review's mode-change cases, at the fast corner; too long for CI
REVIEW_RUNS := stress_clk_stopped_high stress_clk_stopped_low stress_reset_in_ready stress_clk_paused stress_en_falls_in_soft
review-runs: all
	signoff sim signoff/makara_lift.toml $(REVIEW_RUNS) --corner fast --at vdd=1.89 --out $(BUILD)/review/modes
	signoff sim signoff/makara_lift.toml stress_load_range --corner fast --at vdd=1.89 --at iload=20u,40u --out $(BUILD)/review/load

clean:
	rm -rf $(BUILD)

# lift_core and lift_predriver are typed out from their device lists, and a
# netlist of either is never older than its list
GENERATED := xschem/lift_core.sch xschem/lift_predriver.sch
schematics: $(GENERATED)

xschem/%.sch: xschem/%.devices.tcl xschem/generate_schematic.tcl
	tclsh xschem/generate_schematic.tcl $< xschem

synth: $(SEQUENCER)

$(BUILD)/sequencer/lift_sequencer.v: rtl/lift_sequencer.sv syn/lift_sequencer.ys
	@mkdir -p $(@D)
	yosys -q -l $(BUILD)/sequencer/yosys.log -s syn/lift_sequencer.ys

$(BUILD)/sequencer/lift_sequencer.cells.spice: $(BUILD)/sequencer/lift_sequencer.v scripts/verilog_to_spice.tcl
	tclsh scripts/verilog_to_spice.tcl $< $(KIT_CELLS) > $@.tmp
	mv $@.tmp $@

# the kit's cell netlists carry no junction areas and no node capacitance, so
# the cells are extracted from the kit's layouts instead
$(BUILD)/sequencer/extracted.spice: $(BUILD)/sequencer/lift_sequencer.cells.spice scripts/extract_cells.tcl scripts/netlist.tcl
	tclsh scripts/extract_cells.tcl -kit $(KIT_CELLS) -layouts $(KIT_LAYOUTS) -magicrc $(MAGICRC) \
	    -work $(BUILD)/sequencer/extraction $< > $@.tmp
	mv $@.tmp $@

$(SEQUENCER): $(BUILD)/sequencer/lift_sequencer.cells.spice $(BUILD)/sequencer/extracted.spice scripts/parasitics.tcl scripts/netlist.tcl
	tclsh scripts/parasitics.tcl -cells $(BUILD)/sequencer/extracted.spice $< > $@.tmp
	mv $@.tmp $@

# lift_core layout, drawn by one Magic script
LAYOUT := $(BUILD)/layout/lift_core.gds
PICTURE := doc/lift_core_layout.png

.PHONY: layout picture
layout: $(LAYOUT)

picture: $(PICTURE)

$(PICTURE): $(LAYOUT) layout/lift_core_png.py
	klayout -zz -rd gds=$< -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=$@ -r layout/lift_core_png.py

$(LAYOUT): layout/lift_core.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > magic.log 2>&1
	@test -s $@ || { tail -20 $(@D)/magic.log; exit 1; }

# block benches, run from the project root at tt; figures go to build/blocks/NAME.log
BLOCK_BENCHES := phases_tb core_tb clamp_tb clamp_powerup_tb mp1_forward_tb
.PHONY: blocks $(BLOCK_BENCHES)
blocks: $(BLOCK_BENCHES)

$(BLOCK_BENCHES): netlists levels
	@mkdir -p $(BUILD)/blocks
	ngspice -b benches/blocks/$@.sp > $(BUILD)/blocks/$@.log 2>&1 || { tail -20 $(BUILD)/blocks/$@.log; exit 1; }
	@! grep -q -E '^Error|failed!' $(BUILD)/blocks/$@.log || { grep -E '^Error|failed!' $(BUILD)/blocks/$@.log; exit 1; }
	@grep -E '^[a-z][a-z0-9_]* *= *[-+0-9.e]+' $(BUILD)/blocks/$@.log

# block benches once at each crossing of the specification's ranges, outside CI;
# logs go to build/crossings/BENCH.CASE.log, and a run with a failed measure
# leaves its log as .log.tmp. MODEL_CHECK=off turns off ngspice's model
# parameter check, as the kit's own init does, and writes to build/crossings/unchecked.
CROSSING_CASES := ss_hh_cold ff_ll_hot ss_ll_cold ff_hh_hot
CROSSING_DIR := $(BUILD)/crossings$(if $(filter off,$(MODEL_CHECK)),/unchecked)
CROSSING_BENCHES := phases_tb core_tb clamp_tb clamp_powerup_tb
CROSSING_RUNS := $(foreach case,$(CROSSING_CASES),$(CROSSING_BENCHES:%=$(CROSSING_DIR)/%.$(case)))
MEASURE_FAILURE := ^Error|failed!|= *failed|checkvalid|no such (variable|vector)|[Tt]imestep too small|aborted|= *-?nan

.PHONY: crossings crossing-runs
crossings: netlists levels
	$(MAKE) -j2 -k crossing-runs

crossing-runs: $(CROSSING_RUNS:%=%.sp) $(CROSSING_RUNS:%=%.log)

define crossing_deck
$(CROSSING_DIR)/%.$(1).sp: benches/blocks/%.sp scripts/crossing_deck.tcl
	@mkdir -p $$(@D)
	tclsh scripts/crossing_deck.tcl $(if $(filter off,$(MODEL_CHECK)),-unchecked) $(1) $$< > $$@.tmp
	mv $$@.tmp $$@
endef
$(foreach case,$(CROSSING_CASES),$(eval $(call crossing_deck,$(case))))

$(CROSSING_DIR)/%.log: $(CROSSING_DIR)/%.sp $(NETLISTS) $(LEVELS)
	OMP_NUM_THREADS=1 ngspice -b $< > $@.tmp 2>&1 || { tail -20 $@.tmp; exit 1; }
	@! grep -E '$(MEASURE_FAILURE)' $@.tmp || { echo "$@.tmp: failed measure"; exit 1; }
	@mv $@.tmp $@

# records of the real-number model, outside CI: the model bench at every corner
# gives the parameters, and model_points the transistor points at tt
MODEL_RUNS := $(BUILD)/model-records
.PHONY: load-sweep wake-records model-fit
model-fit: all
	signoff sim signoff/makara_lift.toml model -j 2 --out $(MODEL_RUNS)/fit

load-sweep: model-fit
	signoff sim signoff/makara_lift.toml model_points --corner tt -j 2 --out $(MODEL_RUNS)/points
	tclsh scripts/model_records.tcl sweep $(MODEL_RUNS)/fit $(MODEL_RUNS)/points "make load-sweep"

wake-records: model-fit
	tclsh scripts/model_records.tcl frames $(MODEL_RUNS)/fit "make wake-records"
