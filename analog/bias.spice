.subckt bias fast nbias pbias nbias_dco nbias_dac vdd vss vss_dco

* BETA MULTIPLIER
xm1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit nfet, so ncore is a unit gate voltage
xm2 pcore ncore nres vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4  $ K = 4 against xm1
xm3 ncore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit pfet
xm4 pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit pfet
xrcore nres vss vss sky130_fd_pr__res_high_po w=1.41 l=37.6  $ 8.9 kohm for 10 uA at tt, wide for matching
ccore_n ncore vss 2f  $ wire estimate
ccore_p pcore vss 2f  $ wire estimate
ccore_r nres vss 2f  $ wire estimate

* START-UP
* The pull-up is always on and costs about 1 uA. Once the core conducts, xms2 holds kick near vss
* and xms3 is off.
xms1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, 1 uA, as l=20 fails the model check at ss
xms2 kick ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ outpulls xms1 tenfold
xms3 pcore kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ kick into the pfet diode
cstart kick vss 2f  $ wire estimate

* NBIAS AND PBIAS
xmn1 nbias pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit copy
xmn2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit diode
xmp1 pbias ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit copy
xmp2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit diode

* THRESHOLD REFERENCE
* xt5 holds the resistor at the gate voltage of xt1, so the resistor current is about vth / 56 kohm and falls
* with temperature. xt1 runs near weak inversion on a copy of the beta multiplier's current, so it needs no
* start-up of its own. The loop has 60 dB of gain and poles near 20 MHz at tdrain and tmirror. It rang with
* a plain capacitor on either node, so it is compensated by a Miller capacitor across xt1 with a nulling
* resistor (about 90 degrees of phase margin and 17 dB of gain margin from ss cold to ff hot, in an ac test of the
* loop outside the benches).
xt1 tdrain tgate vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ wide for a low gate voltage, leaves headroom at ss cold
xt2 tdrain pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit copy, 10 uA into xt1
xt3 tmirror tdrain vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ loop gain stage
xt4 tmirror tmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit pfet diode
xt5 tgate tmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit copy into the resistor
xrt tgate vss vss sky130_fd_pr__res_high_po w=1 l=175  $ 56 kohm for 10 uA at tt
xcm tgate tzero sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=3  $ Miller, 3.8 pF
xrz tzero tdrain vss sky130_fd_pr__res_high_po w=1 l=15.4  $ 5 kohm moves the Miller zero into the left half-plane
ctdrain tdrain vss 3f  $ wire estimate
ctmirror tmirror vss 5f  $ wire estimate, runs to both lines
ctgate tgate vss 2f  $ wire estimate
ctzero tzero vss 2f  $ wire estimate

* BYPASS DRIVE
* Each filter bypass is a transmission gate. The degenerated DCO diode puts its line near 1.2 V, where an
* nfet alone is off at ss, 1.71 V and -40 C, and the other lines take the same gate. Each pfet half sits in an n-well of its own on the diode node.
* With its body on vdd both halves were weak in mid-range while the line charged, and a degenerated DCO line
* ended the bias wait about 1 % low at that crossing.
xfast1 fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ local inverter for the pfet halves, twice the nfet for equal edges
xfast2 fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, it drives 20 um of gate
cfastb fastb vss 3f  $ wire estimate, to both lines

