# whipcord_logic through the stock OpenROAD flow on sky130hd: the design's configuration, read by the flow's Makefile
# (flow/run.sh passes it as DESIGN_CONFIG).

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = whipcord_logic
export DESIGN_NICKNAME = whipcord
export PLATFORM = sky130hd

# The RTL from source, read by yosys's slang front end (built in). SKY130HD selects the kept clk125 root buffer
# (a sky130hd cell) in rtl/demux2.sv; simulation and lint read the plain RTL without it.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export VERILOG_DEFINES = -D SKY130HD
export SDC_FILE = $(FLOW_DIR)/whipcord.sdc
# The same SDC under a name of the design's own, for the clock-tree step (SDC_FILE is unset there)
export WHIPCORD_SDC = $(FLOW_DIR)/whipcord.sdc

# Synthesis maps at the typical Liberty (the platform's). The slow corner is about twice as slow as tt, so abc
# aims at 4 ns for the 8 ns clk125 paths that must close at ss. Adders go through abc too, not the platform's
# full-adder cells: the counters' and the ones counts' carry chains of fa / ha cells were 1.5 to 2 ns slower.
export ABC_CLOCK_PERIOD_IN_PS = 4000
export ADDER_MAP_FILE :=

# CORNERS: the flow repairs setup and hold at both ends of the specification's range (1.71 to 1.89 V, -40 to
# 125 C). The kit has no sky130hd view at 1.71 V or 125 C, so each is the nearest view that bounds the range:
# - slow, ss_100C_1v60: 110 mV under 1.71 V. In the kit's tables that supply step slows a cell by 30 to 45 %
#   (ss -40 C, 1.60 against 1.76 V), while temperature moves one by -5 to +13 % over 75 C (tt 25 against 100 C,
#   1.80 V), so the missing 25 C is covered: it bounds ss at 1.71 V and 125 C, and ss at 1.71 V and -40 C
#   (ss_n40C_1v76 is 30 % faster than it). ss_n40C_1v60 is slower again on rising edges, a temperature
#   inversion at a supply below the range, and is not used.
# - fast, ff_n40C_1v95: the range's cold end, 60 mV over 1.89 V. The hot view ff_100C_1v95 is faster on some
#   rising edges (8 % on inv_2 and nand2_1) but slower on falling ones and on the flops' clock to output.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.50
# One site of padding on each side of every cell, in global and detailed placement: at 45 % utilisation the room
# is there, and a free site beside each cell keeps the router's access to one cell's pins clear of its
# neighbours'. Without it the first detailed route left 1,849 violations, mostly met1 shorts and spacing beside
# the pins, and took six more passes (15.9 CPU-minutes, one pass 6.3 on the last nine); with it 1,320, four more
# passes, 7.3 CPU-minutes. The pin access analysis, with no abutting cells to fit together, took 2.3 CPU-minutes a
# run against 4.2.
# The cost: 0.13 ns of setup slack at the slow corner (0.207 to 0.074 ns), the wires being longer.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Antennas: diodes on the input ports' nets before global routing (flow/pre_grt.tcl), and one repair with a margin
# after it (flow/post_grt.tcl) in place of the flow's own repair there, whose iteration count is left empty
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pre_grt.tcl
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/post_grt.tcl
export MAX_REPAIR_ANTENNAS_ITER_GRT =

# Detailed routing takes the access points to the cells' pins that the global route step's pin access stored in the
# database, rather than computing them again (2.3 to 4.2 CPU-minutes a time). Tried on the unchanged flow's
# global route, its first pass left the same 1,849 violations, layer by layer, as with its own pin access. The
# other arguments are the flow's own. Its antenna repair after detailed routing moves to flow/post_drt.tcl, where
# a route after a repair runs its own pin access for the diodes inserted.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/post_drt.tcl

# Timing repair: hold with some margin over the routed figure, setup to zero; the clock-tree step's own repair
# is replaced by flow/post_cts.tcl, which re-reads the SDC once the tree is built (port budgets follow the tree).
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# No metrics reports at each step (timing, power and area for the flow's own records, 10 s at global routing): the
# figures come from flow/sta.tcl's sessions on the routed design and from the router's log and DRC report.
export SKIP_REPORT_METRICS = 1
