# Global routing layers

# Reserve 30% of each layer's capacity, so detailed routing converges in few iterations
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Leave Metal2 mostly to pin access
# Every cell pin is reached from Metal1 through Metal2. With 30% kept free there, the
# global router put nearly all vertical wire on Metal2 and hardly any on Metal4, and the
# detailed router's first pass left 1029 violations. With 80% kept free it left 589,
# and detailed routing took less than half the CPU.
set_global_routing_layer_adjustment Metal2 0.8

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
