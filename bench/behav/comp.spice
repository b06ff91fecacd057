.subckt comp_behav inp inn clk outp outn vdd vss
+ params: gain=10 tau=20p vos=0 tedge=60p cin=10f cclk=10f
.func on(x) {0.5*(1+tanh(x/0.02))}
.func lvl(v) {on(v/{vdd}-0.5)}

* Levels are sensed against ground and the supply is the deck's parameter
* vdd, which keeps the evaluation cheap, so vss must be the ground node.

* While the clock is high the latch node x follows the amplified input,
* bounded to 0.5. After the falling edge x regenerates as dx/dt = x(1-x^2)/tau,
* so a small input takes tau*ln(0.7/(gain*vin)) to decide, as a StrongARM does.
.param cs=1p

* INPUT LOADS
Cinp inp vss {cin}
Cinn inn vss {cin}
Cclk clk vss {cclk}

* LATCH
Beval eval vss V = 1-lvl(V(clk))
Bx vss x I = {cs/tau}*(V(eval)*V(x)*(1-V(x)*V(x))
+ + (1-V(eval))*(0.5*tanh({gain}*(V(inp,inn)-{vos})/0.5)-V(x))/2.5)
Cx x vss {cs}
Rx x vss 1T

* OUTPUT EDGES
Boutpedge vss outpedge I = {2.2*cs/tedge}*(V(eval)*on(V(x)-0.7)-V(outpedge))
Coutpedge outpedge vss {cs}
Routpedge outpedge vss 1T
Boutnedge vss outnedge I = {2.2*cs/tedge}*(V(eval)*on(-V(x)-0.7)-V(outnedge))
Coutnedge outnedge vss {cs}
Routnedge outnedge vss 1T

* OUTPUT INVERTERS
Boutp outp vss V = {vdd}*V(outpedge)
Boutn outn vss V = {vdd}*V(outnedge)
.ends
