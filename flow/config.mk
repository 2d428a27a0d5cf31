FLOW_SETUP := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SETUP)/..)

export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_sar.sv $(PROJECT_ROOT)/rtl/clock_stop.sv $(PROJECT_ROOT)/rtl/clock_gate.sv
export SDC_FILE = $(FLOW_SETUP)/cal_sar.sdc

# synthesis
# the block idles in power-down with leakage as its only current and has
# about 16 ns of setup slack, so the logic is mapped for area on single-drive
# cells
export ABC_AREA = 1
export DONT_USE_CELLS = \
  sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_and2_2 sg13g2_and3_2 sg13g2_and4_2 \
  sg13g2_mux2_2 sg13g2_nand2_2 sg13g2_nand2b_2 sg13g2_nor2_2 sg13g2_nor2b_2 \
  sg13g2_nor3_2 sg13g2_nor4_2 sg13g2_or2_2 sg13g2_or3_2 sg13g2_or4_2 \
  sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16 sg13g2_dfrbpq_2

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# kept small, because every hold delay cell leaks in power-down
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
# port buffers are left out, because each one leaks in power-down
export DONT_BUFFER_PORTS = 1

# the platform's tracks miss the cell grid, which slows detailed routing
export MAKE_TRACKS = $(FLOW_SETUP)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SETUP)/fastroute.tcl

# clock tree
# the Liberty fanout limit of 8 binds the clock tree too. The clock gate is
# kept a plain sink of the clock stop's output, because balancing across it
# puts delay buffers on the free clock, which runs after done. Hold repair
# covers the skew instead, and dummy loads are left out to save their leakage.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size 8 -distance_between_buffers 100 \
  -buf_list sg13g2_buf_1 -no_insertion_delay -dont_use_dummy_load

# fill
# the filler cells go in after detailed routing, where decap cells can clash with the routes
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
