# Global routing for the flow (FASTROUTE_TCL): 70 % of met1's and 40 % of met2's tracks are held back from the
# global router (the platform holds back 20 % everywhere), which moves routes up to met3 and met4 and leaves the
# detailed router fewer shorts beside the cells' pins to repair; clocks route from met3.
set_global_routing_layer_adjustment met1 0.7
set_global_routing_layer_adjustment met2 0.4
set_global_routing_layer_adjustment met3-met5 0.2
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
