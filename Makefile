# watcds build

IVERILOG ?= iverilog
IVFLAGS  ?= -g2012
BUILD    := build

SEQUENCER_SRC := rtl/sequencer.sv

# sequencer variants
# Every build of the sequencer takes its parameters from this list: the decks'
# d_cosim builds, the settle pair, seq_bench, seq_reset and the flow.
SEQUENCER_channel   := N_COLS=4 INT_CYCLES=300 SCAN_HOLD=1
SEQUENCER_columns16 := N_COLS=16 INT_CYCLES=20 SCAN_HOLD=1
SEQUENCER_short     := N_COLS=4 INT_CYCLES=20 SCAN_HOLD=1
SEQUENCER_hold10    := N_COLS=4 INT_CYCLES=300 SCAN_HOLD=10
SEQUENCER_columns64 := N_COLS=64 INT_CYCLES=300 SCAN_HOLD=1
SEQUENCER_bank      := N_COLS=128 INT_CYCLES=300 SCAN_HOLD=1
SEQUENCER_VARIANTS  := channel columns16 short hold10 columns64 bank

sequencer_params = $(or $(SEQUENCER_$(1)),$(error no sequencer variant named $(1)))

# logic benches on every variant, seq_reset in RTL and in gates
SEQ_BENCH_VVP := $(foreach variant,$(SEQUENCER_VARIANTS),$(BUILD)/seq_bench_$(variant).vvp)
SEQ_RESET_VVP := $(foreach variant,$(SEQUENCER_VARIANTS),$(BUILD)/seq_reset_rtl_$(variant).vvp $(BUILD)/seq_reset_gates_$(variant).vvp)
SEQ_COMPARE_VVP := $(foreach variant,$(SEQUENCER_VARIANTS),$(BUILD)/seq_compare_$(variant).vvp)

# sequencer variants for d_cosim
SEQUENCER_VVP := $(BUILD)/sequencer.vvp $(BUILD)/sequencer16.vvp $(BUILD)/sequencer_short.vvp

$(BUILD)/sequencer.vvp:       PARAMS := $(SEQUENCER_channel)
$(BUILD)/sequencer16.vvp:     PARAMS := $(SEQUENCER_columns16)
$(BUILD)/sequencer_short.vvp: PARAMS := $(SEQUENCER_short)

# settle bench: the channel build beside its SCAN_HOLD=10 reference
PAIR_SRC := benches/verilog/sequencer_pair.sv

.PHONY: all clean drives drives-recorded layout crossings flow datasheet-runs plots seq-reset seq-bench seq-compare model-transfer model-fpn

all: $(SEQUENCER_VVP) $(BUILD)/sequencer_pair.vvp $(BUILD)/model_run.vvp \
     $(SEQ_RESET_VVP) $(SEQ_BENCH_VVP) $(SEQ_COMPARE_VVP) $(BUILD)/model_fpn.vvp layout

$(SEQUENCER_VVP): $(SEQUENCER_SRC) Makefile | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s sequencer $(addprefix -Psequencer.,$(PARAMS)) -o $@ $(SEQUENCER_SRC)

$(BUILD)/sequencer_pair.vvp: $(SEQUENCER_SRC) $(PAIR_SRC) Makefile | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s sequencer_pair $(addprefix -Psequencer_pair.,$(SEQUENCER_channel)) \
	  $(addprefix -Psequencer_pair.REF_,$(SEQUENCER_hold10)) -o $@ $(SEQUENCER_SRC) $(PAIR_SRC)

# recorded drives
# The sequencer takes no input from the channel after its start, so the long
# decks run from its outputs recorded in Icarus, which leaves their time step
# to ngspice. Each drive is written only after its check against d_cosim.
# Entries: the build (a variant, or pair for the settle pair), start pulses in
# ns, span in ns.
DRIVES        := $(BUILD)/drives
RECORD_SRC    := benches/verilog/drive_record.sv
DRIVE_drive16         := columns16 40 5600
DRIVE_drive4          := channel 40 5800
DRIVE_drive4_pair     := pair 40 13400
DRIVE_drive4_idle     := short 40,3200,26400 29600
DRIVE_drive4_compare  := channel 40,6000,12000 17300
DRIVE_drive4_readout  := short 40,3100,6200 9300
DRIVE_NAMES := drive16 drive4 drive4_pair drive4_idle drive4_compare drive4_readout
RECORDED    := $(foreach name,$(DRIVE_NAMES),$(DRIVES)/$(name).inc)

