# OpenROAD-flow-scripts design config of tests/cases/scan_regs.v (platform ihp-sg13g2).
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/scan_regs/config.mk WORK_HOME=<out>
# `zetherm signoff` runs it. The RTL and SDC are read from tests/cases (one source).
ZETHERM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME     = scan_regs
export DESIGN_NICKNAME = scan_regs
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(ZETHERM_ROOT)/tests/cases/scan_regs.v
export SDC_FILE      = $(ZETHERM_ROOT)/tests/cases/scan_regs.sdc

# 17 instances: at 20% utilisation the core is 47 um wide and the power grid's TopMetal1
# straps do not fit (PDN-0185); at 5% they do (measured, ../shared/FLOW-NOTES.md).
export CORE_UTILIZATION = 5
export PLACE_DENSITY    = 0.88
# timing-driven placement needs the flow's own timing of a 17-instance design: nothing to gain
export GPL_TIMING_DRIVEN = 0
# the fill cells alone: the default list adds decap cells, which break DRC rule M1.b here
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# the flow's own metal fill (the platform's fill.json): without it TopMetal1/2 also miss their
# minimum density (TM1.c, TM2.c; 9 density violations against 7 with it, measured)
export USE_FILL = 1
