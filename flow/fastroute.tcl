# Global routing on Metal2-Metal5 with 30 % of each layer's tracks held back for the detailed router
# (signoff help closing, ihp-sg13g2: the platform's 5 % left it short of tracks), and half of Metal2's:
# the cells' pins reach Metal2 through Via1, and the detailed router's conflicts gather there.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.5
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
