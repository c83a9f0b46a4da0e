# mirquad_ctrl through OpenROAD-flow-scripts' stock asap7 platform ($FLOW_HOME = /opt/orfs/flow).
# Run from a folder under build/ (benches/flow.py does, or `make flow`):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> NUM_CORES=N finish
# Nothing of ORFS is copied here; the run writes its logs, objects, reports and results in the
# folder it is started from.

# this file's folder and the project's root, wherever the run starts
MIRQUAD_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MIRQUAD_ROOT := $(abspath $(MIRQUAD_FLOW)/..)

export PLATFORM    = asap7
export DESIGN_NAME = mirquad_ctrl
export DESIGN_NICKNAME = mirquad_ctrl

# the controller's SystemVerilog, read by Yosys's built-in read_slang (the stock SV frontend)
export VERILOG_FILES      = $(sort $(wildcard $(MIRQUAD_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MIRQUAD_FLOW)/mirquad_ctrl.sdc

# synthesis on the slow Liberty (the platform's default corner is the fast one); the flow then
# times and repairs both corners: slow = SS 0.63 V 100 C, fast = FF 0.77 V 25 C (NLDM)
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# hold repaired to 20 ps past zero (ps: asap7's Liberty unit), so that the timer run one corner
# at a time after the flow, with its own derated clock latencies, still reads hold >= 0
export HOLD_SLACK_MARGIN = 20

# a small core: 1,414 cells (192 um2) from synthesis, 1,763 after the flow's buffering and hold
# repair (220 um2, 47 % of the core); 40 % utilisation leaves room for those and the router, a
# square core 2 um inside the die
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# the detailed router's only seed, fixed
export OR_SEED = 1
