# gm layout

The transconductor cell is drawn by layout/gm.tcl from the kit's device generators. The cell is
57.5 × 47.8 um (2746 um²) inside its own p+ guard ring, and the detector uses it twice.

## Floorplan

- The pfet mirror (xpd0 to xpd3 and xpsrc, 84 units of w = 4, l = 1) fills the top, the nfet mirror (xnd0 to
  xnd3 and xnsnk, 82 units of w = 2, l = 1) the bottom. Each is three rows of unit fingers in one tap ring.
- The band between them holds, from left to right, the pgate range switches, xpfeed, the steering pfets,
  the steering nfets, the ngate range switches and the xnfeed and xntrim pfets. xrdu and xrdd stand side by
  side on the right edge.
- The mirror nets leave each row on tracks over the diffusion and climb to third-metal buses, the pfet
  mirror's on the left and the nfet mirror's on the right. The drain tracks are second metal. ptail and ntail
  run on third metal, apart from the drain tracks, and their buses are the innermost ones, so they cross the
  band to the steering pairs without meeting another bus.
- r1 and r0 are first-metal lines below and above the band. Every short-gate switch strip has r1 on its lower
  gate contacts and r0 on its upper ones.

## Matching

- The fingers are paired on a shared drain, so a pair is the unit of placement. The rows are in point symmetry
  about the centre of the middle row: the top row is the bottom row reversed, and the middle row is symmetric
  in itself. Every device of a mirror therefore has its centroid at the array centre.
- The pattern of each outer row, in pairs, is 3 3 S 3 2 3 S 3 3 2 3 S 3 3 (3 for xpd3 or xnd3, 2 for xpd2 or
  xnd2, S for xpsrc or xnsnk).
- The two-unit devices are single fingers. The middle row is broken at two places the same distance either
  side of the centre, and each break has the diode (xpd0, xnd0) on its outer side and xpd1 or xnd1 on its
  inner side, so both devices are centred and see a diffusion end alike. The diode's drain runs up into the
  gate bar.
- xnsnk has an odd number of pairs (9), so one of them sits at the centre of the nfet middle row.
- Every row ends in dummies. The pfet outer rows have two at each end, so that they reach as far as the
  middle row with its two breaks, and the other rows have one. A dummy's gate, source and drain are on the
  rail (vdd or vss), so LVS drops it.
- The steering pfets and nfets are each one two-finger strip on a shared tail diffusion.

## Wells and guard ring

- The pfet mirror's n-well has an n+ ring on vdd, which also collects the source bars of its rows.
- xpout and xpdum sit in an n-well of their own, whose n+ ring is tied to ptail on the left side, next to the
  shared source. xnfeed and xntrim have a third n-well with its own n+ ring on vdd.
- The nfet mirror has a p+ ring on vss, which takes its source bars and xpfeed's sources.
- A p+ ring on vss with first metal over it surrounds the cell.

## Wiring load

The extraction gives these node loads in the sign-off run below, against the schematic's estimates.

| Node | Extracted (fF) | Estimate in the schematic (fF) |
|---|---|---|
| pgate | 109.4 | 5 |
| ngate | 81.1 | 5 |
| ptail | 43.4 | 2 |
| ntail | 24.8 | 2 |
| dummy | 8.3 | 2 |
| outp | 2.6 | |
| outn | 0.9 | |

The tail fingers are spread over the whole array, so the tail tracks cross every row. With the tails on
second metal beside the drain tracks, ptail came to 53.9 fF and ntail to 39.6 fF, mostly coupling to pd3,
pd2, nd3 and nd2. On third metal most of what is left is coupling to the gates under the tracks (13.2 fF
from ptail to pgate, 8.7 fF from ntail to ngate) and to the rails.

## Verification

`nice -n 19 signoff run signoff/detector.toml --only drc,lvs,pex` gives for gm:

| Check | Result |
|---|---|
| drc | no violation (KLayout deck and Magic's full rules) |
| lvs | 29 devices and 11 ports match, the dummies dropped |
| pex | 449.8 fF and 0 resistors of wiring |

`signoff extract signoff/detector.toml gm` writes the extracted netlist to build/extracted/gm.spice.
