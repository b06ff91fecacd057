* DAC CELL
* The local inverter makes the complement, so every cell switches on its own input edge.
.subckt dac_cell sel itune dump nsink vdd vss weight=1
xsink tail nsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={weight} $ 2.5 unit nfets of the bias lines, at their density
xon itune sel tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, the cell current is below 1.5 uA
xoff dump selb tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dump at itune's voltage
xinvp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum local inverter
xinvn selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum local inverter
ctail tail vss 1f $ wire estimate, local
cselb selb vss 1f $ wire estimate, local
.ends dac_cell

.subckt dac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 d0 d1 d2 d3 d4 itune nbias_dac fast vdd vss

* CELL BIASES
* The cells' sinks, the unary and binary diodes and xref2 are units of w=5 and l=1. A unit carries 1.25 uA
* (32 LSB) at nunary and about 39 nA (1 LSB) at nbinary. The binary diode has 35 units rather than 32. Its
* reference runs at a higher drain voltage than a unary sink, and with 32 units the binary cells came out
* heavy, so that code 32 gave less current than code 31. With the reference diodes left in w=2 units against
* w=5 sinks, the narrow-width difference made the binary cells 2.7 times heavy, since the binary line sits in
* weak inversion.
xref1 pref1 nbias_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 10 uA
xpd1 pref1 pref1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pfet
xpc1 nunary_diode pref1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pfet
xnd1 nunary_diode nunary_diode vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ eight sink units share 10 uA, 1.25 uA each
xref2 pref2 nunary vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unary sink of w=5
xpd2 pref2 pref2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pfet
xpc2 nbinary pref2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pfet
xnd2 nbinary nbinary vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=35 $ 35 sink units, see above
cpref1 pref1 vss 2f $ wire estimate, local
cpref2 pref2 vss 2f $ wire estimate, local
cnunary nunary vss 15f $ wire estimate, across the array
cnbinary nbinary vss 5f $ wire estimate, binary row

* UNARY LINE FILTER
* The unary line is low-passed like the bias lines, since the flicker of the reference chain reached the
* ring unfiltered. A transmission gate bypasses the bars while fast is high, with its pfet half in an n-well
* of its own on the diode node as in the bias block. Releasing fast moves the line by the gate's charge,
* which the filter's time constant of about 15 us then restores.
xru1 nunary_diode ru1 vss sky130_fd_pr__res_high_po w=0.35 l=220 $ 2.2 Mohm in ten bars
xru2 ru1 ru2 vss sky130_fd_pr__res_high_po w=0.35 l=220 $ same bar
xru3 ru2 ru3 vss sky130_fd_pr__res_high_po w=0.35 l=220 $ same bar
xru4 ru3 ru4 vss sky130_fd_pr__res_high_po w=0.35 l=220 $ same bar
xru5 ru4 ru5 vss sky130_fd_pr__res_high_po w=0.35 l=220 $ same bar
xru6 ru5 ru6 vss sky130_fd_pr__res_high_po w=0.35 l=220 $ same bar
xru7 ru6 ru7 vss sky130_fd_pr__res_high_po w=0.35 l=220 $ same bar
xru8 ru7 ru8 vss sky130_fd_pr__res_high_po w=0.35 l=220 $ same bar
xru9 ru8 ru9 vss sky130_fd_pr__res_high_po w=0.35 l=220 $ same bar
xru10 ru9 nunary vss sky130_fd_pr__res_high_po w=0.35 l=220 $ same bar
xcu nunary vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4 $ 5 pF, near 11 kHz with the cells' gates
xun nunary_diode fast nunary vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass, nfet half, the line sits near 0.6 V where it is well on
xup nunary_diode fastb nunary nunary_diode sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bypass, pfet half, mostly overlap near 0.6 V, four times the nfet to cancel its charge
xfast1 fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ local inverter, twice the nfet for equal edges
xfast2 fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum local inverter
cnunary_diode nunary_diode vss 2f $ wire estimate, local
cnwell nunary_diode vss 10f $ well estimate, n-well of xup against the substrate
cfastb fastb vss 2f $ wire estimate, local

* DUMP
* The dump node copies the DCO's tuning input: the same diode and base current, so that it sits at itune's
* voltage near mid-code. A cell's tail then stays put when it switches. Dumped into vdd, the tail swung by
* about 0.5 V, and its charge reached itune as a current glitch of 10 fC at a carry of the binary cells, a
* phase step of tens of ps at every code change.
xdumpbase dump nbias_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=22 $ about 210 uA, the DCO's base current, from the DAC line, which runs 9 % below the DCO line
xdumpdiode dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=10 $ the DCO's tuning diode
cdump dump vss 15f $ wire estimate, across the array

