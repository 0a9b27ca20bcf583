# ORFS configuration of wz_sar (the SAR of weld-zero) on the kit's stock flow, ihp-sg13g2.
# Read by $FLOW_HOME/Makefile through flow/flow_bench.sh, which sets WZ_ROOT (the project's
# root) and WORK_HOME (its build folder); nothing is written into $FLOW_HOME.
export DESIGN_NAME     = wz_sar
export DESIGN_NICKNAME = wz_sar
export PLATFORM        = ihp-sg13g2

# the RTL as it is; slang reads its SystemVerilog (as rtl/synth_sar.sh does). The two kit
# cells that it instantiates (4 delay cells, the clock gate) come from the Liberty as black boxes.
export VERILOG_FILES      = $(WZ_ROOT)/rtl/wz_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(WZ_ROOT)/flow/wz_sar.sdc
# the platform reads abc's target from "-period N" in the SDC, which names it by a variable here
# (it then gave abc -D 0): the clock period, 10 us, in ps
export ABC_CLOCK_PERIOD_IN_PS = 10000000

# Timing at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty in one session, so
# that repair sees both; the platform's lists are those files. Hold is repaired with margin.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# 58 cells, about 1200 um2 of cells: a small core, the platform's 17.5 um margin for the rings.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# The kit's fanout limit of 8 binds the clock tree too: leaves of 8 at most, buffers on the
# root's run (signoff help closing, ihp-sg13g2).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid (0.48 x, 0.42 y on Metal1..Metal5) and a 0.3 layer adjustment.
export MAKE_TRACKS   = $(WZ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(WZ_ROOT)/flow/fastroute.tcl

# fillers without decap cells; placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the delay cells RDY -> CLKD stay as the RTL has them (flow/dont_touch.tcl)
export PRE_FLOORPLAN_TCL = $(WZ_ROOT)/flow/dont_touch.tcl
# global_connect skips do-not-touch cells: their supplies are connected first (flow/pdn_connect.tcl)
export PRE_PDN_TCL = $(WZ_ROOT)/flow/pdn_connect.tcl
