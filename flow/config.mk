# sar (rtl/sar.sv) through OpenROAD-flow-scripts on sky130hd: the power-up trim search, about 40 flip-flops
# at 1 MHz. flow/run.sh runs the stock flow in $FLOW_HOME with DESIGN_CONFIG = this file and WORK_HOME in
# its run folder; nothing of the flow is copied here.
SUWAVE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export SUWAVE_ROOT

export DESIGN_NAME     = sar
export DESIGN_NICKNAME = sar
export PLATFORM        = sky130hd

# SystemVerilog (typedef enum, always_ff, unique case): the flow's slang front end, which is built into
# this Yosys (read_slang), as rtl/sar.tcl reads it for the transistor benches
export VERILOG_FILES      = $(SUWAVE_ROOT)/rtl/sar.sv
export SYNTH_HDL_FRONTEND = slang

export SDC_FILE   = $(SUWAVE_ROOT)/flow/constraint.sdc
# the flow unsets SDC_FILE before clock tree synthesis; flow/post_cts.tcl reads the SDC again by this name
export SUWAVE_SDC = $(SUWAVE_ROOT)/flow/constraint.sdc

# The stock flow repairs one corner unless it is given two: the rows' slow and fast Liberty corners
# (flow_slack_slow at ss_100C_1v60, flow_slack_fast at ff_n40C_1v95). Synthesis stays on the platform's
# typical LIB_FILES.
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is the only tight check at 1 MHz (setup has 1000 ns): repair it to 0.1 ns over zero after the tree,
# so that the routed wires, which come after the last repair, keep it positive (routing took 14 ps of it)
export HOLD_SLACK_MARGIN = 0.1

# A small block: 178 instances with the taps (19 flip-flops) in a 30% core, a 63 um square die, which
# leaves room for hold buffers and gives the platform's 27 um met4/met5 power straps two of each across it
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# Repair after the clock tree against port budgets that count from the built tree (signoff help closing):
# the stock CTS repair is skipped and flow/post_cts.tcl re-reads the SDC and repairs instead
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SUWAVE_ROOT)/flow/post_cts.tcl
# the tie cell (conb_1, rsync's constant) keeps a site free either side in every legalisation (npc.2)
export PRE_DETAIL_PLACE_TCL              = $(SUWAVE_ROOT)/flow/pad_conb.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL  = $(SUWAVE_ROOT)/flow/pad_conb.tcl
export PRE_CTS_TCL                       = $(SUWAVE_ROOT)/flow/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL              = $(SUWAVE_ROOT)/flow/pad_conb.tcl
# the final session writes each corner's worst setup and hold slack into reports/.../6_corners.rpt
export POST_FINAL_REPORT_TCL  = $(SUWAVE_ROOT)/flow/corners.tcl

# two threads for a tiny block (the project shares eight cores)
export NUM_CORES = 2
