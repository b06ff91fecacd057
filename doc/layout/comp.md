# comp layout

The StrongARM comparator is drawn by layout/comp.tcl from the kit's nfet and pfet generators, one
generator cell a device, each with a single gate contact. The cell is 24.65 × 14.95 um (369 um²) inside
its own p+ guard ring. Every device is flat in the top cell `comp`, so the schematic's comp_pair is
flattened by LVS and its nets appear as `xpair_*` in the extracted netlist.

## Devices

The input pair, its tail, the dummies and the latch nfets are low-Vt nfets (nfet_01v8_lvt). With the
input common mode at vdd/2, regular nfets have little overdrive at ss, 1.71 V, −40 °C, and the pair then
needs too long to pull the side and latch nodes down through their wiring.

| Device | Type | W (um) | Drawn as |
|---|---|---|---|
| xinp, xinn | nfet_01v8_lvt | 8 | two halves of 4 |
| xtail | nfet_01v8_lvt | 8 | two halves of 4 |
| xlnp, xlnn | nfet_01v8_lvt | 2 | one device |
| xlpp, xlpn | pfet_01v8 | 2 | one device |
| xckp | pfet_01v8 | 4 | two halves of 2 |
| xckn | nfet_01v8 | 2 | two halves of 1 |
| xop, xonp | pfet_01v8 | 1.26 | one device |
| xon, xonn | nfet_01v8 | 0.42 | one device |
| xrlp, xrln, xrsp, xrsn | pfet_01v8 | 0.84 | one device |

All lengths are 0.15 um. The dummies are 4 um, as the halves of the pair.

## Floorplan

- The nfets form one row above the bottom side of the guard ring and the pfets one row under an n+ tap
  strip, with a routing channel between the rows. Each drain and source is taken to second metal beside
  its device and each gate above or below it. Every net that joins the two rows runs on a third-metal
  track in the channel, and a terminal on vss or vdd gets a first-metal strap to its rail instead.
- The cell is the mirror image of itself about its axis, with each p net in the place of its n twin: latp,
  sidep and outp on the left, latn, siden and outn on the right. Only the input pair, which is A B B A, and
  the two twists in the channel break the mirror.
- A pfet stands above the nfet with the same x wherever it can, so that most shared columns carry the
  same net. The clock inverter's halves stand at the ends of the cell, one pfet over one nfet, so that clk
  and ck each join a half in one column. The side resets stand over the dummies. Where a column carries
  two nets, the nfet's track lies below the pfet's, and the script stops if two stubs of different nets in
  one column come within 0.55 um.
- inp, inn and tail join nfets only. They run on a second channel under the nfet row, so that the middle
  channel holds just the side nodes, ck and the latch nodes.
- outp and outn are joined in their own columns, where each output nfet lies under its pfet, and need
  no track.

The channel rows, from the nfet row up, in the script's coordinates (um from the axis and from the
ring's bottom side):

| Row (y) | Left half | Right half |
|---|---|---|
| 10.4 | latp | latn |
| 9.4 | latn | latp |
| 8.4 | ck | ck |
| 7.4 | sidep | siden |
| 6.5 | siden, pair drain only | sidep, pair drain only |
| 2.9 | tail | tail |
| 2.2 | inp | inp |
| 1.5 | inn | inn |
| 0.8 | tail | tail |
| 0.1 | clk | clk |

| Port | Layer | Label in the cell's coordinates (um) |
|---|---|---|
| inp | metal3 | track at y = 2.45, x = 12.25 |
| inn | metal3 | track at y = 1.75, x = 12.25 |
| clk | metal3 | track at y = 0.35 along the bottom, x = 12.25 |
| outp | metal2 | column at x = 3.95, y = 7.6 |
| outn | metal2 | column at x = 20.55, y = 7.6 |
| vdd | metal1 | n+ tap strip at y = 13.35 |
| vss | metal1 | guard ring |

## Matching

- The input pair is one row A B B A about the cell's axis. xinp and xinn are each drawn as two halves of
  4 um, which LVS merges into the schematic's 8 um. A dummy of the same size stands at each end of the
  row, and the tail's two 4 um halves stand beyond the dummies. Each half of the pair has its drains on
  the inside, so sidep and siden face each other and both tails face the dummy or the other half.
- The latch and reset devices, the output inverters and the halves of the clock inverter (nfet 2 × 1
  um, pfet 2 × 2 um) sit in mirror image about the axis, so xlnp and xlnn, xlpp and xlpn, xrlp and xrln,
  and xrsp and xrsn each have the same surroundings.
- Each latch node must reach the cross-coupled gates on the other half. latp runs at y = 10.4 over the
  left half and at 9.4 over the right half, latn the other way round, and the two change rows in a twist
  near the axis. The side nodes do the same at 7.4 and 6.5, where the row at 6.5 only joins the pair's
  drains on the far half. So every track and stub of a p net has the mirror image of its n twin.
