# Global routing for ospod_byte: signals and clocks on Metal2 to Metal5 (MIN/MAX_ROUTING_LAYER). Part of each
# layer's capacity is held back so that the detailed router has room and converges in few iterations: 30 % on
# Metal4 and Metal5 (the platform's file holds back 5 %), 60 % on Metal2 and 40 % on Metal3, where every cell
# pin's via lands and the short nets crowd (design note "The logic's OpenROAD flow", failure 4: detailed routing
# 9.2 -> 4.4 minutes on the same netlist).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.6
set_global_routing_layer_adjustment Metal3 0.4
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
