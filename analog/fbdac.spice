.subckt fbdac s sb intp intn nbias pbias vdd vss

* SOURCE
* Five nbias units feed a local diode of 23 pfet units, and a stack of four units carries about 0.22 of
* a unit's current. The feed units are 1.5 % wider and 4 % shorter than the bias unit, which puts t_lsb
* near the middle of its window at the three corners with the pass-gate cal muxes, whose PFD gives more
* charge a ps than the NAND muxes did. On the extracted cells t_lsb reads 1 to 3 % above the ratio of the DC
* currents, because the transconductor's drawn tails and gate lines take part of each pulse's charge.
xpfeed pg nbias vss vss sky130_fd_pr__nfet_01v8 w=2.03 l=0.96 ad=0.5887 as=0.5887 pd=4.64 ps=4.64 mult=5 m=5 $ five units 1.5 % wide and 4 % short, 53 uA
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=23 m=23 $ 2.2 uA per unit
xps1 p1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of four units
xps2 p2 pg p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of four units
xps3 p3 pg p2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of four units
xps4 ptail pg p3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of four units

* SINK
xnfeed ng pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4.06 l=0.96 ad=1.1774 as=1.1774 pd=8.7 ps=8.7 mult=5 m=5 $ five units 1.5 % wide and 4 % short, 53 uA
xnd ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=23 m=23 $ 2.2 uA per unit
xns1 n1 ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of four units
xns2 n2 ng n1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of four units
xns3 n3 ng n2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of four units
xns4 ntail ng n3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of four units

* STEERING
* s high sends the source into intn and takes the sink from intp.
xpn intn sb ptail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, small kick from s
xpp intp s ptail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xnp intp s ntail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xnn intn sb ntail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends fbdac