- In a twist one net turns between the rows in a third-metal column and the other passes under it in
  second metal. The twists sit 0.32 um off the axis, so that the rows next to ck (7.4 and 9.4) are exact
  mirror images, and both bridged nets are n nets (latn and siden), so that the coupling between the
  two bridges falls between latn and siden and not across the pairs.
- ck runs between the side nodes and the latch nodes. clk stays at the bottom and in the end columns,
  away from the latch and the side nodes.
- In an A B B A row the outer drain of each half is always sidep. The reset drains therefore reach down
  in second metal beside the pair (x = ±3.5), so that the pair's outer drain columns face a side node on
  both sides and not the ck columns of the tail.
- inp and inn run between two tracks of tail on tracks of the same length, and the gate stubs of both
  start under the upper tail track.
- The dummies have gate, drain and source strapped to vss, and LVS drops them.

Magic's extraction (`make extract`, which runs `signoff extract -D simulated= signoff/detector.toml` and
layout/merge.py, coupling capacitances summed per net) gives this wiring:

| Net | Wiring (fF) | Twin | Wiring (fF) |
|---|---|---|---|
| latp | 8.75 | latn | 8.83 |
| sidep | 7.09 | siden | 7.16 |
| inp | 2.29 | inn | 2.30 |
| outp | 1.96 | outn | 1.96 |
| tail | 11.73 | | |
| ck | 11.06 | clk | 6.90 |

Of the latch nodes' wiring, 2.30 fF lies between latp and latn, and 1.49 fF of the side nodes' lies
between sidep and siden. The couplings of the two sides, from the same extraction, are:

| p side | fF | n side | fF |
|---|---|---|---|
| ck–latp | 1.584 | ck–latn | 1.576 |
| ck–sidep | 1.007 | ck–siden | 0.999 |
| clk–latp | 0.023 | clk–latn | 0.023 |
| clk–sidep | 0.028 | clk–siden | 0.028 |
| latp–sidep | 0.590 | latn–siden | 0.625 |
| latp–siden | 0.321 | latn–sidep | 0.341 |
| sidep–tail | 1.713 | siden–tail | 1.749 |
| latp–vss | 1.235 | latn–vss | 1.242 |
| latp–vdd | 1.545 | latn–vdd | 1.563 |
| sidep–vss | 1.055 | siden–vss | 1.068 |
| outp–sidep | 0.321 | outn–siden | 0.321 |
| latp–outn | 0.121 | latn–outp | 0.121 |
| inp–tail | 0.858 | inn–tail | 0.850 |
| inp–vss | 0.509 | inn–vss | 0.516 |
| clk–inp | 0.001 | clk–inn | 0.002 |

The rest of the differences come from the twists and the A B B A row. The bridged nets carry more
second metal, which gives latn and siden a little more to vss, and the two bridges couple latn to siden.

The systematic offset was measured with an ngspice deck that is not kept in the repository. It holds nine
copies of the comparator, each with its retiming flop, clock buffers and loads as in the transient of
bench/comp.py, with the inputs on ideal sources at 0.9 V ± v/2. One transient decides all nine, and three
rounds narrow the interval where the decision changes to 4 µV or less. At tt:

| Netlist | Input where outp starts to win (mV) |
|---|---|
| analog/comp.spice | −0.001 |
| this extraction | +0.086 (first decision), +0.039 (second) |
| the same extraction, inputs on 250 fF capacitors as in bench/comp.py | +0.076 |

The deck's transient runs on the tt models with the retiming flop's extraction of the same `make extract`.

## Wells and guard ring

- A p+ ring with first metal over it surrounds the cell and carries vss. The nfets' vss terminals and the
  dummies are strapped to its bottom side.
- All pfets share one n-well. Its n+ tap strip is tied to vdd and is also the pfets' source rail, so every
  pfet source is wired in metal. The n-well keeps 0.5 um from the ring's top side and from its sides.

## Verification

`nice -n 10 signoff run signoff/detector.toml --only drc,lvs,pex` gives for comp:

| Check | Result |
|---|---|
| drc | no violation (KLayout deck and Magic's full rules) |
| lvs | 17 devices and 7 ports match, 368.52 um² |
| pex | 59.12 fF and 0 resistors of wiring |

`signoff sim -j 2 signoff/ligclk.toml comp --corner tt`, `--corner slow` and `--corner fast` on this
extraction give:

| Figure | tt | tt, −40 °C | slow | slow, −40 °C | fast | Row |
|---|---|---|---|---|---|---|
| comp_decision_ps | 363.1 | 378.2 | 499.2 | 613.8 | 266.6 | at most 1000, met |
| comp_kick_fc | 0.401 | 0.336 | 0.538 | 0.403 | 0.316 | ±2, met |
| comp_noise_uv | 455.8 | 369.1 | 537.9 | 315.3 | 465.6 | at most 2000, met |
| retime_b_margin_ns | 8.645 | 8.652 | 8.187 | 8.153 | 8.982 | at least 8, met |

The retiming flop captures every decision in these runs. The fast corner is at −40 °C already, so its
second run repeats the first.
