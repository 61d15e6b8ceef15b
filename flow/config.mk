# The logic's OpenROAD flow (ORFS, platform ihp-sg13g2) on rtl/*.sv, top thurlo_logic.
# Run by flow/run.sh, which sets THURLO_ROOT (the project's root) and the flow's WORK_HOME.
# The closing settings are the tool traps of 'signoff help closing' (every kit, ihp-sg13g2).

export DESIGN_NAME     = thurlo_logic
export DESIGN_NICKNAME = thurlo_logic
export PLATFORM        = ihp-sg13g2

# Every rtl/*.sv, read by ORFS' own slang front end (Yosys read_slang, built into Yosys here);
# Yosys's read_verilog does not take the RTL's SystemVerilog.
export VERILOG_FILES      = $(sort $(wildcard $(THURLO_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(THURLO_ROOT)/flow/thurlo_logic.sdc
# ABC's target: ck133's period at the slow corner (flow/thurlo_logic.sdc: 4 / 593.0 MHz)
export ABC_CLOCK_PERIOD_IN_PS = 6745

# Timing at the slow and fast corners, both repaired (the flow's default repairs one), at the slow
# corner's period (the SDC without THURLO_CORNER)
export CORNERS          = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan and placement: a site of padding each side of every cell eases the access to the
# cells' Metal1 pins on Metal2, where detailed routing's shorts and spacing faults gathered
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Clock tree: Liberty's fanout limit of 8 binds the tree too, so leaves of 8 at most; the root
# needs a buffer distance
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree is built: in flow/post_cts.tcl, after the SDC is read again with
# the tree in place (port budgets count from the tree's mean arrival). SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL     = $(THURLO_ROOT)/flow/post_cts.tcl
export THURLO_SDC       = $(THURLO_ROOT)/flow/thurlo_logic.sdc

# Timing repair after the tree (post_cts.tcl, and after global routing) stops after this many
# iterations each (flow/repair_limit.tcl) and works on the worst 10 % of failing endpoints
export THURLO_REPAIR_ITERATIONS = 60
export PRE_GLOBAL_ROUTE_TCL = $(THURLO_ROOT)/flow/repair_limit.tcl
export TNS_END_PERCENT  = 10

# Routing tracks on the cells' grid and the global router's layer adjustment
export MAKE_TRACKS      = $(THURLO_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL    = $(THURLO_ROOT)/flow/fastroute.tcl

# Detailed routing stops after this many iterations; what it leaves counts as violations. The
# last few faults go in iterations of a second or so each, once the first passes are done.
export DETAILED_ROUTE_END_ITERATION = 20

# Fill without decap cells
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2

# The word clock's gate after the gearbox's toggle flip-flop (flow/wck_root.tcl)
export POST_SYNTH_TCL   = $(THURLO_ROOT)/flow/wck_root.tcl