# the d_cosim include and build that each build's drive is checked against
COSIM_channel   := drive4 sequencer
COSIM_columns16 := drive16 sequencer16
COSIM_short     := drive4_short sequencer_short
COSIM_pair      := drive4_pair sequencer_pair

all: $(RECORDED)

drive_build   = $(word 1,$(DRIVE_$(1)))
drive_pair    = $(if $(filter pair,$(call drive_build,$(1))),1,0)
drive_variant = $(if $(filter pair,$(call drive_build,$(1))),channel,$(call drive_build,$(1)))
drive_columns = $(patsubst N_COLS=%,%,$(filter N_COLS=%,$(call sequencer_params,$(call drive_variant,$(1)))))
drive_cosim   = benches/include/$(word 1,$(COSIM_$(call drive_build,$(1)))).inc
drive_vvp     = $(BUILD)/$(word 2,$(COSIM_$(call drive_build,$(1)))).vvp

$(BUILD)/record_%.vvp: $(SEQUENCER_SRC) $(PAIR_SRC) $(RECORD_SRC) Makefile | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s drive_record $(addprefix -Pdrive_record.,$(call sequencer_params,$*)) \
	  -o $@ $(SEQUENCER_SRC) $(PAIR_SRC) $(RECORD_SRC)

$(BUILD)/record_pair.vvp: $(SEQUENCER_SRC) $(PAIR_SRC) $(RECORD_SRC) Makefile | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s drive_record $(addprefix -Pdrive_record.,$(SEQUENCER_channel)) -Pdrive_record.PAIR=1 \
	  $(addprefix -Pdrive_record.REF_,$(SEQUENCER_hold10)) -o $@ $(SEQUENCER_SRC) $(PAIR_SRC) $(RECORD_SRC)

.SECONDEXPANSION:
$(DRIVES)/%.inc: $$(BUILD)/record_$$(call drive_build,$$*).vvp $$(call drive_vvp,$$*) $$(call drive_cosim,$$*) \
                 scripts/drive_record.tcl scripts/measure.tcl | $(DRIVES)
	tclsh scripts/drive_record.tcl $@ $< $(call drive_columns,$*) $(call drive_pair,$*) \
	  $(wordlist 2,3,$(DRIVE_$*)) $(call drive_cosim,$*) $(call drive_vvp,$*)

$(DRIVES):
	mkdir -p $@

drives-recorded: $(RECORDED)

# channel model around the 4-column sequencer
MODEL_SRC := model/channel.sv
MODEL_RUN_SRC := benches/verilog/model_run.sv

$(BUILD)/model_run.vvp: $(SEQUENCER_SRC) $(MODEL_SRC) $(MODEL_RUN_SRC) Makefile | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s model_run -o $@ $(SEQUENCER_SRC) $(MODEL_SRC) $(MODEL_RUN_SRC)

# sequencer benches in Icarus
VVP ?= vvp
MODEL_PARAMS := tests/cases/model_tt.params
LOGIC_RUNS := tclsh scripts/logic_runs.tcl -vvp $(VVP)

$(BUILD)/seq_bench_%.vvp: $(SEQUENCER_SRC) $(MODEL_SRC) benches/verilog/seq_bench.sv Makefile | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s seq_bench $(addprefix -Pseq_bench.,$(call sequencer_params,$*)) \
	  -o $@ $(SEQUENCER_SRC) $(MODEL_SRC) benches/verilog/seq_bench.sv

seq-bench: $(SEQ_BENCH_VVP)
	$(LOGIC_RUNS) -figures "failures checks" -plusargs +params=$(MODEL_PARAMS) \
	  $(foreach variant,$(SEQUENCER_VARIANTS),$(variant) $(BUILD)/seq_bench_$(variant).vvp)

# every variant against the sequencer before its clock gates
UNGATED_SRC := tests/cases/sequencer_ungated.sv

$(BUILD)/seq_compare_%.vvp: $(SEQUENCER_SRC) $(UNGATED_SRC) benches/verilog/seq_compare.sv Makefile | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s seq_compare $(addprefix -Pseq_compare.,$(call sequencer_params,$*)) \
	  -o $@ $(SEQUENCER_SRC) $(UNGATED_SRC) benches/verilog/seq_compare.sv

seq-compare: $(SEQ_COMPARE_VVP)
	$(LOGIC_RUNS) -figures "mismatches compared" \
	  $(foreach variant,$(SEQUENCER_VARIANTS),$(variant) $(BUILD)/seq_compare_$(variant).vvp)

