# lobtdc logic for the stock OpenROAD flow

export DESIGN_NAME = lobtdc_logic
export PLATFORM = sky130hd

# Sources, with LOBTDC_ROOT and LOGIC_RTL set by flow/flow.tcl
export VERILOG_FILES = $(addprefix $(LOBTDC_ROOT)/,$(LOGIC_RTL))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOBTDC_ROOT)/flow/constraint.sdc

# Let the threshold table through, which synthesis maps to gates as a ROM
export SYNTH_MEMORY_MAX_BITS = 8192

# Leave adders to abc, because the platform's full-adder chains ripple and
# the divider's subtractions then miss two cycles at the slow corner
export ADDER_MAP_FILE =

# Timing corners
LOBTDC_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LOBTDC_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v35.lib
export FAST_LIB_FILES = $(LOBTDC_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Pins, and the fixed TRIG buffer beside its pin
export PRE_IO_PLACEMENT_TCL = $(LOBTDC_ROOT)/flow/pins.tcl
export POST_SYNTH_TCL = $(LOBTDC_ROOT)/flow/keep_trigger_buffer.tcl
export POST_GLOBAL_PLACE_TCL = $(LOBTDC_ROOT)/flow/place_trigger_buffer.tcl

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5
export FASTROUTE_TCL = $(LOBTDC_ROOT)/flow/fastroute.tcl

# Port budgets follow the clock tree, so the SDC is read again once the tree exists
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOBTDC_ROOT)/flow/post_cts.tcl
export LOBTDC_SDC_FILE = $(SDC_FILE)

# Build the clock tree from small buffers, without dummy loads or delay
# buffers, which only balance it and draw clock power. Behind the gates each
# group has at most 40 flops, which a clkbuf_2 tree serves.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -no_insertion_delay \
	-root_buf sky130_fd_sc_hd__clkbuf_2 -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2}
