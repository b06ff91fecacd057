.subckt bias_behav fast nbias pbias nbias_dco nbias_dac vdd vss vss_dco
+ params: iunit=10u tstart=0 rfilt=2meg cfilt=5p
.func on(x) {0.5*(1+tanh(x/0.02))}
.func lvl(v, s) {on(v/s-0.5)}

* Ideal currents into diode-connected unit devices of the PDK, so nbias and
* pbias are right at every corner. A tstart above zero ramps the currents in
* from the operating point, otherwise they are settled at time zero.

* INPUT LOAD
Cfast fast vss 2f

* UNIT CURRENTS
Bn vdd nbias I = {iunit}*({tstart} > 0 ? 1-exp(-time/max({tstart}, 1e-15)) : 1)
Bp pbias vss I = {iunit}*({tstart} > 0 ? 1-exp(-time/max({tstart}, 1e-15)) : 1)
xmn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit nfet
xmp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pfet

* FILTERED LINES
* Both lines copy nbias onto vss_dco, the ground of the mirrors they feed.
* fast drives each filtered line from a 100 ohm copy of nbias, so the filter
* capacitors do not load the unit device while they charge.
Eline line vss_dco nbias vss 1
Rdco line nbias_dco {rfilt}
Cdco nbias_dco vss_dco {cfilt}
Bdco vss_dco nbias_dco I = lvl(V(fast,vss), V(vdd,vss))*V(line,nbias_dco)/100
Rdac line nbias_dac {rfilt}
Cdac nbias_dac vss_dco {cfilt}
Bdac vss_dco nbias_dac I = lvl(V(fast,vss), V(vdd,vss))*V(line,nbias_dac)/100
.ends
