.subckt integ intp intn cmfb vdd vss

* CAPACITORS
xcp intp vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF, 80 mV per LSB of 10 fC differential
xcn intn vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ as xcp

* CLAMP
* Each nfet has its body tied to its gate and drain, in an isolated p-well over deep n-well. The forward
* body lowers the threshold, so the pair clamps near 0.4 V differential where plain diodes need 0.6 V.
xclp intp intp intn intp sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.3 uA at 0.4 V, 2.5 nA at 0.16 V and 125 C
xcln intn intn intp intn sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xclp

* COMMON-MODE SENSE
* intp and intn each drive one gate of side a, against vref on two gates of side b. Only gates touch the
* integrator, so nothing loads it differentially. cmfb is the diode of side a and falls as the common mode rises.
xrtop vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kohm, divider for vdd/2 at 18 uA
xrbot vref vss vss sky130_fd_pr__res_high_po w=0.35 l=54 $ as xrtop
xsap cmfb intp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit ratio, small gate on the integrator
xsan cmfb intn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsap
xsbr sideb vref tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2 $ matches side a
xrtail tail vss vss sky130_fd_pr__res_high_po w=0.35 l=21 $ 20 kohm, 10 uA tail at vdd/2
xla cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 $ two units, each gm trim device is one
xlb sideb sideb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 $ matches side a
.ends integ
