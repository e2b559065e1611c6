# ============================================================================
# config.mk   sequencer settings for the stock OpenROAD flow
# ============================================================================
export DESIGN_NAME       = sshc_seq
export PLATFORM          = sky130hd

export FLOW_DIR         := $(dir $(DESIGN_CONFIG))
export VERILOG_FILES     = $(FLOW_DIR)../rtl/sky130_cells.svh $(FLOW_DIR)../rtl/sshc_seq.sv
export SDC_FILE          = $(FLOW_DIR)sshc_seq.sdc

# ---- Liberty corners ------------------------------------------------------------------------
LIBERTY_DIR              = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- synthesis and repair -------------------------------------------------------------------
export SYNTH_ARGS        = -noabc
export CORE_UTILIZATION  = 30
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES         = 4
