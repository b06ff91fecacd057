.subckt clkdrv in out vdd vss

* FIRST STAGE
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fan-out 4 from the ring's output inverter
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ strong pull-up for equal rise and fall delays
cmid mid vss 2f  $ wire estimate

* OUTPUT STAGE
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=7 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ edges under 100 ps into 200 fF at slow
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 m=8 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ balanced edges

.ends clkdrv
