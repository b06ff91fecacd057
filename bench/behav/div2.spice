.subckt div2_behav clk q qb vdd vss
+ params: tq=25p tedge=60p cin=5f
.func on(x) {0.5*(1+tanh(x/0.02))}
.func lvl(v) {on(v/{vdd}-0.5)}

* Levels are sensed against ground and the supply is the deck's parameter
* vdd, which keeps the evaluation cheap, so vss must be the ground node.
.param cs=1p

* INPUT LOAD
Cclk clk vss {cin}

* MASTER AND SLAVE
Bmaster vss master I = {cs/tq}*(1-lvl(V(clk)))*(1-on(V(slave)-0.5)-V(master))
Cmaster master vss {cs}
Rmaster master vss 1T
Bslave vss slave I = {cs/tq}*lvl(V(clk))*(on(V(master)-0.5)-V(slave))
Cslave slave vss {cs}
Rslave slave vss 1T

* OUTPUT EDGE
Bedge vss edge I = {2.2*cs/tedge}*(on(V(slave)-0.5)-V(edge))
Cedge edge vss {cs}
Redge edge vss 1T

* OUTPUT DRIVERS
Bq q vss V = {vdd}*V(edge)
Bqb qb vss V = {vdd}*(1-V(edge))
.ends
