# fbdac layout

The feedback source is drawn by layout/fbdac.tcl from the kit's device generators. The cell is 70.4 × 11.2 um
(790 um²) inside its own p+ guard ring.

## Floorplan

- The sink's nfets form the lower row and the source's pfets the upper row, 34 units each at a pitch of
  1.9 um. From the left, each row holds the five feed units (xpfeed below, xnfeed above), a dummy, the 27
  mirror units and a dummy. The steering switches sit at the right end, pfets above nfets.
- The feed units are 2.03 and 4.06 µm wide and 0.96 µm long against the mirror units' 2 and 4 µm by 1 µm.
  Their length sets the feedback charge, because a wider unit breaks the row's metal1 spacing at this pitch.
- The nfet gate contacts face up and the pfet gate contacts face down, so both gate buses run in the channel
  between the rows: ng and nbias on the lower track, pg and pbias on the upper one. Each feed group's drains
  cross to the other row's bus on second metal just right of the feed units.
- Sources sit on the left column of every unit. The nfet sources drop to the guard ring (vss), the pfet
  sources rise to the n-tap row (vdd) along the top of the n-well.
- The stack nets (p1 to p3, n1 to n3) and the tails run on second metal along their own rows. ptail and
  ntail reach a bridge between the two switch sources of their polarity, and intp and intn leave the
  switch drains on second metal. s and sb run on first metal between the gates of their switches.

## Matching

- In each mirror the 27 units are the 23 diode units and the four stack units, and the stack units sit at
  mirror positions 4, 10, 16 and 22 (counting from 0). Their centroid is position 13, the middle of the
  array, which is also the centroid of the diode units.
- A dummy closes each end of the mirror array in both rows. Dummies have gate, source and drain on their own
  rail (vss for the nfets, vdd for the pfets).
- Source and sink are drawn alike, so their mirrors see the same pattern.

## Wells and guard ring

- All pfets, the steering pfets included, share one n-well with an n-tap row on vdd.
- A p+ ring with first metal over it surrounds the cell and carries vss.

## Verification

`signoff run signoff/detector.toml --only drc,lvs,pex` gives for fbdac:

| Check | Result |
|---|---|
| drc | no violation (KLayout deck and Magic's full rules) |
| lvs | 16 devices and 8 ports match |
| pex | 152.7 fF and 0 resistors of wiring |
