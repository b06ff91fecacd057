* INPUT PAIR
* Kept as its own cell so that the noise testbench biases exactly these devices.
.subckt comp_pair inp inn ck sidep siden vss
xtail tail ck vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps the pair's sources low, as xinp
xinp sidep inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt and wide to discharge the drawn side and latch wiring, 1 mV within 0.7 ns at ss, 1.71 V, -40 C
xinn siden inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xinp
.ends comp_pair

* COMPARATOR
.subckt comp inp inn clk outp outn vdd vss

* evaluation clock
xckp ck clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the wide tail's gate and the ck wiring
xckn ck clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts the reset, half of xckp

* input pair and tail
xpair inp inn ck sidep siden vss comp_pair

* latch
* The node over the inp device falls first when inp is higher, so outp is taken from it.
xlnp latp latn sidep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt, regenerates near the midpoint at ss, -40 C
xlnn latn latp siden vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt, regenerates near the midpoint at ss, -40 C
xlpp latp latn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm over the wiring of the latch nodes
xlpn latn latp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm over the wiring of the latch nodes

* reset
xrlp latp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within the high phase
xrln latn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within the high phase
xrsp sidep ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within the high phase
xrsn siden ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within the high phase

* outputs, low in reset
xop outp latp vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ switches early on the falling latch node and drives the retiming flop
xon outp latp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
xonp outn latn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ switches early on the falling latch node and drives the retiming flop
xonn outn latn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
.ends comp
