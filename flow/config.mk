# ctrl through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, platform sky130hd):
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<run folder> FLOW_ROOT=<project>
# (flow/flow.py does this; see doc/logic.md). Paths are from FLOW_ROOT, the project's
# root, so a copy of the project runs its own sources.
export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_ROOT)/rtl/ctrl.sv
export SDC_FILE      = $(FLOW_ROOT)/flow/ctrl.sdc
# Yosys' own reader (read_verilog -sv) takes this block; through slang, ctrl_drv
# gets a uniquified name and SYNTH_KEEP_MODULES finds no such module

# one gated driver per bank and bit: ctrl_drv kept as a module through synthesis, so its
# twenty copies are not merged into five (rtl/ctrl.sv)
export SYNTH_KEEP_MODULES = ctrl_drv

# 27 signal pins and about 60 cells: the pins set the size. 60 x 60 um die, 50 x 50 um
# core, pins on met2/met3 around it (the platform's default layers).
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.35

# timing at both ends of the Liberty the kit ships near the supply range (1.7 .. 1.95 V,
# -40 .. 105 C): slow ss -40 C 1.60 V (the nearest view below 1.7 V, and slower than
# ss 100 C 1.60 V), fast ff -40 C 1.95 V; the flow repairs both
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# no clock net: nothing for the clock-tree step to build or repair
export SKIP_CTS_REPAIR_TIMING = 1
