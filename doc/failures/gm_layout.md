# gm layout failures

## li enclosure at the tap ring corners

- Seen: li.5 (li around a contact, 0.08 um on two adjacent edges) at the four corners of every tap ring, in
  both decks, on a trial cell drawn with the ring procedure.
- Cause: the ring's li was 0.27 um wide over a 0.17 um contact strip, which leaves 0.05 um on each side,
  and at a corner neither direction has the contact running on under the li.
- Fix: the ring's li is 0.33 um wide, 0.08 um past the contact on both sides.

## Rail under a short-gate strip

- Seen: on the same trial cell, the gate net of a two-finger pfet of l = 0.15 shorted to vdd.
- Cause: below l = 0.26 the generator alternates the gate contacts between the top and the bottom of the
  fingers, and the first-metal pad of a lower contact lay on the vdd bar drawn under the strip.
- Fix: short-gate strips get no rail under them. Their sources and drains leave through vias to second metal
  over the diffusion, and their gate lines run beyond the contacts (r1 below, r0 above).
