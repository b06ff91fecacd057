# fbdac layout failures

## Pfet diode ties short of their drains

- Seen: Magic's extraction left the drains of the pfet diode units and the gates of the pfet dummies on
  nets of their own, and met1.2 (first-metal spacing) flagged 0.02 um gaps under every pfet.
- Cause: with the gate contact below, the drain column starts 0.32 um above the contact's centre, and the
  tie from the contact stopped 0.3 um above it.
- Fix: the ties run 0.42 um from the contact's centre towards the diffusion, in both rows.

## Switch gate straps against the drain columns

- Seen: met1.2 at the steering switches, between the s and sb straps and the switches' source and drain
  columns.
- Cause: the straps were drawn as wires, whose ends reach half a width past their end points, so they ran
  past the gate contacts into the columns.
- Fix: each strap is a rectangle from one gate contact to the other.
