# global router capacity
# met1 also carries the rails and every pin's access, and with the platform's 0.2 on
# every layer most of the detailed router's violations were met1 shorts, so the
# global router is given half of met1 and keeps the platform's figure above it.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2-met5 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
