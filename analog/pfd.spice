* GATES
.subckt pfd_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for mobility
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, double width
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, double width
.ends pfd_nand2

* Reset tap and gate, sized for the reset time.
.subckt pfd_tap a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives two reset gates
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two reset gates
.ends pfd_tap

.subckt pfd_both a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rising edge is not timed
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rising edge is not timed
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ stack of two, drives the reset gate
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ stack of two, drives the reset gate
.ends pfd_both

* MUX
* A pass gate from each input into one buffer. The buffer and the edge cell behind it are the same
* devices in both modes, so calibration measures the offset that operation has, less the mismatch of
* the two pass gates, which adds only a small part of the path's delay. The unselected input's edges
* kick the pass node through about 1 fF of wiring, by an amount that scales with the pass resistance.
.subckt pfd_pass a y on onb vdd vss
xn y on a vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ low resistance against the kick
xp y onb a vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice n for mobility, tallest in the row
.ends pfd_pass

.subckt pfd_inv_wide a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one size for the mux buffers and the select chains
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one size for the mux buffers and the select chains
.ends pfd_inv_wide

.subckt pfd_mux a b sel selb y vdd vss
xpassa a x selb sel vdd vss pfd_pass
xpassb b x sel selb vdd vss pfd_pass
xbuffer1 x xb vdd vss pfd_inv_wide
xbuffer2 xb y vdd vss pfd_inv_wide
.ends pfd_mux

* EDGE CELL
* Dynamic edge-triggered set with asynchronous reset. y falls on a rising clk edge while x is
* precharged, and rst discharges x, which pulls y back high.
.subckt pfd_edge clk rst y vdd vss
xpclk pre clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge only
xprst x rst pre vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge only
xnrst x rst vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast discharge, part of the reset time
xpx y x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ends the pulse, part of the reset time
xnclk y clk stack vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ stack of two, starts the pulse
xnx stack x vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ stack of two, starts the pulse
.ends pfd_edge

* OUTPUT DRIVER
* out is the inverse of y after three stages. outb follows y through a pass gate in place of the
* middle inverter, so the edges of out and outb line up.
.subckt pfd_drive y out outb vdd vss
xfp s1 y vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ settles within the shortest pulse
xfn s1 y vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ settles within the shortest pulse
xmp s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fan-out of two
xmn s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fan-out of two
xpassn s1 vdd s2b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to the middle inverter
xpassp s1 vss s2b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched to the middle inverter
xop out s2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 13 fF of switch gate and wire
xon out s2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 13 fF of switch gate and wire
xobp outb s2b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as out
xobn outb s2b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as out
.ends pfd_drive

* PFD
.subckt pfd ref fb cal hold up upb dn dnb vdd vss

* calibration muxes
* The ref mux holds ref and takes fb on its other pass gate, which is always off, so that ref and fb
* carry the same load and each pass node sees the other input's edges, in both modes. A pass gate's
* gates bounce as the channel under them swings, so every one hangs on an inverter of one size in the
* same place of a two-inverter chain: cal's chain on the fb side and a chain from vss on the ref side.
xselcal cal calb vdd vss pfd_inv_wide
xselcalp calb calp vdd vss pfd_inv_wide
xselon vss on vdd vss pfd_inv_wide
xselonb on onb vdd vss pfd_inv_wide
xmuxref ref fb onb on refm vdd vss pfd_mux
xmuxfb fb ref calp calb fbm vdd vss pfd_mux

* edge cells
xup refm rst yup vdd vss pfd_edge
xdn fbm rst ydn vdd vss pfd_edge

* outputs
xdrvup yup up upb vdd vss pfd_drive
xdrvdn ydn dn dnb vdd vss pfd_drive

* delayed reset, forced by hold
* The reset gates hang on their own taps, so their switching never loads the output path. Two gates
* with swapped inputs share one output, so up and dn see the same load.
xtapup yup setup vdd vss pfd_tap
xtapdn ydn setdn vdd vss pfd_tap
xholdb hold holdb vdd vss pfd_inv
xbotha setup setdn bothb vdd vss pfd_both
xbothb setdn setup bothb vdd vss pfd_both
xrstp rst bothb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ drives both edge cells
xrstph rst holdb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ hold, same size
xrstn rst bothb rstmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ falling edge is not timed
xrstnh rstmid holdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ falling edge is not timed
.ends pfd
