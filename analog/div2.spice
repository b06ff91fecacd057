.subckt div2 clk q qb vdd vss

* TSPC FLIP-FLOP, D TIED TO ITS OWN OUTPUT NODE
xm1 x s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage pull-up, sized with xm2 for a rise inside half a cycle
xm2 a clk x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked series device, kept small for clk load
xm3 a s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light pull-down of a, half the pull-up strength
xm4 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge of b within half a cycle
xm5 b a y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluation stack, fast discharge of b
xm6 y clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluation foot, same width as xm5
xm7 s b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up, s drives xm1 xm3 and the buffer
xm8 s clk z vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down stack, balanced against xm7
xm9 z b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down stack

* OUTPUT BUFFERS
xm10 sb s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small first buffer, light load on the dynamic node
xm11 sb s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small first buffer
xm12 q sb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ drives the div789 clock tree, about 50 fF
xm13 q sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ drives the div789 clock tree
xm14 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complementary output, one gate load expected
xm15 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ complementary output

* WIRE ESTIMATES
c1 s vss 2f $ wire estimate, local
c2 sb vss 2f $ wire estimate, local
c3 q vss 2f $ wire estimate, local; the route to div789 is loaded by div789
c4 qb vss 2f $ wire estimate, local

.ends div2
