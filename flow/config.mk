# The sequencer (rtl/seq.sv) through the kit's stock OpenROAD flow, platform sky130hd, vddd 1.8 V,
# 32 MHz clock. Read by flow/run.sh, which sets FLOW_ROOT (the project root) and works in a run folder.
export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_ROOT)/rtl/seq.sv
export SDC_FILE      = $(FLOW_ROOT)/flow/seq.sdc
# The SDC again under a name of the project's own: the flow unsets SDC_FILE before CTS.
export SEQ_SDC       = $(FLOW_ROOT)/flow/seq.sdc

# Two corners, both repaired: slow ss 100 C 1.60 V (vddd 1.62 V at its lowest, the nearest slow view),
# fast ff -40 C 1.95 V (vddd 1.98 V at its highest, the nearest fast view).
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# The power-down current is reported at the typical view (flow/report.tcl, run by flow/run.sh).

# Some 40 cells (before the trim: some 60 with its 15 flops): a fixed die with room for two met4 and
# two met5 straps of the stock grid (pitch 27 um) and the 24 pins (with step 5's tune[2:0] and the
# nine trim lines), placed by the flow. Step 6 (pwr[2:0], ramp[1:0], lvl[2:0]: 32 pins, 25 flops more)
# took the cells from 1301 to 2656 um2 (yosys and abc on the tt Liberty) and the flow's placement to
# 103 % of the 70 um die's core: the die is 100 um a side, its core 186 sites by 31 rows (7215 um2).
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 7.36 8.16 92.92 92.48
export PLACE_DENSITY = 0.35

# Hold repaired with 50 ps to spare at either corner; setup has some 25 ns at 32 MHz.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0
# Timing repair after the tree is in flow/post_cts.tcl (the closing notes: port budgets follow the
# tree), with the SDC read again there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/flow/post_cts.tcl

export EQUIVALENCE_CHECK = 0
# Two threads: the flow runs beside the analog benches in CI.
export NUM_CORES = 2
