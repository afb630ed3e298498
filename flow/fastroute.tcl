# ==============================================================================
# fastroute.tcl : global routing layers and capacity
# ==============================================================================

# Layer capacity
# Global routing keeps most of Metal2 and Metal3 free, so the detailed router
# has room for pin access there and takes long wires to Metal4 and Metal5.
# This halved its time against an even 0.3 on every layer.
set_global_routing_layer_adjustment Metal2 0.8
set_global_routing_layer_adjustment Metal3 0.6
set_global_routing_layer_adjustment Metal4 0.3
set_global_routing_layer_adjustment Metal5 0.3

# Signal layers
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
