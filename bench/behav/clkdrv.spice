.subckt clkdrv_behav in out vdd vss
+ params: tq=150p tedge=60p cin=5f cchain=150f
.func on(x) {0.5*(1+tanh(x/0.02))}
.func lvl(v) {on(v/{vdd}-0.5)}

* Levels are sensed against ground and the supply is the deck's parameter
* vdd, which keeps the evaluation cheap, so vss must be the ground node.
.param cs=1p

* INPUT LOAD
Cin in vss {cin}

* CHAIN DELAY
Bdelay vss delay I = {cs/tq}*(lvl(V(in))-V(delay))
Cdelay delay vss {cs}
Rdelay delay vss 1T

* OUTPUT EDGE
Bedge vss edge I = {2.2*cs/tedge}*(on(V(delay)-0.5)-V(edge))
Cedge edge vss {cs}
Redge edge vss 1T

* OUTPUT DRIVER
Bdrive drive vss V = {vdd}*V(edge)
Vload drive out 0

* INNER STAGES
* An estimate of the tapered stages' own capacitance is switched as well.
Bchain chain vss V = {vdd}*V(edge)
Vchain chain stages 0
Cchain stages vss {cchain}

* SUPPLY
* The drivers return their current to vss, so the charging current is drawn
* here from vdd to keep the supply current close to the real chain's.
Bsupply vdd vss I = max(i(Vload), 0)+max(i(Vchain), 0)
.ends
