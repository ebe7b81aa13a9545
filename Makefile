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

.PHONY: all netlists levels schematics synth test signoff check review-runs clean sequencer-tb flow top top-check plots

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

# lift_core's checks take a few minutes on one or two cores, so they run beside
# the macro's, whose spec check keeps the other cores busy; their output is
# printed after the macro's, and either run's failure fails the target
signoff: all
	@mkdir -p $(BUILD)
	signoff run signoff/lift_core.toml > $(BUILD)/lift_core.signoff.out 2>&1 & core=$$!; \
	signoff run signoff/makara_lift.toml; macro=$$?; \
	wait $$core; core_status=$$?; \
	echo "signoff run signoff/lift_core.toml"; cat $(BUILD)/lift_core.signoff.out; \
	echo "signoff exit status: makara_lift $$macro, lift_core $$core_status"; \
	test $$macro -eq 0 && test $$core_status -eq 0

# the test command that CI runs
check: all test top-check signoff

# runs of the design review's mode-change cases, at the fast corner; too long for CI
REVIEW_RUNS := stress_clk_stopped_high stress_clk_stopped_low stress_reset_in_ready stress_clk_paused stress_en_falls_in_soft \
    $(foreach step,1 2 3 4 5 6 7 8,stress_en_falls_at_step$(step)) stress_en_pulse_in_soft stress_reset_in_soft
review-runs: all
	signoff sim signoff/makara_lift.toml $(REVIEW_RUNS) --corner fast --at vdd=1.89 --out $(BUILD)/review/modes
	signoff sim signoff/makara_lift.toml stress_load_range --corner fast --at vdd=1.89 --at iload=20u,40u --out $(BUILD)/review/load

# a 150 ns en low pulse in READY at tt; too long for CI
.PHONY: ready-pulse
ready-pulse: all
	signoff sim signoff/makara_lift.toml ready_pulse --corner tt --out $(BUILD)/review/ready_pulse

clean:
	rm -rf $(BUILD)

# lift_predriver is typed out from its device list, and its netlist is never
# older than the list
GENERATED := xschem/lift_predriver.sch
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

# sequencer testbench in Icarus on the RTL and the gate-level netlist, to build/sequencer/tb
sequencer-tb: $(BUILD)/sequencer/lift_sequencer.v
	tclsh scripts/sequencer_tb.tcl

# sequencer through the stock OpenROAD flow, in build/flow
flow:
	tclsh scripts/flow.tcl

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

# core_tb prints the worst terminal pair and junction of every device under its
# soft-start instances; the lines come from the netlists
CORE_TB_CONTROL := $(BUILD)/blocks/core_tb.save.sp $(BUILD)/blocks/core_tb.measure.sp
CORE_TB_INSTANCES := soft=xs,soft_load=xt
$(BUILD)/blocks/core_tb.%.sp: benches/blocks/core_tb.sp scripts/stress.tcl scripts/netlist.tcl $(BUILD)/xschem/lift_predriver.spice $(BUILD)/xschem/lift_core.spice
	@mkdir -p $(@D)
	tclsh scripts/stress.tcl -control $* $(CORE_TB_INSTANCES) $(BUILD)/xschem/lift_predriver.spice $(BUILD)/xschem/lift_core.spice $< > $@.tmp
	mv $@.tmp $@

core_tb: $(CORE_TB_CONTROL)

.SECONDARY: $(CORE_TB_CONTROL)

$(BLOCK_BENCHES): netlists levels
	@mkdir -p $(BUILD)/blocks
	ngspice -b benches/blocks/$@.sp > $(BUILD)/blocks/$@.log 2>&1 || { tail -20 $(BUILD)/blocks/$@.log; exit 1; }
	@! grep -q -E '^Error|failed!' $(BUILD)/blocks/$@.log || { grep -E '^Error|failed!' $(BUILD)/blocks/$@.log; exit 1; }
	@grep -E '^[a-z][a-z0-9_]* *= *[-+0-9.e]+' $(BUILD)/blocks/$@.log

# block benches once at each crossing of the specification's ranges, outside CI;
# logs go to build/crossings/BENCH.CASE.log, and a run with a failed measure
# leaves its log as .log.tmp. MODEL_CHECK=off turns off ngspice's model
# parameter check, as the kit's own init does, and writes to build/crossings/unchecked.
CROSSING_CASES := ss_hh_cold ff_ll_hot ss_ll_cold ff_hh_hot ss_hh_hot ff_hh_cold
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

$(CROSSING_DIR)/%.log: $(CROSSING_DIR)/%.sp $(NETLISTS) $(LEVELS) $(CORE_TB_CONTROL)
	OMP_NUM_THREADS=1 ngspice -b $< > $@.tmp 2>&1 || { tail -20 $@.tmp; exit 1; }
	@! grep -E '$(MEASURE_FAILURE)' $@.tmp || { echo "$@.tmp: failed measure"; exit 1; }
	@mv $@.tmp $@

