.subckt fbdac s sb intp intn nbias pbias vdd vss

* SOURCE
* Five nbias units feed a local diode of 21 pfet units, and a stack of four units carries about 0.22 of
* a unit's current. The detector bench measures t_lsb about 7 % below the ratio of the DC currents, so
* that ratio is set near 56 ps for a measured t_lsb near 52 ps.
xpfeed pg nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=5 m=5 $ five units, 50 uA
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=21 m=21 $ 2.4 uA per unit
xps1 p1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of four units
xps2 p2 pg p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of four units
xps3 p3 pg p2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of four units
xps4 ptail pg p3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of four units

* SINK
xnfeed ng pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=5 m=5 $ five units, 50 uA
xnd ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=21 m=21 $ 2.4 uA per unit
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

* WIRE ESTIMATES
cwpg pg vss 2f $ wire estimate, local
cwng ng vss 2f $ wire estimate, local
cwpt ptail vss 1f $ wire estimate, local
cwnt ntail vss 1f $ wire estimate, local
.ends fbdac
