.subckt div789_behav clk n1 n0 rst_n fb vdd vss
+ params: tq=25p tedge=60p cin=5f
.func on(x) {0.5*(1+tanh(x/0.02))}
.func lvl(v) {on(v/{vdd}-0.5)}
.func step(x) {0.5*(1+tanh(x/0.005))}

* Levels are sensed against ground and the supply is the deck's parameter
* vdd, which keeps the evaluation cheap, so vss must be the ground node.
.param cs=1p

* The count and the modulus are held as analog levels of 0.1 V a count. The
* count runs 0 to N-1 and fb is registered high for the one clock that
* follows N-1, so the first rising edge of fb comes on the Nth rising clock
* edge after release. The modulus is also taken at the operating point, so a
* deck that starts with rst_n high still divides.

* INPUT LOADS
Cclk clk vss {cin}
Cn1 n1 vss 2f
Cn0 n0 vss 2f
Crst rst_n vss 2f

* CONTROL
Breset reset vss V = 1-lvl(V(rst_n))
Bclock clock vss V = lvl(V(clk))
Bmodulus vss modulus I = {cs/tq}*(V(reset)+(time <= 0))*(0.7+0.1*lvl(V(n0))
+ + 0.2*lvl(V(n1))-V(modulus))
Cmodulus modulus vss {cs}
Rmodulus modulus vss 1T
Bwrap wrap vss V = step(V(count)-V(modulus)+0.15)

* COUNTER
Bnext vss next I = {cs/tq}*(1-V(clock))*((1-V(reset))*(1-V(wrap))*(V(count)+0.1)-V(next))
Cnext next vss {cs}
Rnext next vss 1T
Bcount vss count I = {cs/tq}*V(clock)*(V(next)-V(count))
Ccount count vss {cs}
Rcount count vss 1T

* OUTPUT REGISTER
Bfbmaster vss fbmaster I = {cs/tq}*(1-V(clock))*((1-V(reset))*V(wrap)-V(fbmaster))
Cfbmaster fbmaster vss {cs}
Rfbmaster fbmaster vss 1T
Bfbslave vss fbslave I = {cs/tq}*V(clock)*(on(V(fbmaster)-0.5)-V(fbslave))
Cfbslave fbslave vss {cs}
Rfbslave fbslave vss 1T

* OUTPUT EDGE
Bedge vss edge I = {2.2*cs/tedge}*(on(V(fbslave)-0.5)-V(edge))
Cedge edge vss {cs}
Redge edge vss 1T

* OUTPUT DRIVER
Bdrive fb vss V = {vdd}*V(edge)
.ends
