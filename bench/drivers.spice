.subckt drvinv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends drvinv

* Bond wire and pad of one supply or ground pin.
.subckt package board chip
lbond board pad 1n
rbond pad chip 0.5
.ends package