* NBIAS_DCO
* Both lines mix a beta copy, whose current rises with temperature, with copies of the threshold reference,
* which falls, in nearly the same ratio of drawn widths: 2.1/1.7 against 1.59 units on the DAC line, and
* 2.3/1.7 against 1.74 units, each taken twice, on the DCO line, which sets the ring's speed. The narrow copy carries about 0.36 of a unit at tt and
* 27 C, and its share falls with temperature, more at ss than at ff. The ring at ss wants less of the beta
* current and at ff more, so the share was set between them on the DCO bench's drift budget at the slow and
* fast corners. The ring's degenerated n-side mirror loses about a tenth of its ratio from -40 to 125 C, which
* a beta share five times the former one makes up at tt and in part at ff.
* xmd2 carries the same 0.3 V of degeneration as the DCO's base source, whose resistor is ten of its bars.
* The DCO line runs at twice the DAC line's current, because the degenerated diode sits near 1.2 V and
* the filter capacitor must slew there within the bias wait. At the DAC line's current the lines took
* 1242 ns at slow to settle within 1 % after a 10 ns supply ramp.
* Releasing fast moves each filtered line by the charge of its bypass, which the filter's own time constant
* of 13 to 14 us then restores. The pfet half of each gate is sized so that its charge about cancels the
* nfet's at the line's own level.
* The diodes and filter capacitors of both lines return to vss_dco, the ground of the ring's mirror and the
* DAC's cells, so that a bounce between vssa and vsso leaves those mirrors' gate-source voltage alone. The
* diodes and bypass switches sit in an isolated p-well on vss_dco, since with their body on vssa the body
* effect still passed about a quarter of the bounce to the ring current.
xmd1 ndco pcore vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=1.7 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 m=2  $ beta share of the mix, twice for the filter's slew
xmd4 ndco tmirror vdd vdd sky130_fd_pr__pfet_01v8 w=3.48 l=1 nf=1 ad=1.01 as=1.01 pd=7.54 ps=7.54 m=4  $ threshold share, four times for the filter's slew
xmd2 ndco ndco smd2 vss_dco sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8  $ eight unit diodes at half the unit current, on the ground of the mirror they copy into
xrmd2 smd2 vss_dco vss_dco sky130_fd_pr__res_high_po w=1 l=45 m=2  $ 7.5 kohm, 0.3 V, two bars of the DCO's base resistor
xrd1 ndco rd1 vss sky130_fd_pr__res_high_po w=0.35 l=220  $ 2.2 Mohm in ten bars for a corner near 12 kHz
xrd2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.35 l=220  $ same bar
xrd3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.35 l=220  $ same bar
xrd4 rd3 rd4 vss sky130_fd_pr__res_high_po w=0.35 l=220  $ same bar
xrd5 rd4 rd5 vss sky130_fd_pr__res_high_po w=0.35 l=220  $ same bar
xrd6 rd5 rd6 vss sky130_fd_pr__res_high_po w=0.35 l=220  $ same bar
xrd7 rd6 rd7 vss sky130_fd_pr__res_high_po w=0.35 l=220  $ same bar
xrd8 rd7 rd8 vss sky130_fd_pr__res_high_po w=0.35 l=220  $ same bar
xrd9 rd8 rd9 vss sky130_fd_pr__res_high_po w=0.35 l=220  $ same bar
xrd10 rd9 nbias_dco vss sky130_fd_pr__res_high_po w=0.35 l=220  $ same bar
xmd3 ndco fast nbias_dco vss_dco sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bypass, nfet half, carries the line while it is low
xmd5 ndco fastb nbias_dco ndco sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ bypass, pfet half, twice the nfet so that their charge cancels near 1.2 V
xcd nbias_dco vss_dco sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4  $ 5 pF, with the 1 pF load near 12 kHz
cdco ndco vss 2f  $ wire estimate
cnwell_dco ndco vss 10f  $ well estimate, n-well of xmd5 against the substrate
cwell_dco vss_dco vdd 20f  $ well estimate, isolated p-well of xmd2 and xmd3 against its deep n-well on vdd

* NBIAS_DAC
xma1 ndac pcore vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=1.7 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ beta share of the mix
xma4 ndac tmirror vdd vdd sky130_fd_pr__pfet_01v8 w=3.18 l=1 nf=1 ad=0.922 as=0.922 pd=6.94 ps=6.94 m=2  $ threshold share, twice for the filter's slew
xma2 ndac ndac vss_dco vss_dco sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2  $ two unit diodes, on the ground of the mirrors they copy into
xra1 ndac ra1 vss sky130_fd_pr__res_high_po w=0.35 l=220  $ 2.2 Mohm in ten bars for a corner near 11 kHz
xra2 ra1 ra2 vss sky130_fd_pr__res_high_po w=0.35 l=220  $ same bar
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po w=0.35 l=220  $ same bar
xra4 ra3 ra4 vss sky130_fd_pr__res_high_po w=0.35 l=220  $ same bar
xra5 ra4 ra5 vss sky130_fd_pr__res_high_po w=0.35 l=220  $ same bar
xra6 ra5 ra6 vss sky130_fd_pr__res_high_po w=0.35 l=220  $ same bar
xra7 ra6 ra7 vss sky130_fd_pr__res_high_po w=0.35 l=220  $ same bar
xra8 ra7 ra8 vss sky130_fd_pr__res_high_po w=0.35 l=220  $ same bar
xra9 ra8 ra9 vss sky130_fd_pr__res_high_po w=0.35 l=220  $ same bar
xra10 ra9 nbias_dac vss sky130_fd_pr__res_high_po w=0.35 l=220  $ same bar
xma3 ndac fast nbias_dac vss_dco sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bypass, nfet half, carries the line while it is low
xma5 ndac fastb nbias_dac ndac sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ bypass, pfet half, three times the nfet so that their charge cancels near 0.8 V
xca nbias_dac vss_dco sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=5  $ 6.3 pF, near 11 kHz with the DAC's own load of about 0.2 pF
cdac ndac vss 2f  $ wire estimate
cnwell_dac ndac vss 15f  $ well estimate, n-well of xma5 against the substrate
cwell_dac vss_dco vdd 20f  $ well estimate, isolated p-well of xma2 and xma3 against its deep n-well on vdd
cwell_deep vdd vss 40f  $ well estimate, both deep n-wells against the substrate

.ends bias
