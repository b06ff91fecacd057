.subckt integ_behav intp intn cmfb vdd vss
+ params: cint=250f vclamp=0.4 gclamp=10m vinit=0 itail=10u gsense=50u
.func knee(x) {max(x, 0)+0.005*ln(1+exp(-abs(x)/0.005))}

* Levels are sensed against ground and the supply is the deck's parameter
* vdd, which keeps the evaluation cheap, so vss must be the ground node.

* MIM CAPACITORS
Cp intp vss {cint}
Cn intn vss {cint}

* CLAMP
* The knee is 5 mV wide, so the clamp leaks well under 1 pA at the lock
* swing of 2 LSB.
Bclamp intp intn I = {gclamp}*(knee(V(intp,intn)-{vclamp})-knee(V(intn,intp)-{vclamp}))

* COMMON-MODE SENSE
* As in the transistor cell, cmfb is the gate of two unit pfet diodes of the
* PDK that carry the sense pair's side-a current, half of itail at balance, so
* cmfb falls as the common mode rises and each gm trim device mirrors half.
Bsense cmfb vss I = {itail/2}*(1+tanh({gsense}*((V(intp)+V(intn))/2-{vdd}/2)/{itail/2}))
xload cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ two units, as the cell
Ccmfb cmfb vss 10f $ wire estimate, to both gm cells

* START STATE
* The capacitors are held at half the supply plus and minus vinit/2 for the
* operating point only, because nothing else sets their DC level.
Bstartp vss intp I = (time <= 0)*({vdd}/2+{vinit}/2-V(intp))
Bstartn vss intn I = (time <= 0)*({vdd}/2-{vinit}/2-V(intn))
.ends
