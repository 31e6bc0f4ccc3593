# Global routing counts 30 % of each layer's tracks, so that its guides leave the detailed router
# room beside the cells' Metal2 pin stubs. At 0.3 huixt_rx's detailed routing took 2.6 times the CPU.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.7
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
