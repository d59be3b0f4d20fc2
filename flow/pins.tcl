# lobtdc logic pin sides

# Put TRIG and the switch outputs on the left edge, which faces the front end
set_io_pin_constraint -pin_names {TRIG PRE_B PD_NTC PD_REF} -region left:*
