# integ layout

The integrator is drawn by layout/integ.tcl from the kit's device generators. The cell is 43.2 × 23.5 um
(1016 um²) inside its own p+ guard ring.

## Floorplan

- The top row holds xcp, the clamp block and xcn. The two capacitors are mirror images about the middle of
  the cell, so each has the clamp block on its inner side, its bottom-plate contact on its outer side and
  the same distance to the guard ring.
- The bottom row holds the resistors on the left, the common-mode sense pair in the middle and the pfet
  loads on the right.
- intp and intn leave the top plates on fourth metal towards the middle of the cell and come down to the
  sense gates there. Along the left, right and bottom edges only vss, vdd and cmfb run, so the PFD outputs
  and b can be routed past those edges. The capacitors' bottom plates (vss) lie under the top plates and
  between them and the side edges.
- A wire on third metal or below that crosses a capacitor sees only its bottom plate, but one on fifth
  metal would couple to a top plate, so the PFD outputs and b must not cross the capacitors on fifth metal.

## Matching

- The capacitors' plate leads have the same length, and the extraction gives intp 13.8 fF and intn 13.7 fF
  of wiring to vss in the sign-off run below.
- The sense pair is one row in the order dummy, xsbr, xsap, xsan, xsbr, dummy, so that sides a and b share
  a centroid. The loads are a row of dummy, xlb, xla, xla, xlb, dummy in one n-well.
- xrtop and xrbot are each four bars of l = 13.5 in series, side by side in one array, and xrtail is three
  bars of l = 7. LVS merges the series bars.
- Dummies have gate, source and drain on their own rail (vss for the nfets, vdd for the pfets).

## Wells and guard ring

- The clamp nfets share one deep n-well. Its n-well ring and a middle n-well strip leave two isolated p-wells,
  one with xclp and a p+ tap tied to intp, the other with xcln and a tap tied to intn. The n-well ring is
  tied to vdd.
- The deep n-well keeps 4.5 um from the loads' n-well.
- A p+ ring with first metal over it surrounds the cell and carries vss. The loads' n-well has its own n+ tap
  row on vdd.
- The vdd rail on third metal stays 1.2 um from the capacitors' bottom plates.

## Verification

`signoff run signoff/detector.toml --only drc,lvs,pex` gives for integ:

| Check | Result |
|---|---|
| drc | no violation (KLayout deck and Magic's full rules) |
| lvs | 12 devices and 5 ports match |
| pex | 94.38 fF and 0 resistors of wiring |
