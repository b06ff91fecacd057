.subckt dco_behav itune band3 band2 band1 band0 nbias_dco out vdd vss
+ params: fmax=1.547g cu=0.1333 ibase=80u ioffset=90u imid=10u vth=0.88 beta=1.92m
+ fnom=800meg tedge=60p cin=5f cbias=50f
.func on(x) {0.5*(1+tanh(x/0.02))}
.func lvl(v) {on(v/{vdd}-0.5)}
.func clip(u) {min(max(u, -1), 1)}
.func smooth(u) {0.5+clip(u)*(15-clip(u)*clip(u)*(10-3*clip(u)*clip(u)))/16}
.func knee(x) {max(x, 0)+0.01*ln(1+exp(-abs(x)/0.01))}

* Levels are sensed against ground and the supply is the deck's parameter
* vdd, which keeps the evaluation cheap, so vss must be the ground node.

* Band k divides the frequency by 1+k*cu, and the frequency goes as ioffset
* plus the DAC current, so fmax is band 0 at imid, the DAC's mid-code. The
* defaults give 800 MHz at band 7 with 78 kHz for an LSB of 10 uA/1024, and a
* fine range of 20%. The tuning diode carries ibase from nbias_dco besides the
* DAC current, as in the transistor cell, and vth and beta fit its voltage.
.param cs=1p

* INPUT LOADS
Cband3 band3 vss {cin}
Cband2 band2 vss {cin}
Cband1 band1 vss {cin}
Cband0 band0 vss {cin}
Cnbias nbias_dco vss {cbias}

* TUNING INPUT
* The frequency follows the current in Vsense, which is exact at every
* Newton step, rather than the voltage of itune, which is only within reltol.
Vsense vdd sense 0
Bitune sense itune I = {beta/2}*knee(V(sense,itune)-{vth})*knee(V(sense,itune)-{vth})
Ritune sense itune 100G
Bbase itune vss I = {ibase}
Bband band vss V = 8*lvl(V(band3))+4*lvl(V(band2))
+ + 2*lvl(V(band1))+lvl(V(band0))
Bfrequency frequency vss V = {fmax/1g}/(1+{cu}*V(band))
+ * (i(Vsense)-{ibase}+{ioffset})/({ioffset}+{imid})

* PHASE
* excess is the phase in cycles ahead of fnom*time, so 1 uV is 1.25 fs at
* 800 MHz. It is held at 3/4 for the operating point, which has no DC
* solution otherwise, so that out starts low and a divider on it has a
* clean operating point.
Bexcess vss excess I = {cs}*(time > 0)*(V(frequency)*1g-{fnom}) - (time <= 0)*(V(excess)-0.75)
Cexcess excess vss {cs}
Bphase phase vss V = {fnom}*time+V(excess)

* PACE
* A oneshot is triggered a quarter period ahead of each edge and given the
* time left to it, so its breakpoints put time points at the start of the
* edge and on its mid-swing. next is in ns, less the oneshot's 1 ps rise and
* its fall of tedge. The deck's maximum step must stay under a quarter period
* so that no trigger is stepped over.
Btrigger trigger vss V = -sin(4*pi*V(phase))
Bnext next vss V = max((floor(2*V(phase))+1-2*V(phase))/(2*V(frequency)*1g)-1p-{tedge}, 0)/1n
apace trigger next vss pace pace
.model pace oneshot(cntl_array=[-1 0 1] pw_array=[0 0 1n] clk_trig=0 pos_edge_trig=true out_low=0
+ out_high=1 rise_time=1p fall_time={tedge} rise_delay=0 fall_delay=0 retrig=false)
Rpace pace vss 1k

* OUTPUT
Bwave wave vss V = smooth(sin(2*pi*V(phase))*1.0135/({tedge}*2*pi*V(frequency)*1g))
Bdrive out vss V = {vdd}*V(wave)

* RING CURRENT
Bring vdd vss I = {ibase}
.ends
