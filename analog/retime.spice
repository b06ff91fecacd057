* GATES
.subckt retime_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for mobility
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends retime_inv

.subckt retime_inv_wide a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for mobility
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 11 fF of strobe wire, or the slave and the b driver
.ends retime_inv_wide

.subckt retime_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of two, q rises within 400 ps of the decision at ss cold
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of two, q rises within 400 ps of the decision at ss cold
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 7 fF of q wire and the master
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 7 fF of q wire and the master
.ends retime_nor2

* Slow inverter for the strobe delay. Only its pfet's rise of s1 delays the strobe's falling edge.
.subckt retime_slow a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long and narrow, sets the strobe delay
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, as xp
.ends retime_slow

* Transmission gate, on while on is high and onb low.
.subckt retime_tg a y on onb vdd vss
xn a on y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp a onb y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
.ends retime_tg

.subckt retime_tg_wide a y on onb vdd vss
xn a on y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a late decision reaches the master in time
xp a onb y vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ passes the rising level before ckb shuts it
.ends retime_tg_wide

* RETIME
.subckt retime outp outn clk b bb vdd vss

* set-reset latch, q high after a decision for inp
xsr1 outn qb q vdd vss retime_nor2
xsr2 outp q qb vdd vss retime_nor2

* strobe, the falling clk edge delayed past the decision
* One slow stage sets the delay, and short ones sharpen the edge that shuts the master.
xslow1 clk s1 vdd vss retime_slow
xslow2 s1 strobe vdd vss retime_inv
xckb strobe ckb vdd vss retime_inv_wide
xck ckb ck vdd vss retime_inv_wide

* master, open while strobe is high
xm1 q m ck ckb vdd vss retime_tg_wide
xm2 m mb vdd vss retime_inv_wide
xm3 mb mk vdd vss retime_inv
xm4 mk m ckb ck vdd vss retime_tg

* slave, open while strobe is low
xs1 mb s ckb ck vdd vss retime_tg_wide
xs2 s sb vdd vss retime_inv
xs3 sb sk vdd vss retime_inv
xs4 sk s ck ckb vdd vss retime_tg

* outputs
* s is the inverse of q, so b = inv(s) and bb = inv(sb).
xpb b s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 15 fF of switch gate, logic and wire
xnb b s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 15 fF of switch gate, logic and wire
xpbb bb sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as b
xnbb bb sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as b
.ends retime