* UNARY CELLS, 32 LSB EACH
xt0 t0 itune dump nunary vdd vss dac_cell
xt1 t1 itune dump nunary vdd vss dac_cell
xt2 t2 itune dump nunary vdd vss dac_cell
xt3 t3 itune dump nunary vdd vss dac_cell
xt4 t4 itune dump nunary vdd vss dac_cell
xt5 t5 itune dump nunary vdd vss dac_cell
xt6 t6 itune dump nunary vdd vss dac_cell
xt7 t7 itune dump nunary vdd vss dac_cell
xt8 t8 itune dump nunary vdd vss dac_cell
xt9 t9 itune dump nunary vdd vss dac_cell
xt10 t10 itune dump nunary vdd vss dac_cell
xt11 t11 itune dump nunary vdd vss dac_cell
xt12 t12 itune dump nunary vdd vss dac_cell
xt13 t13 itune dump nunary vdd vss dac_cell
xt14 t14 itune dump nunary vdd vss dac_cell
xt15 t15 itune dump nunary vdd vss dac_cell
xt16 t16 itune dump nunary vdd vss dac_cell
xt17 t17 itune dump nunary vdd vss dac_cell
xt18 t18 itune dump nunary vdd vss dac_cell
xt19 t19 itune dump nunary vdd vss dac_cell
xt20 t20 itune dump nunary vdd vss dac_cell
xt21 t21 itune dump nunary vdd vss dac_cell
xt22 t22 itune dump nunary vdd vss dac_cell
xt23 t23 itune dump nunary vdd vss dac_cell
xt24 t24 itune dump nunary vdd vss dac_cell
xt25 t25 itune dump nunary vdd vss dac_cell
xt26 t26 itune dump nunary vdd vss dac_cell
xt27 t27 itune dump nunary vdd vss dac_cell
xt28 t28 itune dump nunary vdd vss dac_cell
xt29 t29 itune dump nunary vdd vss dac_cell
xt30 t30 itune dump nunary vdd vss dac_cell
xt31 t31 itune dump nunary vdd vss dac_cell
xt32 t32 itune dump nunary vdd vss dac_cell
xt33 t33 itune dump nunary vdd vss dac_cell
xt34 t34 itune dump nunary vdd vss dac_cell
xt35 t35 itune dump nunary vdd vss dac_cell
xt36 t36 itune dump nunary vdd vss dac_cell
xt37 t37 itune dump nunary vdd vss dac_cell
xt38 t38 itune dump nunary vdd vss dac_cell
xt39 t39 itune dump nunary vdd vss dac_cell
xt40 t40 itune dump nunary vdd vss dac_cell
xt41 t41 itune dump nunary vdd vss dac_cell
xt42 t42 itune dump nunary vdd vss dac_cell
xt43 t43 itune dump nunary vdd vss dac_cell
xt44 t44 itune dump nunary vdd vss dac_cell
xt45 t45 itune dump nunary vdd vss dac_cell
xt46 t46 itune dump nunary vdd vss dac_cell
xt47 t47 itune dump nunary vdd vss dac_cell
xt48 t48 itune dump nunary vdd vss dac_cell
xt49 t49 itune dump nunary vdd vss dac_cell
xt50 t50 itune dump nunary vdd vss dac_cell
xt51 t51 itune dump nunary vdd vss dac_cell
xt52 t52 itune dump nunary vdd vss dac_cell
xt53 t53 itune dump nunary vdd vss dac_cell
xt54 t54 itune dump nunary vdd vss dac_cell
xt55 t55 itune dump nunary vdd vss dac_cell
xt56 t56 itune dump nunary vdd vss dac_cell
xt57 t57 itune dump nunary vdd vss dac_cell
xt58 t58 itune dump nunary vdd vss dac_cell
xt59 t59 itune dump nunary vdd vss dac_cell
xt60 t60 itune dump nunary vdd vss dac_cell
xt61 t61 itune dump nunary vdd vss dac_cell
xt62 t62 itune dump nunary vdd vss dac_cell

* BINARY CELLS, 1 TO 16 LSB
xd0 d0 itune dump nbinary vdd vss dac_cell weight=1
xd1 d1 itune dump nbinary vdd vss dac_cell weight=2
xd2 d2 itune dump nbinary vdd vss dac_cell weight=4
xd3 d3 itune dump nbinary vdd vss dac_cell weight=8
xd4 d4 itune dump nbinary vdd vss dac_cell weight=16

.ends dac
