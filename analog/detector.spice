.subckt detector ref fb cal hold r1 r0 b bb nbias pbias vdd vss

* PHASE TO CHARGE
xpfd ref fb cal hold up upb dn dnb vdd vss pfd
xgmup up upb r1 r0 intp intn cmfb nbias pbias vdd vss gm
xgmdn dn dnb r1 r0 intn intp cmfb nbias pbias vdd vss gm

* INTEGRATOR AND FEEDBACK
xint intp intn cmfb vdd vss integ
xfb b bb intp intn nbias pbias vdd vss fbdac

* QUANTISER
xcomp intp intn ref outp outn vdd vss comp
xret outp outn ref b bb vdd vss retime

* WIRE ESTIMATES
cwintp intp vss 15f $ wire estimate, integrator node across the block
cwintn intn vss 15f $ wire estimate, integrator node across the block
cwup up vss 5f $ wire estimate, pfd to gm switches
cwupb upb vss 5f $ wire estimate, pfd to gm switches
cwdn dn vss 5f $ wire estimate, pfd to gm switches
cwdnb dnb vss 5f $ wire estimate, pfd to gm switches
cwoutp outp vss 2f $ wire estimate, local
cwoutn outn vss 2f $ wire estimate, local
cwb b vss 5f $ wire estimate, retime to fbdac
cwbb bb vss 5f $ wire estimate, retime to fbdac
cwcmfb cmfb vss 10f $ wire estimate, integrator to both gm cells

* WELL ESTIMATES
* The integrator's clamp nfets sit in isolated p-wells at intp and intn, over deep n-well; the extraction
* gives no junction capacitance for that well.
cwellp intp vss 8f $ estimate, isolated p-well to deep n-well
cwelln intn vss 8f $ estimate, as cwellp
.ends detector