# results tables of the README and the datasheet from the spec tables of one
# signoff run, by default the last `make signoff`; RESULTS_NAME names that run
RESULTS_RUN ?= $(BUILD)/signoff
RESULTS_NAME ?= make signoff in this checkout at $(shell git rev-parse --short HEAD)
MACRO_LIMITS := signoff/makara_lift.limits.toml signoff/makara_lift.toml
CORE_LIMITS := signoff/lift_core.limits.toml signoff/lift_core.toml
.PHONY: results
results:
	tclsh scripts/results_table.tcl README.md makara_lift "$(RESULTS_NAME)" $(RESULTS_RUN)/makara_lift $(MACRO_LIMITS)
	tclsh scripts/results_table.tcl README.md lift_core "$(RESULTS_NAME)" $(RESULTS_RUN)/lift_core $(CORE_LIMITS)
	tclsh scripts/results_table.tcl -datasheet doc/datasheet.md makara_lift "$(RESULTS_NAME)" $(RESULTS_RUN)/makara_lift $(MACRO_LIMITS)
	tclsh scripts/results_table.tcl -datasheet doc/datasheet.md lift_core "$(RESULTS_NAME)" $(RESULTS_RUN)/lift_core $(CORE_LIMITS)

# top level over the hand-written levels. lift_phases and lift_sequencer are
# symbols whose definition stays in their SPICE files, so both sides of the
# comparison hold them as black boxes
TOP := $(BUILD)/top/makara_lift.spice
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

top: $(TOP)

$(TOP): xschem/makara_lift.sch xschem/lift_analog.sch $(wildcard xschem/*.sym) $(CELLS:%=xschem/%.sch) xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) --netlist_filename $(@F) $<
	@grep -q '^\.subckt makara_lift' $@ || { echo "no .subckt makara_lift in $@"; rm -f $@; exit 1; }
	@! grep -E '^\.subckt (lift_phases|lift_sequencer)' $@ || { echo "$@ defines a SPICE-level block"; rm -f $@; exit 1; }

$(BUILD)/top/reference.spice: spice/makara_lift.spice $(NETLISTS)
	@mkdir -p $(@D)
	cat $^ > $@

# netgen exits 0 on a mismatch, so its verdict is read from the report
top-check: $(TOP) $(BUILD)/top/reference.spice
	@for cell in lift_analog makara_lift; do \
	    rm -f $(BUILD)/top/$$cell.out; \
	    netgen -batch lvs "$(TOP) $$cell" "$(BUILD)/top/reference.spice $$cell" $(NETGEN_SETUP) \
	        $(BUILD)/top/$$cell.out > $(BUILD)/top/$$cell.log 2>&1 || { tail -20 $(BUILD)/top/$$cell.log; exit 1; }; \
	    grep -q '^Final result: Circuits match uniquely' $(BUILD)/top/$$cell.out || \
	        { grep -A3 'Final result' $(BUILD)/top/$$cell.out; echo "$$cell: the schematic differs from spice/makara_lift.spice"; exit 1; }; \
	    echo "$$cell: circuits match uniquely"; \
	done

# datasheet plots, outside CI. Each is a bench of signoff/makara_lift.toml that no
# row uses, run at one corner; its data stays in build/plots and only the picture is kept
PLOT_SIM := OMP_NUM_THREADS=1 signoff sim signoff/makara_lift.toml
PLOTS := doc/wake_up.png doc/gate_drive.png

plots: $(PLOTS)

$(BUILD)/plots/wake_up.txt: benches/plots/wake.sp benches/clock_steps.spice signoff/makara_lift.toml $(NETLISTS) $(LEVELS) $(SEQUENCER) $(LAYOUT)
	@rm -rf $(BUILD)/plots/wake && mkdir -p $(BUILD)/plots
	$(PLOT_SIM) plot_wake --corner tt -j 2 --out $(BUILD)/plots/wake > $(BUILD)/plots/wake.log 2>&1 || { cat $(BUILD)/plots/wake.log; exit 1; }
	cp $(BUILD)/plots/wake/spec/plot_wake/tt/wake.txt $@

$(BUILD)/plots/gate_drive.txt: benches/plots/gate_drive.sp signoff/makara_lift.toml $(NETLISTS) $(LEVELS) $(LAYOUT)
	@rm -rf $(BUILD)/plots/gate_drive && mkdir -p $(BUILD)/plots
	$(PLOT_SIM) plot_gate_drive --corner fast -j 2 --out $(BUILD)/plots/gate_drive > $(BUILD)/plots/gate_drive.log 2>&1 || { cat $(BUILD)/plots/gate_drive.log; exit 1; }
	grep '^edge ' $(BUILD)/plots/gate_drive/spec/plot_gate_drive/fast/run.log > $(BUILD)/plots/gate_drive_edges.txt
	grep '^gap ' $(BUILD)/plots/gate_drive/spec/plot_gate_drive/fast/run.log > $(BUILD)/plots/gate_drive_gaps.txt
	@test $$(wc -l < $(BUILD)/plots/gate_drive_edges.txt) -eq 16 || { echo "16 edges expected"; exit 1; }
	cp $(BUILD)/plots/gate_drive/spec/plot_gate_drive/fast/gate_drive.txt $@

doc/wake_up.png: $(BUILD)/plots/wake_up.txt doc/plots/wake_up.gp
	gnuplot -e "data='$<'; output='$@'" doc/plots/wake_up.gp

doc/gate_drive.png: $(BUILD)/plots/gate_drive.txt doc/plots/gate_drive.gp
	gnuplot -e "data='$<'; edges='$(BUILD)/plots/gate_drive_edges.txt'; gaps='$(BUILD)/plots/gate_drive_gaps.txt'; output='$@'" doc/plots/gate_drive.gp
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
