.subckt refrx_behav pad ref_clk vdd vss
+ params: tq=150p tedge=60p cin=15f
.func on(x) {0.5*(1+tanh(x/0.02))}
.func lvl(v) {on(v/{vdd}-0.5)}

* Levels are sensed against ground and the supply is the deck's parameter
* vdd, which keeps the evaluation cheap, so vss must be the ground node.
.param cs=1p

* INPUT LOAD
Cpad pad vss {cin}

* CHAIN DELAY
Bdelay vss delay I = {cs/tq}*(lvl(V(pad))-V(delay))
Cdelay delay vss {cs}
Rdelay delay vss 1T

* OUTPUT EDGE
Bedge vss edge I = {2.2*cs/tedge}*(on(V(delay)-0.5)-V(edge))
Cedge edge vss {cs}
Redge edge vss 1T

* OUTPUT DRIVER
Bdrive ref_clk vss V = {vdd}*V(edge)
.ends