# gate-level netlists on sg13g2_stdcell, with the list of their flops
YOSYS      ?= yosys
GATES      := $(BUILD)/gates
CELL_MODELS = $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)

$(GATES)/%/sequencer.v $(GATES)/%/flops.svh: $(SEQUENCER_SRC) flow/gates.tcl flow/netlist.tcl Makefile
	YOSYS=$(YOSYS) tclsh flow/gates.tcl $(GATES)/$* $(call sequencer_params,$*)

# kept for reading after a run
.SECONDARY: $(foreach variant,$(SEQUENCER_VARIANTS),$(GATES)/$(variant)/sequencer.v $(GATES)/$(variant)/flops.svh)

$(BUILD)/seq_reset_rtl_%.vvp: $(SEQUENCER_SRC) benches/verilog/seq_reset.sv Makefile | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s seq_reset $(addprefix -Pseq_reset.,$(call sequencer_params,$*)) \
	  -o $@ $(SEQUENCER_SRC) benches/verilog/seq_reset.sv

# The cell models make Icarus print a page of warnings about their specify
# blocks, so its output goes to a log that is shown only on failure.
$(BUILD)/seq_reset_gates_%.vvp: $(GATES)/%/sequencer.v $(GATES)/%/flops.svh benches/verilog/seq_reset.sv Makefile | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -DGATES -I$(GATES)/$* -s seq_reset $(addprefix -Pseq_reset.,$(call sequencer_params,$*)) \
	  -o $@ $(GATES)/$*/sequencer.v $(CELL_MODELS) benches/verilog/seq_reset.sv \
	  > $(GATES)/$*/iverilog.log 2>&1 || { grep -v 'sorry: ifnone\|Timing checks are not supported' $(GATES)/$*/iverilog.log; rm -f $@; exit 1; }

seq-reset: $(SEQ_RESET_VVP)
	$(LOGIC_RUNS) -figures "unknown_outputs unknown_state flops" \
	  $(foreach variant,$(SEQUENCER_VARIANTS),rtl_$(variant) $(BUILD)/seq_reset_rtl_$(variant).vvp gates_$(variant) $(BUILD)/seq_reset_gates_$(variant).vvp)

# records on the model, too long for CI
# Each runner is rebuilt first, and a failed build leaves no runner, so that
# the record reports the failure instead of running an old build.
RECORDS     := $(BUILD)/records
FPN_SPREADS := tests/cases/model_fpn.params

$(BUILD)/model_transfer.vvp $(BUILD)/model_fpn.vvp: $(BUILD)/%.vvp: $(SEQUENCER_SRC) $(MODEL_SRC) benches/verilog/%.sv Makefile | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s $* -o $@ $(SEQUENCER_SRC) $(MODEL_SRC) benches/verilog/$*.sv

model-transfer:
	rm -f $(BUILD)/model_transfer.vvp
	-$(MAKE) --no-print-directory $(BUILD)/model_transfer.vvp
	tclsh scripts/records.tcl transfer $(BUILD)/model_transfer.vvp $(MODEL_PARAMS) $(RECORDS)

model-fpn:
	rm -f $(BUILD)/model_fpn.vvp
	-$(MAKE) --no-print-directory $(BUILD)/model_fpn.vvp
	tclsh scripts/records.tcl fpn $(BUILD)/model_fpn.vvp $(MODEL_PARAMS) $(FPN_SPREADS) $(RECORDS)

# drawn strip and 16-column array; Magic needs the kit's start-up file
MAGIC    ?= magic
MAGICRC  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/strip.gds $(BUILD)/layout/array.gds

$(BUILD)/layout/%.gds: layout/%.tcl layout/slice.tcl | $(BUILD)/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > $(BUILD)/layout/$*.log 2>&1 || { tail -20 $(BUILD)/layout/$*.log; exit 1; }
	test -s $@

$(BUILD)/layout/array.lef: $(BUILD)/layout/array.gds

$(BUILD)/layout:
	mkdir -p $@

# d_cosim deck fragments, kept in the repository
drives: scripts/drive_inc.tcl
	tclsh scripts/drive_inc.tcl

# sequencer through the stock OpenROAD flow, into build/flow
FLOW_SEQUENCER ?= bank

flow:
	tclsh flow/sequencer.tcl $(call sequencer_params,$(FLOW_SEQUENCER))

