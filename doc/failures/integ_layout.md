# integ layout failures

## Open gates and drains after dropping the lower gate contact

- Seen: Magic's extraction left the load and dummy gates and the sense drains on nets of their own.
- Cause: without its lower gate contact (botc 0) the generator centres the cell on what remains, so the
  diffusion moves 0.155 um (nfet) or 0.18 um (pfet) below the origin and the diode ties missed the drains.
  The sense drains' vias had also been placed at the wrong column.
- Fix: the script places each transistor by its diffusion centre and adds that offset, and the vias sit on
  the drain columns at the unit's x plus l/2 + 0.145 um.

## Metal area of an unused gate contact

- Seen: met1.6 (first metal under 0.083 um²) at the lower gate contacts of the clamp nfets.
- Cause: a 0.15 um gate's contact pad is 0.29 × 0.23 um, and nothing was joined to the lower one.
- Fix: every transistor of the cell is drawn with its upper gate contact only.

## vdd rail too near the capacitors

- Seen: capm.11 and capm.2b_a where the third-metal vdd rail passed 0.6 um below xcn.
- Cause: unrelated third metal must keep 1.2 um from a MIM bottom plate and 1.34 um from the capacitor.
- Fix: the rail was moved down to y = 9.8 um.

## Tap contacts without end overlap

- Seen: licon.7 on the clamp taps and the loads' n-tap row.
- Cause: the tap diffusion ended with its contact.
- Fix: the tap diffusion runs 0.12 um past each end of its contact.
