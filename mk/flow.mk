# ---- the test block through OpenROAD, signed off (issue 8) ------------------------------
# make block         netlist (generated from BLOCK_CELLS: the cells with timing, see
#                    LIB_PENDING in mk/library.mk) -> OpenROAD flow -> merged GDS, in build/block
# make check-block   the same, then sign-off (Magic + KLayout DRC, netgen LVS, STA when our
#                    Liberty exists), damaged copies, report build/block/block.md
# ORFS: flow/platform/ (see flow/platform/README.md) and flow/designs/exsel_block/config.mk
BLOCK_DIR := $(BUILD)/block
BLOCK_CELLS = $(filter-out $(LIB_PENDING),$(CELLS))
BLOCK_DEPS := $(BUILD)/cells.stamp $(LIB_GDS) $(LIB_LEF) $(LIB_CDL) $(CELLS:%=cells/%.v)
.PHONY: block check-block
block: $(BLOCK_DEPS)
	@$(TCLSH) flow/run.tcl build $(BLOCK_DIR) $(BLOCK_CELLS)

CHECKS += check-block
check-block: $(BLOCK_DEPS)
	@mkdir -p $(BLOCK_DIR) $(RESULTS)
	@-$(TCLSH) flow/run.tcl check $(BLOCK_DIR) $(RESULTS)/check-block.res $(BLOCK_CELLS) > $(BUILD)/check-block.log 2>&1
