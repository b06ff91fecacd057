.subckt retime_behav outp outn clk b bb vdd vss
+ params: tq=100p tedge=60p cin=5f
.func on(x) {0.5*(1+tanh(x/0.02))}
.func lvl(v) {on(v/{vdd}-0.5)}

* Levels are sensed against ground and the supply is the deck's parameter
* vdd, which keeps the evaluation cheap, so vss must be the ground node.

* A set-reset latch on the comparator outputs holds the bit through the
* comparator's reset, so b changes shortly after the falling reference edge
* and stays for a whole cycle. clk is only a load here.
.param cs=1p

* INPUT LOADS
Coutp outp vss {cin}
Coutn outn vss {cin}
Cclk clk vss {cin}

* LATCH
Bq vss q I = {cs/tq}*(lvl(V(outp))*(1-V(q)) - lvl(V(outn))*V(q))
Cq q vss {cs}
Rq q vss 1T

* OUTPUT EDGE
Bbedge vss bedge I = {2.2*cs/tedge}*(on(V(q)-0.5)-V(bedge))
Cbedge bedge vss {cs}
Rbedge bedge vss 1T

* OUTPUT DRIVERS
Bb b vss V = {vdd}*V(bedge)
Bbb bb vss V = {vdd}*(1-V(bedge))
.ends
