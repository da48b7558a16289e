# watcds build

IVERILOG ?= iverilog
IVFLAGS  ?= -g2012
BUILD    := build

SEQUENCER_SRC := rtl/sequencer.sv

# sequencer variants for d_cosim
SEQUENCER_VVP := $(BUILD)/sequencer.vvp $(BUILD)/sequencer16.vvp $(BUILD)/sequencer_short.vvp

$(BUILD)/sequencer.vvp:      PARAMS := N_COLS=4 INT_CYCLES=300 SCAN_HOLD=1
$(BUILD)/sequencer16.vvp:    PARAMS := N_COLS=16 INT_CYCLES=20 SCAN_HOLD=1
$(BUILD)/sequencer_short.vvp: PARAMS := N_COLS=4 INT_CYCLES=20 SCAN_HOLD=1

# settle bench: the 4-column sequencer beside its SCAN_HOLD=10 reference
PAIR_SRC := benches/verilog/sequencer_pair.sv

.PHONY: all clean drives layout

all: $(SEQUENCER_VVP) $(BUILD)/sequencer_pair.vvp layout

$(SEQUENCER_VVP): $(SEQUENCER_SRC) Makefile | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s sequencer $(addprefix -Psequencer.,$(PARAMS)) -o $@ $(SEQUENCER_SRC)

$(BUILD)/sequencer_pair.vvp: $(SEQUENCER_SRC) $(PAIR_SRC) Makefile | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s sequencer_pair -o $@ $(SEQUENCER_SRC) $(PAIR_SRC)

# drawn strip; Magic needs the kit's start-up file
MAGIC    ?= magic
MAGICRC  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/strip.gds

$(BUILD)/layout/strip.gds: layout/strip.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/strip.tcl > $(BUILD)/layout/strip.log 2>&1 || { tail -20 $(BUILD)/layout/strip.log; exit 1; }
	test -s $@

$(BUILD)/layout/strip.gds: | $(BUILD)/layout

$(BUILD)/layout:
	mkdir -p $@

# d_cosim deck fragments, kept in the repository
drives: scripts/drive_inc.tcl
	tclsh scripts/drive_inc.tcl

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/*.vvp