# crossings: corners outside the locked set, run by hand and never in CI
CROSSINGS_CONFIG  := crossings/crossings.toml
CROSSINGS_DIR     := $(BUILD)/crossings
CROSSINGS_CORNERS := ss_cold_3v6 ff_hot_3v0 ss_bcs_cold_3v0 ff_wcs_hot_3v6
CROSSINGS_COLD    := ss_cold_3v6 ss_bcs_cold_3v0
CROSSINGS_SHIFTER := ss_cold_3v6 ff_hot_3v0

# channel runs first, so the two longest ones share the start
CROSSINGS_RUNS := $(foreach corner,$(CROSSINGS_CORNERS),channel-$(corner)) \
                  $(foreach corner,$(CROSSINGS_CORNERS),ota_ac-$(corner) noise-$(corner)) \
                  $(foreach corner,$(CROSSINGS_COLD),noise85-$(corner)) \
                  $(foreach corner,$(CROSSINGS_SHIFTER),level_shifter-$(corner))

# The noise row is defined at 85 C, so the cold corners run noise a second time there.
CROSSINGS_BENCH_noise85 := noise
CROSSINGS_ARGS_noise85  := --at temp=85

# figures that every run must print
CROSSINGS_FIGURES_channel       := span_mv sat10x_minus_sat3x_mv follower_s_dark_ua follower_r_dark_ua follower_s_sat_ua follower_r_sat_ua
CROSSINGS_FIGURES_ota_ac        := phase_margin_deg phase_margin_dark_deg phase_margin_bright_deg phase_margin_park_deg
CROSSINGS_FIGURES_noise         := total_uv
CROSSINGS_FIGURES_level_shifter := delay_rise_ns delay_fall_ns cross_rise_v cross_fall_v

crossing_run    = $(firstword $(subst -, ,$(1)))
crossing_bench  = $(or $(CROSSINGS_BENCH_$(call crossing_run,$(1))),$(call crossing_run,$(1)))
crossing_corner = $(word 2,$(subst -, ,$(1)))

# Every run starts afresh, and the sub-make keeps going past a failed run so that
# each crossing is reported. It is held to two jobs, each ngspice on one core.
crossings: $(SEQUENCER_VVP) layout
	mkdir -p $(CROSSINGS_DIR)
	rm -f $(CROSSINGS_DIR)/*.done
	status=0; \
	$(MAKE) --no-print-directory -k -j2 $(addprefix $(CROSSINGS_DIR)/,$(addsuffix .done,$(CROSSINGS_RUNS))) || status=1; \
	cat $(addprefix $(CROSSINGS_DIR)/,$(addsuffix .log,$(CROSSINGS_RUNS))); \
	exit $$status

$(CROSSINGS_DIR)/%.done: $(CROSSINGS_CONFIG)
	signoff sim $(CROSSINGS_CONFIG) $(call crossing_bench,$*) --corner $(call crossing_corner,$*) \
	  -j 1 $(CROSSINGS_ARGS_$(call crossing_run,$*)) --out $(CROSSINGS_DIR)/$* \
	  > $(CROSSINGS_DIR)/$*.log 2>&1 || { echo "$*: run failed, see $(CROSSINGS_DIR)/$*.log"; exit 1; }
	for figure in $(CROSSINGS_FIGURES_$(call crossing_bench,$*)); do \
	  grep -Eq " $$figure=[-+.0-9eE]+(,|$$)" $(CROSSINGS_DIR)/$*.log \
	    || { echo "$*: $$figure missing from $(CROSSINGS_DIR)/$*.log"; exit 1; }; \
	done
	touch $@

# datasheet curves: tt runs of the benches behind them, one at a time, then gnuplot
DATASHEET_DIR     := $(BUILD)/datasheet
DATASHEET_BENCHES := ota_ac channel noise linearity fpn

datasheet-runs: $(SEQUENCER_VVP) layout
	mkdir -p $(DATASHEET_DIR)
	git rev-parse --short HEAD > $(DATASHEET_DIR)/commit
	for bench in $(DATASHEET_BENCHES); do \
	  signoff sim signoff/watcds.toml $$bench --corner tt -j 1 --out $(DATASHEET_DIR)/$$bench \
	    > $(DATASHEET_DIR)/$$bench.log 2>&1 || { echo "$$bench: run failed, see $(DATASHEET_DIR)/$$bench.log"; exit 1; }; \
	done

plots:
	tclsh doc/plots.tcl

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/*.vvp
	rm -rf $(GATES) $(DRIVES)
