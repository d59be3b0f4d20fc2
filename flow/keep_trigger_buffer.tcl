# lobtdc trigger buffer kept through the flow

# Keep the fixed TRIG buffer and its input net as synthesised, so that no
# step resizes, removes or buffers them
set buffer [get_cells sync.trigger_buffer]
if {[llength $buffer] != 1} {
    error "the netlist has no instance sync.trigger_buffer"
}
set_dont_touch $buffer
set_dont_touch [get_nets TRIG]
