.subckt gm_behav en enb r1 r0 outp outn cmfb nbias pbias vdd vss
+ params: igm=200u ifeed=20u itrim=2.5u vgate=0.75 tswitch=10p cin=5f cbias=20f
.func on(x) {0.5*(1+tanh(x/0.02))}
.func lvl(v) {on(v/{vdd}-0.5)}
.func room(v) {tanh(max(v, 0)/0.15)}

* Levels are sensed against ground and the supply is the deck's parameter
* vdd, which keeps the evaluation cheap, so vss must be the ground node.

* The current is the parameter igm, not a mirror of nbias, so set it for the
* corner. The sinks take the common-mode trim as the transistor cell does: a
* unit pfet of the PDK on cmfb, its drain held at vgate like the sink diode,
* adds its current to ifeed, and itrim is its current at balance, where the
* sinks carry exactly igm.
.param cs=1p

* INPUT LOADS
Cen en vss {cin}
Cenb enb vss {cin}
Cr1 r1 vss 2f
Cr0 r0 vss 2f
Cnbias nbias vss {cbias}
Cpbias pbias vss {cbias}

* RANGE
Brange range vss V = (1-lvl(V(r1)))*(1-lvl(V(r0)))
+ + (1-lvl(V(r1)))*lvl(V(r0))/2
+ + lvl(V(r1))*(1-lvl(V(r0)))/8
+ + lvl(V(r1))*lvl(V(r0))/32

* TRIM
xtrim trim cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as the cell
Vtrim trim vss {vgate}

* STEERING
* The switch follows en-enb with a time constant of tswitch on a 1 pF node,
* so the time-step control resolves each current edge and the charge of a
* pulse is exact.
Bsteer vss steer I = {cs/tswitch}*(on((V(en)-V(enb))/{vdd}/2)-V(steer))
Csteer steer vss {cs}
Rsteer steer vss 1T

* SOURCE AND SINK
Bsource vdd outp I = {igm}*V(range)*V(steer)*room({vdd}-V(outp))
Bsink outn vss I = {igm}*V(range)*V(steer)*({ifeed}+i(Vtrim))/({ifeed}+{itrim})*room(V(outn))
Bdummy vdd vss I = {igm}*V(range)*(1-V(steer))
.ends
