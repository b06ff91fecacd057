# Lock detector failures

## Sliding window

- Seen: lock_detect kept the last 32 bits in a shift register and counted its ones and its runs of 12 with
  combinational logic across the window on every edge, about 40 flops and a 32-input adder that toggled in
  tracking (design review, finding 26).
- Cause: the window slid by one bit an edge, so lock could be judged on any edge.
- Fix: the detector counts blocks of 32 samples. It registers b, counts the ones of the block, the run of
  equal bits (held at 32) and whether a run of 12 has ended in the block. At the block's last sample it
  asserts lock when the error sum is within ±4 (±1/8 of the density) and no run of 12 was seen, and it drops
  lock on any edge where the run reaches 32. The first judgement comes on the same edge as before, 32
  samples after the enable, so a loop that locks in its first window locks on the same edge. Later
  judgements come only at block ends. model/logic.py's LockDetect follows it, and tests/test_model_logic.py
  compares both on random streams with random enables and clears.
