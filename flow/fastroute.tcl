set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Metal2 takes every pin's access via, so global routing counts only 30 % of its tracks as free for wires;
# at 0.3 the detailed router's first three passes each met over a thousand Metal2 shorts and took twice the time
set_global_routing_layer_adjustment Metal2 0.7

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
