.subckt fbdac_behav s sb intp intn nbias pbias vdd vss
+ params: ifb=500n tswitch=10p cin=3f cbias=10f
.func on(x) {0.5*(1+tanh(x/0.02))}
.func room(v) {tanh(max(v, 0)/0.15)}

* Levels are sensed against ground and the supply is the deck's parameter
* vdd, which keeps the evaluation cheap, so vss must be the ground node.

* The current is the parameter ifb, not a mirror of nbias or pbias.
.param cs=1p

* INPUT LOADS
Cs s vss {cin}
Csb sb vss {cin}
Cnbias nbias vss {cbias}
Cpbias pbias vss {cbias}

* STEERING
Bsteer vss steer I = {cs/tswitch}*(on((V(s)-V(sb))/{vdd}/2)-V(steer))
Csteer steer vss {cs}
Rsteer steer vss 1T

* SOURCE INTO INTN OR INTP
Bsourcen vdd intn I = {ifb}*V(steer)*room({vdd}-V(intn))
Bsourcep vdd intp I = {ifb}*(1-V(steer))*room({vdd}-V(intp))

* SINK FROM INTP OR INTN
Bsinkp intp vss I = {ifb}*V(steer)*room(V(intp))
Bsinkn intn vss I = {ifb}*(1-V(steer))*room(V(intn))
.ends
