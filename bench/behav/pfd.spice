.subckt pfd_behav ref fb cal hold up upb dn dnb vdd vss
+ params: treset=150p tq=30p tedge=60p cin=5f
.func on(x) {0.5*(1+tanh(x/0.02))}
.func lvl(v) {on(v/{vdd}-0.5)}

* Levels are sensed against ground and the supply is the deck's parameter
* vdd, which keeps the evaluation cheap, so vss must be the ground node.

* Every state is a 1 pF node scaled 0 to 1, so its charge is large enough for
* the time-step control to resolve each edge. Pulse widths hold to about
* 0.1 ps only with trtol=1, which ngspice sets itself once a deck holds an
* XSPICE device. At the default of 7 a 20 ps difference can be 10% off.
.param cs=1p
.param stage={(treset-5p)/(3*0.693)}

* INPUT LOADS
Cref ref vss {cin}
Cfb fb vss {cin}
Ccal cal vss 2f
Chold hold vss 2f

* CAL MUXES
Bclockup clockup vss V = lvl(V(ref))
Bclockdn clockdn vss V = lvl(V(cal))*lvl(V(ref))
+ + (1-lvl(V(cal)))*lvl(V(fb))

* RESET
Breset reset vss V = 1-(1-on(V(delay3)-0.5))*(1-lvl(V(hold)))

* UP FLIP-FLOP
Bmasterup vss masterup I = {cs/tq}*(1-V(reset))*(1-V(clockup))*(1-V(masterup))
+ - {cs/5p}*V(reset)*V(masterup)
Cmasterup masterup vss {cs}
Rmasterup masterup vss 1T
Bslaveup vss slaveup I = {cs/tq}*(1-V(reset))*V(clockup)*(on(V(masterup)-0.5)-V(slaveup))
+ - {cs/5p}*V(reset)*V(slaveup)
Cslaveup slaveup vss {cs}
Rslaveup slaveup vss 1T

* DN FLIP-FLOP
Bmasterdn vss masterdn I = {cs/tq}*(1-V(reset))*(1-V(clockdn))*(1-V(masterdn))
+ - {cs/5p}*V(reset)*V(masterdn)
Cmasterdn masterdn vss {cs}
Rmasterdn masterdn vss 1T
Bslavedn vss slavedn I = {cs/tq}*(1-V(reset))*V(clockdn)*(on(V(masterdn)-0.5)-V(slavedn))
+ - {cs/5p}*V(reset)*V(slavedn)
Cslavedn slavedn vss {cs}
Rslavedn slavedn vss 1T

* RESET DELAY
* Three thresholded RC stages delay both edges of the AND alike, so the
* flip-flops see a reset as long as the overlap.
Bdelay1 vss delay1 I = {cs/stage}*(on(V(slaveup)-0.5)*on(V(slavedn)-0.5)-V(delay1))
Cdelay1 delay1 vss {cs}
Rdelay1 delay1 vss 1T
Bdelay2 vss delay2 I = {cs/stage}*(on(V(delay1)-0.5)-V(delay2))
Cdelay2 delay2 vss {cs}
Rdelay2 delay2 vss 1T
Bdelay3 vss delay3 I = {cs/stage}*(on(V(delay2)-0.5)-V(delay3))
Cdelay3 delay3 vss {cs}
Rdelay3 delay3 vss 1T

* OUTPUT EDGES
Bupedge vss upedge I = {2.2*cs/tedge}*(on(V(slaveup)-0.5)-V(upedge))
Cupedge upedge vss {cs}
Rupedge upedge vss 1T
Bdnedge vss dnedge I = {2.2*cs/tedge}*(on(V(slavedn)-0.5)-V(dnedge))
Cdnedge dnedge vss {cs}
Rdnedge dnedge vss 1T

* OUTPUT DRIVERS
Bup up vss V = {vdd}*V(upedge)
Bupb upb vss V = {vdd}*(1-V(upedge))
Bdn dn vss V = {vdd}*V(dnedge)
Bdnb dnb vss V = {vdd}*(1-V(dnedge))
.ends
