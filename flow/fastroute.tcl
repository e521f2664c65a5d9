# -----------------------------------------------------------------------------
# fastroute.tcl  Global routing layers and capacity
# -----------------------------------------------------------------------------
# Global routing keeps 30% of each layer free, against the platform's 5%, to
# leave the detailed router room on the finer tracks.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
