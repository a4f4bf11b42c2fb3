# ==================================================================================================
# flow/orfs/config.mk -- tiq5_logic's configuration for the OpenROAD flow
# ==================================================================================================
# The kit's OpenROAD flow on ihp-sg13g2
ORFS_CFG := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TIQ5_ROOT := $(abspath $(ORFS_CFG)/../..)

export DESIGN_NAME     = tiq5_logic
export DESIGN_NICKNAME = tiq5_logic
export PLATFORM        = ihp-sg13g2

# every synthesisable source in rtl/ (the d_cosim wrapper aside); slang picks the top
export VERILOG_FILES      = $(filter-out %_cosim.sv,$(sort $(wildcard $(TIQ5_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ORFS_CFG)/constraint.sdc
# the SDC again once the tree is built (the flow unsets SDC_FILE by then)
export TIQ5_SDC           = $(ORFS_CFG)/constraint.sdc
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(ORFS_CFG)/post_cts.tcl

# both corners repaired in one session (sign-off judges each)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.03
export TNS_END_PERCENT   = 100

# small die: cells at 45% of the core; the stock margin holds the TopMetal ring
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.65

# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# the tree only below the clock gate: CLK itself drives the gate and the reset synchronizer
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -clk_nets gclk

# tracks on the cells' grid; fewer resources so the router spreads
export MAKE_TRACKS   = $(ORFS_CFG)/tracks.tcl
export FASTROUTE_TCL = $(ORFS_CFG)/fastroute.tcl

# no port buffers: T[31:1] come from the level shifters' output inverters beside the logic and
# the outputs stay inside the macro (the SDC sets their drive and load); 41 buffers saved
export DONT_BUFFER_PORTS = 1

# fillers only, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the machine's cores are shared
export NUM_CORES = 2
