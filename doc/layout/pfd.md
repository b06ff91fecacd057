# pfd layout

The phase-frequency detector and its cal muxes are drawn by layout/pfd.tcl from the kit's device
generators, one single-finger device for every transistor of the schematic. The cell is 27.4 × 32.6 um
(906 um² in the sign-off figure) inside its own p+ guard ring.

## Floorplan

- The cell is three rows of device columns at a 1.2 um pitch. A column is a pfet above an nfet with one
  poly gate, and every row has its vss rail over a p+ tap strip and its vdd rail over an n+ tap strip.
- The bottom row is the fb path: the fb mux (three NAND2 gates), the edge cell xdn, the reset tap xtapdn
  and the output driver xdrvdn. The top row is the ref path with the same gates in the same places, drawn
  upside down, so the two paths are mirror images about the middle of the cell.
- The middle row holds the shared gates: the cal inverter, the dummy mux, the hold inverter, xbotha and
  xbothb side by side, and the reset NAND (xrstp, xrstph, xrstn, xrstnh) at the right.
- ref, fb, cal and hold enter on the left edge on metal3. up and upb (top) and dn and dnb (bottom) leave on
  the right edge on metal3, so the gm cells can sit to the right of the cell.
- Metal1 stays inside the gates. Every other connection rises from a via1 pin on metal2 to a metal3 track
  of its net, and metal2 trunks in the gaps between gates join the rows: ref, fb, cal and calb on the left,
  rst between the muxes and the edge cells, setup and setdn between the taps and the drivers.
- The edge cell's output (yup, ydn) reaches the tap's gate on metal1 and the driver's first gate by a 2 um
  metal2 jump, because it times the reset.

## Matching

- Each net of the ref path has the same wiring as its fb twin, mirrored. The fb trunk runs 4 um past its
  last track, because the ref trunk spans both path rows and would otherwise give ref the larger load.
- The extracted wiring of the sign-off run below, summed over every capacitor on the net (to ground and
  to other nets), is:

| Net pair | ref side (fF) | fb side (fF) | Schematic estimate (fF) |
|---|---|---|---|
| ref / fb | 9.37 | 9.24 | none |
| refm / fbm | 3.89 | 3.89 | 2 |
| yup / ydn | 4.11 | 4.10 | 1 |
| setup / setdn | 7.04 | 7.12 | none |
| up / dn | 2.98 | 2.98 | none |
| upb / dnb | 2.59 | 2.59 | none |

- rst carries 9.95 fF against its estimate of 3 fF, because its trunk runs from the middle row to both edge
  cells, about 10 um each way. The dummy mux output has 1.88 fF against 2 fF.
- The extracted loads are above the schematic's estimates on refm, fbm, yup, ydn and rst. The detector
  bench has not been run with this extraction.

## Wells and guard ring

- Each row has one n-well over its pfets, tied to vdd by the n+ tap strip under its vdd rail. The middle
  and top rows face each other with their vdd rails and share one well.
- Every nfet sits in the substrate, which the p+ tap strips under the vss rails tie to vss. The vss rails
  run into a p+ guard ring around the cell, which they tie to vss.
- The driver's pass gate has its nfet gate on vdd and its pfet gate on vss, through pins to the rails
  beside it.

## Verification

`nice -n 19 signoff run signoff/detector.toml --only drc,lvs,pex --out build/run/layout-pfd/signoff` gives
for pfd:

| Check | Result |
|---|---|
| drc | no violation (KLayout deck and Magic's full rules) |
| lvs | 88 devices and 10 ports match |
| pex | 184.9 fF and 0 resistors of wiring |

`signoff extract signoff/detector.toml pfd` writes build/extracted/pfd.spice from the same layout.
