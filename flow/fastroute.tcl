# Global routing on Metal2-Metal5 with 30 % of each layer's tracks held back for the detailed router
# (signoff help closing, ihp-sg13g2: the platform's 5 % left it short of tracks).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
