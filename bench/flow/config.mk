# bosring_ctrl through the stock OpenROAD flow (ORFS, $FLOW_HOME) on the asap7 platform, as the
# flow bench runs it (bench/flow/run.sh, which sets BOSRING_ROOT and runs make in $SIGNOFF_DIR).
export PLATFORM          = asap7
export DESIGN_NAME       = bosring_ctrl
export DESIGN_NICKNAME   = bosring_ctrl

export VERILOG_FILES     = $(sort $(wildcard $(BOSRING_ROOT)/rtl/*.sv))
export SDC_FILE          = $(BOSRING_ROOT)/bench/flow/bosring_ctrl.sdc
# the RTL is SystemVerilog that Yosys's own reader does not take: read_slang
export SYNTH_HDL_FRONTEND = slang

# asap7's default corner is the fast one: synthesise at the slow one, and let every later step
# time and repair at both (the kit's SS and FF Liberty, NLDM)
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)

# 2,347 cells after synthesis (276 flops); a sparse core routes cleanly (40% and 0.60 routed as
# cleanly and no faster)
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.45
# ps: hold repaired with margin at the fast corner, where the synchronisers' flop-to-flop paths
# are the shortest
export HOLD_SLACK_MARGIN = 20
# the tree's leaves within the SDC's fanout limit of 16 (the default built leaves of 21 sinks)
export CTS_CLUSTER_SIZE  = 16
