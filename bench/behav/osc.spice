.subckt osc_behav itune rst_n fb vdd vss
+ params: n=16 fref=50meg tdiv=400p phase0=0 tedge=60p ibase=80u vth=0.88 beta=1.92m tmirror=100p rdrive=100
+ i0=0 f0=720meg i1=2.5u f1=740meg i2=5u f2=760meg i3=7.5u f3=780meg
+ i4=10u f4=800meg i5=12.5u f5=820meg i6=15u f6=840meg i7=17.5u f7=860meg
+ i8=20u f8=880meg cin=2f
.func on(x) {0.5*(1+tanh(x/0.02))}
.func lvl(v) {on(v/{vdd}-0.5)}
.func clip(u) {min(max(u, -1), 1)}
.func smooth(u) {0.5+clip(u)*(15-clip(u)*clip(u)*(10-3*clip(u)*clip(u)))/16}
.func knee(x) {max(x, 0)+0.01*ln(1+exp(-abs(x)/0.01))}

* Levels are sensed against ground and the supply is the deck's parameter
* vdd, which keeps the evaluation cheap, so vss must be the ground node.

* The DCO, div2 and div789 in one. The DCO clock itself is never made. The
* phase of fb is integrated instead, in reference cycles ahead of fref*time,
* so 1 uV on the node is 0.02 ps at 50 MHz.
.param cs=1p

* INPUT LOAD
Crst rst_n vss {cin}

* TUNING INPUT
* The frequency follows the current in Vsense, which is exact at every
* Newton step, rather than the voltage of itune, which is only within reltol.
* The table is in DAC current, and the diode also carries ibase as the
* transistor cell's does, so vth and beta fit its voltage.
Vsense vdd sense 0
Bitune sense itune I = {beta/2}*knee(V(sense,itune)-{vth})*knee(V(sense,itune)-{vth})
Ritune sense itune 100G
Bbase itune vss I = {ibase}
* The ring follows its current through the starving mirror's pole (tmirror),
* which also keeps the DAC's switching spikes out of the phase, and the
* frequency is kept within half and twice the table's ends.
Btable ftable vss V = pwl(i(Vsense)-{ibase},
+ {i0},{f0/1g}, {i1},{f1/1g}, {i2},{f2/1g}, {i3},{f3/1g}, {i4},{f4/1g},
+ {i5},{f5/1g}, {i6},{f6/1g}, {i7},{f7/1g}, {i8},{f8/1g})
Bclip fraw vss V = min(max(V(ftable), {f0/2g}), {2*f8/1g})
Rfrequency fraw frequency 1k
Cfrequency frequency vss {tmirror/1k}

* RESET
* While rst_n is low, start follows fref*time and excess is held at phase0,
* so the phase fref*time-start+excess restarts at release. The pull terms
* act only at full reset (rst_n below 15% of the supply), so that release is
* the mid-swing of rst_n.
Breset reset vss V = 1-lvl(V(rst_n))
Bfull full vss V = on(0.15-V(rst_n)/{vdd})
Bstart vss start I = {cs}*(V(reset)*(time > 0)*{fref}+V(full)*({fref}*time-V(start))/5p)
Cstart start vss {cs}
Rstart start vss 1T
Bexcess vss excess I = {cs}*(time > 0)*(1-V(reset))*(V(frequency)*1g/{n}-{fref})
+ - (V(full)+(time <= 0))*(V(excess)-{phase0})
Cexcess excess vss {cs}

* DIVIDER PHASE
* The phase is taken tdiv earlier at the present frequency, which is exact
* except within tdiv of a frequency step.
Bphase phase vss V = {fref}*time-V(start)+V(excess)-V(frequency)*1g/{n}*{tdiv}

* OUTPUT
* The gate opens at 3/4 of the first cycle, where the square wave is low, so
* the first edge comes one period after release.
Bwave wave vss V = (1-V(reset))*0.5*(1+tanh((V(phase)-0.75)/0.02))
+ * smooth(sin(2*pi*V(phase))*1.0135/({tedge}*2*pi*V(frequency)*1g/{n}))
* The output is a source behind a driver's resistance, so that the PFD's
* input and the wire load never see an ideal source's edge.
Bdrive drive vss V = {vdd}*V(wave)
Rdrive drive fb {rdrive}
.ends
