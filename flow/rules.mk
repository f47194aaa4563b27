# ============================================================================
# rules.mk                       Routed sequencer gates for the supply decks
# ============================================================================

FLOW_HOME     ?= /opt/orfs/flow
GATES_BUILD   := $(BUILD)/gates
GATES_VERILOG := $(GATES_BUILD)/orfs/results/sky130hd/thesk_seq/base/6_final.v
GATES_SPICE   := $(GATES_BUILD)/thesk_seq_gates.spice
GATES_PORTS   := clk pd auto fast rst ready tune trst tclk 'code[0]' 'code[1]' 'code[2]' 'code[3]'
KIT_CELLS     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

.PHONY: gates

all: gates

gates: $(GATES_SPICE)

# ----------------------------------------------------------------------------
# Stock flow to the final routed netlist
# ----------------------------------------------------------------------------
# The routed netlist holds the clock-tree, port and hold buffers that
# synthesis alone lacks, and the macro holds the same block. The flow's own
# make runs one job at a time, because a parallel make above it skips its
# floorplan step.
$(GATES_VERILOG): rtl/thesk_seq.sv flow/config.mk flow/constraint.sdc flow/rules.mk
	rm -rf $(GATES_BUILD)/orfs
	@mkdir -p $(GATES_BUILD)
	$(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  PDK_ROOT=$(PDK_ROOT) WORK_HOME=$(CURDIR)/$(GATES_BUILD)/orfs FLOW_VARIANT=base \
	  NUM_CORES=2 finish \
	  > $(GATES_BUILD)/flow.log 2>&1 || { tail -n 30 $(GATES_BUILD)/flow.log; exit 1; }
	@test -s $@ || { echo "the flow wrote no $@"; exit 1; }

# ----------------------------------------------------------------------------
# Kit-cell subcircuit
# ----------------------------------------------------------------------------
$(GATES_SPICE): $(GATES_VERILOG) tools/gates_spice.tcl
	tclsh tools/gates_spice.tcl $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice \
	  $(KIT_CELLS)/lef/sky130_fd_sc_hd.lef $< thesk_seq_gates $@ $(GATES_PORTS)
