# ----------------------------------------------------------------------------
# fastroute.tcl  --  global routing layers and capacity
# ----------------------------------------------------------------------------
# Global routing leaves 30% of every layer free (the platform leaves 5%),
# which spreads the wires and shortens detailed routing on this grid.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
