# pfd layout failures

## Metal3 notch between vias on one track

- Seen: Magic's full rules gave four met3.2 errors (spacing under 0.3 um) where a pin of setup and its trunk
  met on one metal3 track 0.5 um apart.
- Cause: the tracks were 0.30 um tall and the via2 pads 0.34 um, so each pad stood 0.02 um proud of the
  track and the two pads left a narrow notch between them.
- Fix: the tracks are as tall as the via2 pads (0.34 um).

## Metal3 islands on the vdd trunk

- Seen: nine met3.6 errors (area under 0.24 um²) on the left edge, one group in each row.
- Cause: vdd joined the rows through a metal3 track in each row whose only vias were the trunk's, so each
  track was a single via2 pad.
- Fix: the vdd trunk is one metal2 strap over the rails' via1 pins, with no metal3.

## Metal2 notch in the edge cell's output jump

- Seen: met2.2 errors (spacing under 0.14 um) beside the driver's first gate in both path rows after yup and ydn were moved
  off their metal3 tracks.
- Cause: the metal2 jump ran 0.07 um beside the gate's via1 pad instead of over it.
- Fix: the jump runs at the height of the pad, so the two merge.
