# pfd layout

The phase-frequency detector and its cal muxes are drawn by layout/pfd.tcl from the kit's device
generators, one single-finger device for every transistor of the schematic. The cell is 27.4 × 32.6 um
(906 um² in the sign-off figure) inside its own p+ guard ring.

## Floorplan

- The cell is three rows of device columns at a 1.2 um pitch. A column is a pfet above an nfet with one
  poly gate, and every row has its vss rail over a p+ tap strip and its vdd rail over an n+ tap strip.
- The bottom row is the fb path: the select chain from cal (two inverters), the fb mux's two pass gates
  and two buffer inverters, the edge cell xdn, the reset tap xtapdn and the output driver xdrvdn. The top
  row is the ref path with the same gates in the same places, drawn upside down, so the two paths are
  mirror images about the middle of the cell. Its select chain starts from vss, which a pin on the rail
  beside it gives.
- A pass gate is one column with two gates: the nfet's gate contact on top of it, the pfet's below it, and
  a metal1 line on each side joining the two diffusions. The nfet gates reach their select nets from below
  the row's devices and the pfet gates from above them, because the two pass gates of a mux take the
  select nets in opposite order.
- The middle row holds the shared gates: the hold inverter, xbotha and xbothb side by side, and the reset
  NAND (xrstp, xrstph, xrstn, xrstnh) at the right.
- ref, fb, cal and hold enter on the left edge on metal3. up and upb (top) and dn and dnb (bottom) leave on
  the right edge on metal3, so the gm cells can sit to the right of the cell.
- Metal1 stays inside the gates. Every other connection rises from a via1 pin on metal2 to a metal3 track
  of its net, and metal2 trunks in the gaps between gates join the rows: ref and fb on the left, rst
  between the muxes and the edge cells, setup and setdn between the taps and the drivers. cal stays in the
  bottom row.
- The pass node of each mux (between its pass gates and the first buffer) runs on metal2 below the input
  tracks, clear of the unselected input's wiring.
- The edge cell's output (yup, ydn) reaches the tap's gate on metal1 and the driver's first gate by a 2 um
  metal2 jump, because it times the reset.

## Matching

- Each net of the ref path has the same wiring as its fb twin, mirrored. ref and fb each feed a pass gate
  in both path rows, so their trunks span the same rows.
- The extracted wiring of the sign-off run below, summed over every capacitor on the net (to ground and
  to other nets), is:

| Net pair | ref side (fF) | fb side (fF) |
|---|---|---|
| ref / fb | 10.22 | 9.55 |
| pass node x | 4.66 | 4.64 |
| buffer node xb | 3.43 | 3.43 |
| refm / fbm | 3.49 | 3.50 |
| yup / ydn | 4.11 | 4.10 |
| setup / setdn | 7.04 | 7.12 |
| up / dn | 2.98 | 2.98 |
| upb / dnb | 2.59 | 2.59 |
| select nets on / calb | 5.66 | 5.72 |
| select nets onb / calp | 4.85 | 4.75 |

- ref carries 0.67 fF more than fb, because its track in the fb row runs to the second pass gate.
- The unselected input couples 1.12 fF into each pass node (fb into the ref mux's, ref into the fb mux's),
  mostly across the pass gate's own two diffusion lines. Its edges kick the pass node, which raises the
  detector's gain near zero phase error (doc/failures/pfd.md).
- rst carries 9.52 fF, because its trunk runs from the middle row to both edge cells, about 10 um each way.

## Wells and guard ring

- Each row has one n-well over its pfets, tied to vdd by the n+ tap strip under its vdd rail. The middle
  and top rows face each other with their vdd rails and share one well.
- Every nfet sits in the substrate, which the p+ tap strips under the vss rails tie to vss. The vss rails
  run into a p+ guard ring around the cell, which they tie to vss.
- The driver's pass gate has its nfet gate on vdd and its pfet gate on vss, through pins to the rails
  beside it.

## Verification

`make extract` and `nice -n 10 signoff run signoff/detector.toml -j 2 --out build/cal-detector` give for
pfd:

| Check | Result |
|---|---|
| drc | no violation (KLayout deck and Magic's full rules) |
| lvs | 74 devices and 10 ports match |
| pex | 170.2 fF and 0 resistors of wiring |

`signoff extract signoff/detector.toml pfd` writes build/extracted/pfd.spice from the same layout.
