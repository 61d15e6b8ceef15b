# Global routing for the logic's flow: signal layers Metal2 to Metal5, each with its capacity cut
# by 0.3 ('signoff help closing', ihp-sg13g2: with the tracks of flow/make_tracks.tcl, routing
# took a third of the time).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
