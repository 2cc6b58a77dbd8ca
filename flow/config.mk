export DESIGN_NAME = hit_counter
export DESIGN_NICKNAME = hit_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/hit_counter.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit has no 0 C or 70 C view. ss at -40 C and ff at 100 C are the slowest and fastest
# views at the channel's supply corners (1.6 V and 1.95 V), so they bracket both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# The tree buffers draw from the channel supply at 100 MHz. The smallest clock buffer is used, and
# the latency balancing across the count clock gate is left out, because its chain of delay buffers
# costs more power than the skew it removes. The hold repair after the tree covers the skew.
# Dummy loads are left out too: the tree builder had hung a bufinv_8 on an always-running leaf.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_1 -no_insertion_delay -dont_use_dummy_load

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

export NUM_CORES = 2
