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

## Large trimmed offset never locked

- Seen: a slow-corner mismatch sample of the extracted detector, with the bias block, the receiver, the
  pads and fb through its own pad and receiver, read an untrimmed static error of about +47 ps and a trimmed
  offset o = −218. At its equilibrium
  density of (1 + o/256)/2 = 0.074 the bit idles as one 1 in 13 or 14, with runs of 12 and 13 zeros. Every
  32-bit block then held a run of 12, so lock was never asserted, the sequencer stayed in acquisition and the
  tracking gear was never used. The model (the RTL's twin) at the logic bench's slow parameters showed the
  same from |o| = 218 up, and its acquisition cycled between the m = 2 gear and acquisition with the phase
  error reaching 64 to 71 ps. The logic bench with o = ±218 at slow gave no lock at −218 and a lock at +218
  that left 25 ps rms of tracking error.
- Cause: the lock detector turned down any block with 12 equal bits, and the sequencer sent acquisition back
  to m = 2 on 16, whatever the trimmed offset. A first-order modulator at density d idles in runs of about
  1/d − 1 of its majority bit, which reach 12 for |o| above about 213. The trim gave o up to ±256, and past
  about 224 a block of majority bits alone passes the density test, so neither test could tell the idle
  pattern from a saturated detector there. At such offsets the modulator also idles within a few ps of
  saturation on the side of its majority bit, where noise drives it into saturation.
- Fix:
  - Every run of equal bits is weighed by the trimmed error of its bit, 256 − o for a 1 and 256 + o for a 0
    in 1/256 units. Lock is turned down by a run worth 12 LSB and lost on a run worth 32 LSB, and
    acquisition goes back to m = 2 on a run worth 16 LSB. At o = 0 these are the old 12, 32 and 16 bits.
  - The trim holds o within ±192 (3/4 of t_lsb). A block of 32 majority bits then misses the density test
    by a whole LSB, and the modulator idles a quarter of its range from saturation. The rest of a larger
    offset stays as static error, a quarter of t_lsb at most (13.4 ps at slow), inside the specification's
    25 ps.
- We chose the limit from scratch runs of the model's `sequencer.run`, noiseless and noisy, at the logic
  bench's slow parameters (four seeds, the last 300 cycles of a 1400-cycle cold start at N = 16). These
  scripts are not kept. The rms phase error with noise grows with |o|:

  | Offset before the trim (1/256 of t_lsb) | 0 | 147 | 181 | ±218 | ±256 |
  |---|---|---|---|---|---|
  | o in use, limit 192 | 0 | 147 | 181 | ±192 | ±192 |
  | rms phase error, noiseless (ps) | 4.4 | 3.9 | 4.3 | 6.7 | 13.0 |
  | rms phase error with noise (ps) | 9.7 | 11.0 | 12.3 | 13.0 and 13.5 | 17.3 and 17.5 |

  With a limit of 208 the ±218 cases read 15.2 and 15.8 ps with noise, over the logic bench's 15 ps check,
  which is why the limit is 192. The noiseless rms at ±218 and ±256 is mostly the static error that the
  limit leaves (4.9 and 12.2 ps of mean).
- Runs after the fix, scratch runs of the model with the new logic: cold starts over N = 14, 16, 18, four
  release phases and seven DCO offsets at the logic bench's tt, slow and fast parameters, with static
  offsets of ±218/256 and ±1 t_lsb, all locked by cycle 686 and settled within 30 ps by cycle 691. tests/test_model_sequence.py
  (OffsetRange) runs offsets from −256 to 256 at the typical parameters. The logic bench's rows
  `lock_offset_slow_low` and `lock_offset_slow_high` (o = −218 and +218 before the trim, at slow) read lock
  at cycles 666 and 673 with 12.0 and 13.2 ps rms of tracking error, where the old logic gave no lock and
  lock at 675.
- On transistors, the sign-off's ten slow-corner samples of our detector bench read o from −135 to +11
  (design-time `signoff sim signoff/ligclk.toml detector --corner slow --samples 10`). The sample at −135
  was held at its trimmed equilibrium for 100 cycles by `bench/detector.py --hold`, a second ngspice session
  that replays the first one's runs and is checked to draw the same sample (equal trim bits, o and
  integrator levels within 10 µV). It idled as one 1 in about 4, in runs of at most 4 zeros, and
  tests/test_model_logic.py (TransistorIdlePattern) passes those bits through rtl/lock_detect.sv and the
  model, with lock from the first block. The record is tests/cases/lock_detect/slow_sample_bits.txt. The
  sample at −218 came from a bench with fb through its own pad and receiver and the kit's flops as the
  logic's loads, which ours does not have, and it was not reproduced here.
- Note that a chip near the limit tracks with more phase noise than one near o = 0 (13 against 10 ps rms in
  the noisy model above). The jitter rows are estimated at the nominal offset only, so this spread by
  mismatch is not in them.
