.subckt dco itune band3 band2 band1 band0 nbias_dco out vdd vss

* TUNING MIRROR
xbase itune nbias_dco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ 80 uA base, the DAC adds up to 40 %
xdiode itune itune vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=4 $ same unit as the starving devices
xpcopy nstarve itune vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=4 $ 1:1 copy for the nfet side
xndiode nstarve nstarve vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4 $ same unit as the nfet starving devices
citune itune vss 2f $ wire estimate, local
cnstarve nstarve vss 4f $ wire estimate, runs along the three stages

* RING
xps1 sp1 itune vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=8 $ twice the diode, twice minimum length for flicker
xp1 n1 n3 sp1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ minimum length for the top band, wide to stay starved at slow
xn1 n1 n3 sn1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the pfet for equal edges
xns1 sn1 nstarve vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=8 $ twice the nfet diode
xps2 sp2 itune vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=8 $ as stage 1
xp2 n2 n1 sp2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
xn2 n2 n1 sn2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as stage 1
xns2 sn2 nstarve vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=8 $ as stage 1
xps3 sp3 itune vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=8 $ as stage 1
xp3 n3 n2 sp3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
xn3 n3 n2 sn3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as stage 1
xns3 sn3 nstarve vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=8 $ as stage 1
cn1 n1 vss 3f $ wire estimate, ring route and band plates
cn2 n2 vss 3f $ wire estimate, ring route and band plates
cn3 n3 vss 3f $ wire estimate, ring route and band plates
csp1 sp1 vss 1f $ wire estimate, local
csp2 sp2 vss 1f $ wire estimate, local
csp3 sp3 vss 1f $ wire estimate, local
csn1 sn1 vss 1f $ wire estimate, local
csn2 sn2 vss 1f $ wire estimate, local
csn3 sn3 vss 1f $ wire estimate, local

* BANDS
* Every ring node has the same four switched capacitors, so band k adds k unit capacitors to each.
xc1a n1 b1a sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 m=1 $ unit, 2.3 fF, sized for band 15 at fast to reach below 700 MHz
xc1b n1 b1b sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 m=2
xc1c n1 b1c sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 m=4
xc1d n1 b1d sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 m=8
xs1a b1a band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um per unit keeps the off-state junction small
xs1b b1b band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with its capacitor
xs1c b1c band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with its capacitor
xs1d b1d band3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with its capacitor
xc2a n2 b2a sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 m=1
xc2b n2 b2b sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 m=2
xc2c n2 b2c sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 m=4
xc2d n2 b2d sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 m=8
xs2a b2a band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as node 1
xs2b b2b band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as node 1
xs2c b2c band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as node 1
xs2d b2d band3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as node 1
xc3a n3 b3a sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 m=1
xc3b n3 b3b sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 m=2
xc3c n3 b3c sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 m=4
xc3d n3 b3d sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 m=8
xs3a b3a band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as node 1
xs3b b3b band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as node 1
xs3c b3c band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as node 1
xs3d b3d band3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as node 1
* One unit per node is always on. Without it band 0 ran 16 % above band 1 at sf and 125 C, which left
* 27 % overlap against a fine range of 20 %.
xf1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 $ always on, 2 fF
xf2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 $ as node 1
xf3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 $ as node 1
cband3 band3 vss 10f $ wire estimate, across the ring
cband2 band2 vss 10f $ wire estimate, across the ring
cband1 band1 vss 10f $ wire estimate, across the ring
cband0 band0 vss 10f $ wire estimate, across the ring

* OUTPUT
* n1 and n2 carry dummy first stages so that the three ring nodes see the same load.
xbp1 d1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy
xbn1 d1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy
xbp2 d2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy
xbn2 d2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy
xbp3 o3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the ring node
xbn3 o3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the ring node
xop out o3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 45 fF of div2, clkdrv and wire
xon out o3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 45 fF of div2, clkdrv and wire
cd1 d1 vss 1f $ wire estimate, local
cd2 d2 vss 1f $ wire estimate, local
co3 o3 vss 1f $ wire estimate, local
cout out vss 2f $ wire estimate, local

.ends dco
