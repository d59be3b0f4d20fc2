# lobtdc logic constraints

source /opt/signoff/sdc.tcl

current_design lobtdc_logic

# Clock
# 64 MHz, the highest rate of the on-chip ring oscillator, which covers the
# host's 32 MHz
create_clock -name clk -period 15.625 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
# Every input comes from a kit buffer at the hub. Each output drives one kit
# buffer input at the front end or the host with its wire, 10 fF at most.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Output budgets
# The host captures CODE and VALID on CLK with 2.0 ns of setup and 0.5 ns of
# hold. Up to 2.0 ns of wire lies between, and none is credited to hold, hence
# 4.0 ns and -0.5 ns. PRE_B, PD_NTC and PD_REF drive switches that take no
# clock, and share that budget.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min -0.5 [all_outputs]

# Asynchronous inputs
# EN clears every flop and enters the clock gate's latch and a two-flop
# synchroniser, and TRIG enters its own two-flop synchroniser, both at any
# time against CLK. They keep a 5 ns bound on wire and buffer delay, and no
# hold or removal check. The zero input delay only gives the paths a start
# clock, since OpenSTA leaves the gate's latch and the synchroniser's first
# flop untimed from an unclocked port.
set_input_delay 0.0 -clock clk [get_ports {EN TRIG}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {EN TRIG}]
set_false_path -hold -from [get_ports {EN TRIG}]

# Divider steps
# The divider's registers are clocked only at its start and on the second
# cycle of each step. Its own registers are launched two cycles before each
# capture, the count stops at least two edges before the start, and the
# reference count is held from the reference discharge, so each step's
# compare and subtract has two cycles. Three times the denominator is formed
# at the start and first read two cycles later. Hold stays on the launching edge.
set divide_launch [get_cells {divider.remainder* divider.quotient* divider.triple* counter.count_* counter.reference_count*}]
set divide_capture [get_cells {divider.remainder* divider.quotient* divider.triple*}]
set_multicycle_path -setup 2 -from $divide_launch -to $divide_capture
set_multicycle_path -hold 1 -from $divide_launch -to $divide_capture

# Search steps
# The search registers and CODE are clocked only on the second cycle of each
# search step. The table index that feeds them is held from the step before,
# and the quotient from the division's last step, three edges before the
# first search step ends, so the table look-up and its compare have two
# cycles. Hold stays on the launching edge.
set search_launch [get_cells {sequencer.probe* sequencer.search_index* divider.quotient*}]
set search_capture [get_cells {sequencer.probe* sequencer.search_index* sequencer.CODE*}]
set_multicycle_path -setup 2 -from $search_launch -to $search_capture
set_multicycle_path -hold 1 -from $search_launch -to $search_capture
