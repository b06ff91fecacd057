.subckt div789 clk n1 n0 rst_n fb vdd vss

* RESET
xm1 rstb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives six reset gates and two latches
xm2 rstb rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ half the pull-up

* MODULUS LATCHES, OPEN WHILE RST_N IS LOW
xlatch1 n1 rstb rst_n mode1 mode1b vdd vss div789_latch
xlatch0 n0 rstb rst_n mode0 mode0b vdd vss div789_latch

* MODULUS DECODE
* 11 is taken as 10 (divide by 9).
xm3 sel7 mode1 mid7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum useful size
xm4 mid7 mode0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair of the nor
xm5 sel7 mode1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, minimum size
xm6 sel7 mode0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, minimum size

* JOHNSON COUNTER
* Stage 0 takes its input from the dynamic node of stage 3 to save an inverter in the loop.
xstage0 q3b tap_b clk rstb q0b vdd vss div789_tspc_nand
xstage1 q0 clk rstb q1b vdd vss div789_tspc
xstage2 q1 clk rstb q2b vdd vss div789_tspc
xstage3 q2 clk rstb q3b vdd vss div789_tspc
xstage4 q3 clk rstb q4b vdd vss div789_tspc
xm7 q0 q0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one flop input, small load on the dynamic node
xm8 q0 q0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one flop input
xm9 q1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one flop input
xm10 q1 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one flop input
xm11 q2 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flop input and the feedback gate
xm12 q2 q2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ flop input and the feedback gate
xm13 q3 q3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two flop inputs
xm14 q3 q3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two flop inputs
xm15 q4 q4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback gate only
xm16 q4 q4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate only

* FEEDBACK TAP, TAP_B = NOT (SEL7 Q2 + SEL9 Q4)
xm17 tap_b q2 low7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, twice minimum
xm18 low7 sel7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xm19 tap_b q4 low9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xm20 low9 mode1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, sel9 is mode1
xm21 high sel7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two-high stack, twice the nfet
xm22 high q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two-high stack
xm23 tap_b mode1 high vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two-high stack
xm24 tap_b q4 high vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two-high stack

* RETIMING AND OUTPUT
xretime q3 clk rstb fb_b vdd vss div789_tspc
* The last two stages copy the reference receiver's, so that fb reaches the PFD with the edge of ref_clk.
* A slower fb edge is read late by the PFD and is a static error that the trim cannot see.
xm25 fbo1 fb_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ light load on the flop
xm26 fbo1 fb_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the flop
xm27 fbo2 fbo1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ as the receiver's input stage
xm28 fbo2 fbo1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as the receiver's input stage
xm29 fb fbo2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 m=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as the receiver's output stage
xm30 fb fbo2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the receiver's output stage

* WIRE ESTIMATES
c1 clk vss 10f $ wire estimate, clock to six flops across the block
c2 rstb vss 5f $ wire estimate, reset to six flops
c3 q3b vss 2f $ wire estimate, local
c4 tap_b vss 2f $ wire estimate, local
c5 fb_b vss 2f $ wire estimate, local
c9 fbo1 vss 2f $ wire estimate, local
c10 fbo2 vss 2f $ wire estimate, local
c6 q2 vss 2f $ wire estimate, local
c7 q3 vss 2f $ wire estimate, local
c8 q4 vss 2f $ wire estimate, local

.ends div789

.subckt div789_tspc d clk rstb s vdd vss
xm1 x d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up of a, rises within half a cycle
xm2 a clk x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked, small for the clock load
xm3 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so a falls only after b has discharged
xm4 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge of b
xm5 b a y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluation, discharges b before a can fall
xm6 b rstb y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ synchronous reset, speed not needed
xm7 y clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluation foot
xm8 s b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-up against two gate loads
xm9 s clk z vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output pull-down stack
xm10 z b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output pull-down stack
.ends div789_tspc

.subckt div789_tspc_nand d1 d2 clk rstb s vdd vss
xm1 x d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in div789_tspc
xm11 x d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up of the nand
xm2 a clk x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in div789_tspc
xm3 a d1 w vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long two-high stack, same strength as the single input
xm12 w d2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long two-high stack
xm4 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in div789_tspc
xm5 b a y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in div789_tspc
xm6 b rstb y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in div789_tspc
xm7 y clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in div789_tspc
xm8 s b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in div789_tspc
xm9 s clk z vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in div789_tspc
xm10 z b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in div789_tspc
.ends div789_tspc_nand

.subckt div789_latch d open close q qb vdd vss
xm1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static latch, minimum useful size
xm2 qb close x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input gate, on while open is high
xm3 qb open y1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input gate
xm4 y1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the decode
xm6 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the decode
xm7 x2 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xm8 qb open x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, on while open is low
xm9 qb close y2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate
xm10 y2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
.ends div789_latch
