# ORFS design configuration of the controller; flow/run.sh sets OCTAPHASE_ROOT
export PLATFORM            = asap7
export DESIGN_NAME         = octaphase_ctrl
export DESIGN_NICKNAME     = octaphase_ctrl

export VERILOG_FILES       = $(OCTAPHASE_ROOT)/rtl/octaphase_ctrl.sv
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(OCTAPHASE_ROOT)/flow/octaphase_ctrl.sdc

# Synthesis maps to the slow library; the flow then repairs against both corners
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

# About 1,900 cells from synthesis; 40% of the core leaves room for the hold buffers
export CORE_UTILIZATION    = 40
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2
export PLACE_DENSITY       = 0.55

# Over-repair hold by 10 ps, since the flow's repair and the final timing differ by a few ps
export HOLD_SLACK_MARGIN   = 10
export SETUP_SLACK_MARGIN  = 0

# Clocks are propagated once the trees are built, so the SDC is read again before repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL        = $(OCTAPHASE_ROOT)/flow/post_cts.tcl
export OCTAPHASE_SDC       = $(OCTAPHASE_ROOT)/flow/octaphase_ctrl.sdc

export SKIP_LAST_GASP      = 1
