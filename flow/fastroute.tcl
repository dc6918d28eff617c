# Global routing for the sequencer: Metal2 to Metal5 for signals, each layer's capacity cut by 30% (the platform
# cuts 5%), which with the tracks of flow/make_tracks.tcl leaves the detailed router room on IHP's grid.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
