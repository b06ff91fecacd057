.subckt refrx pad ref_clk vdd vss

* INPUT STAGE
xn1 mid pad vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ light load on the pad
xp1 mid pad vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58  $ threshold near vdd/2
cmid mid vss 2f  $ wire estimate

* OUTPUT STAGE
xn2 ref_clk mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ edges under 100 ps into 60 fF at slow
xp2 ref_clk mid vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 m=2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ matches the nfet's edge

.ends refrx
