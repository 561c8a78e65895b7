# Controller on the kit's OpenROAD flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME  = wadq_ctrl
export PLATFORM     = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/wadq_ctrl.sv
export VERILOG_DEFINES    = -D WADQ_KIT_CLOCK_GATE
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Both Liberty corners in every repair
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Floorplan and placement
# A dense core keeps wires short: at 30 % utilisation placement added 62 buffers on long nets.
# The drivers, the trim DACs and the comparator sit beside the controller, so its ports go unbuffered.
export CORE_UTILIZATION  = 70
export PLACE_DENSITY     = 0.80
export DONT_BUFFER_PORTS = 1

# Clock tree within the kit's fanout limit of 8, on small buffers
# Latency balancing is off: it put ten buf_8 in series on the ungated clock to match the trim
# clock's gate, which cost 0.09 mW at 100 MHz. The trim registers are clocked later than the
# selection registers, which the ordered reset release and the full period for their paths allow.
# The root and leaf buffers are buf_2 and the tree has no dummy loads: every buffer of the
# selection clock switches at 100 MHz in normal operation.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
                  -sink_clustering_size 8 -buf_list {sg13g2_buf_2 sg13g2_buf_4} -no_insertion_delay \
                  -root_buf sg13g2_buf_2 -sink_clustering_buffer sg13g2_buf_2 -dont_use_dummy_load

# Tracks on the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break LVS against the flow's netlist
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
