# lobtdc global routing layers

# Derate metal 1 and 2 more than the platform does, because the table and
# divider logic crowds them and the detailed router then spends most of its
# iterations on metal 1 shorts
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2 0.4
set_global_routing_layer_adjustment met3-met5 0.2

# Keep the platform's layer ranges
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
