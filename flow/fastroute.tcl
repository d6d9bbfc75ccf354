# ----------------------------------------------------------------------------
# fastroute.tcl   Global-routing layers of kusari_logic on sky130hd
# ----------------------------------------------------------------------------
# The platform's own file takes 20% of every layer's capacity. Its global route then put 274 mm
# of the 618 mm of wire on met1, where the cells' pins are, and the detailed router's first pass
# left 11,871 violations, 6,615 of them met1 shorts. Half of met1 held back moves horizontal
# wire to met3 (89 mm against 48 mm): 8,846 violations after the first pass, and the routing
# step took 14.6 minutes against 16.8 on four threads (the flow's own logs; each run beside
# another flow run of four threads), with no DRC or antenna violation left and setup slack
# 0.397 ns against 0.189 at the slow library. 70% held back was faster still (12.8 minutes)
# but left 0.026 ns of setup slack.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
