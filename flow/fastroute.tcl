# Global routing leaves half of met1 to the cells' pin access. With the platform's 0.2 on every layer,
# the detailed router's first pass left 1908 violations, most of them shorts on met1, against 1620.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2-met5 0.2

set_routing_layers -clock met3-met5
set_routing_layers -signal met1-met5
