# Band search failures

## Divider wider than the preset needs

- Seen: band_search divided a 27-bit dividend by the count over 27 serial steps, with 27-bit quotient and
  dividend registers, where any quotient over 768 ends in cal_fail (design review, finding 26).
- Cause: the dividend `slope * |count - 128| * 128` was built at full width before the division.
- Fix: the product `slope * |count - 128|` (at most 225 · 255, 16 bits) is registered, and the dividend is
  that product shifted by 7. Its top 11 bits against the count give the overflow (a quotient of 4096 or more)
  in one compare, and 12 steps give the quotient. The division takes 13 edges instead of 27, which
  model/sequencer.py's BandSearch follows (DIVIDE). Counts are 9 bits, since the largest is 353 (1930 MHz / 14
  over 128 cycles).

## Band output from a mux

- Seen and cause: doc/failures/ligclk_logic.md (Outputs from a mux and a gate).
- Fix: band_search's band register takes the registers' band on a manual start, so band comes from a flop.
