# Global routing layers and capacities
# Most of M2 is held back for the cells' pin access. With the platform's 25% everywhere, the global
# router put more than half of the signal wiring on M2, and the detailed router spent its first
# passes clearing end-of-line violations there.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.25
set_global_routing_layer_adjustment M2 0.85
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
