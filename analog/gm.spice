.subckt gm en enb r1 r0 outp outn cmfb nbias pbias vdd vss

* SOURCE GATE
* The range switches add diode segments to a local diode, so that the output stays one device and the
* four ranges keep exact unit ratios (diode of 2, 4, 16 and 64 units against 20).
xpfeed pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ two units, 20 uA into the diode
xpd0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 $ two units, I_gm in range 00
xpd1 pd1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 $ two more, I_gm/2
xpd2 pd2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=12 m=12 $ twelve more, I_gm/8
xpd3 pd3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=48 m=48 $ 48 more, I_gm/32
xps1a pd1 r1 pgate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on for r1 or r0; wide, because pgate is near 0.9 V in range 11
xps1b pd1 r0 pgate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xps1a
xps2 pd2 r1 pgate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on for r1; as xps1a
xps3a pd3 r1 ps3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ series pair, on for r1 and r0, 15 uA near threshold at ss
xps3b ps3 r0 pgate vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ series pair

* SINK GATE
* Same scheme on the sink side. Its diode also takes the common-mode trim from cmfb, and the output has
* 18 units against 20 to allow for the trim's nominal 2.5 uA.
xnfeed ngate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 $ two units, 20 uA into the diode
xntrim ngate cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the sense load in integ, 2.5 uA nominal
xnd0 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ two units, I_gm in range 00
xnd1 nd1 ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ two more, I_gm/2
xnd2 nd2 ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=12 m=12 $ twelve more, I_gm/8
xnd3 nd3 ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=48 m=48 $ 48 more, I_gm/32
xns1a nd1 r1 ngate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on for r1 or r0
xns1b nd1 r0 ngate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xns1a
xns2 nd2 r1 ngate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on for r1
xns3a nd3 r1 ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, on for r1 and r0
xns3b ns3 r0 ngate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair

* OUTPUT CURRENTS
xpsrc ptail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=20 m=20 $ 20 units, I_gm
xnsnk ntail ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=18 m=18 $ 18 units, I_gm with the trim

* STEERING
* The pfet pair sits in its own well at ptail and stays saturated, so ptail does not follow the output.
xpout outp enb ptail ptail sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 200 uA with ptail 0.3 V under vdd
xpdum dummy en ptail ptail sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xpout
xnout outn en ntail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 200 uA for 0.1 V, small ntail junction
xndum dummy enb ntail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xnout

* DUMMY LEVEL
* Between pulses both currents meet in the dummy, which a divider holds at vdd/2, the integrator's
* common mode, so ntail moves little when the sink returns to an integrator node.
xrdu vdd dummy vss sky130_fd_pr__res_high_po w=0.35 l=21 $ 20 kohm, 10 kohm source for the few uA left between source and sink
xrdd dummy vss vss sky130_fd_pr__res_high_po w=0.35 l=21 $ as xrdu
.ends gm
