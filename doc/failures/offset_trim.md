# Offset trim failures

The logic trims the detector's offset with cal set, so that both PFD inputs take the reference. It ignores
the first six bits while the integrator leaves its clamp, and weighs the next 32 with a triangle window
(1, 2, ..., 16, 16, ..., 1, which sums to 272). With S the weighted sum of the ones, the offset is
o = 256 (2S/272 - 1) in 1/256 units, with 512/272 taken as 241/128. The detector bench reads the same bits
from its trim run, takes o the same way (model/trim.py), and finds the static error at the density that o
stands for. The lock run presets the logic with that o.

In rtl/offset_trim.sv a weight counter steps 1 to 16 and back, and one accumulator adds the weight on
every cycle whose bit is 1. tests/test_model_logic.py feeds the RTL and the model the same random streams
and compares o and every done and busy.

## 256-cycle count took most of the detector bench's time

- Seen: with the logic's earlier trim, a plain count of 2b - 1 over 256 cycles, the trim run held most of
  each detector run, and the bench's 33 runs took 91 of the 246 CPU-minutes of a clean CI run.
- Cause: a plain count of n bits errs by up to two bits, set by the integrator's states at its two ends,
  so it needs about 256 cycles for 2 t_lsb/256 (0.4 ps).
- Fix: the triangle window. Its end weights are small, so the end states hardly count. The bench's trim
  run is now 38 cycles (six settling cycles and the window). The CPU time that this leaves is in the
  detector's note (doc/failures/detector.md, The logic's 32-cycle trim).

## Resolution of the window

With u the mean of 2b - 1 that the detector tends to and v the integrator's state in feedback steps, a
first-order modulator obeys v[k+1] = v[k] + u - (2b[k] - 1). Weighing 2b - 1 - u with the window telescopes
into the difference of the states summed over its two halves (before the logic's rounding):

    272 (o/256 - u) = (v[1] + ... + v[16]) - (v[18] + ... + v[33])

With a constant input the bits soon fall into a periodic pattern, and two runs of 16 states then differ
only by where the pattern's phase falls. The error is largest for a small input, whose pattern is
alternation with a rare double bit, which the window may miss.

An ideal modulator over inputs from -0.5 to 0.5 (tests/test_detector.py, WindowResolution, with a coarser
grid for the plain count) gives:

| Modulator's start, six cycles before the window | Worst error (1/256) | At t_lsb 52 ps |
|---|---|---|
| balanced, as on the bench | 6.4 | 1.3 ps |
| any state within one feedback step | 13.7 | 2.8 ps |
| any state, plain count of 256 cycles for comparison | 1.6 | 0.3 ps |

On the transistors we ran the ten samples and the nominal corner of tt once with a trim run of 6 + 256
cycles, so that one bit stream gives both the window's o and the plain count over 256 cycles. Each run is
`python3 bench/detector.py --long-trim` with the header, netlist and start-up file of its folder in
`signoff sim signoff/ligclk.toml detector --corner tt --samples 10 -j 3` (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER=tt and SPICE_USERINIT_DIR set to them), three at a time. The difference is
t_lsb (o - count)/256.

| Run | t_lsb (ps) | o | Count | Difference (ps) | Static error with o (ps) | With the count (ps) |
|---|---|---|---|---|---|---|
| nominal | 50.53 | 0 | 0 | 0.00 | 4.44 | 4.44 |
| sample 1 | 56.84 | -36 | -36 | 0.00 | 5.04 | 5.04 |
| sample 2 | 48.99 | 70 | 70 | 0.00 | 4.17 | 4.17 |
| sample 3 | 50.10 | 0 | 0 | 0.00 | 6.22 | 6.22 |
| sample 4 | 48.36 | 43 | 42 | 0.19 | 4.35 | 4.16 |
| sample 5 | 50.96 | 0 | 0 | 0.00 | 2.45 | 2.45 |
| sample 6 | 52.88 | -85 | -84 | -0.21 | 5.65 | 5.86 |
| sample 7 | 54.76 | -36 | -38 | 0.43 | 4.66 | 4.23 |
| sample 8 | 50.85 | 87 | 86 | 0.20 | 4.36 | 4.16 |
| sample 9 | 53.13 | 0 | -4 | 0.83 | 7.28 | 6.45 |
| sample 10 | 48.56 | 8 | 12 | -0.76 | 2.32 | 3.07 |

- The window and the count differ by at most 0.83 ps (sample 9), against a target of 2 ps, and by 0.40 ps
  rms over the ten samples.
- Every sample's o equals the o of its short run in the sign-off run, because the first 38 cycles of both
  runs are the same. The slope runs start from another integrator state after a long trim, so t_lsb moves
  by up to 0.9 ps (sample 1, 56.84 against 55.92 ps).
- The largest differences come with the smallest offsets (samples 9 and 10), as the ideal modulator shows.
  Four of the eleven runs read o = 0, an alternating pattern over the whole window.
- The static error after the trim, 2.3 to 7.3 ps in these runs, is not the window's. With the plain count
  it reads 2.5 to 6.5 ps, so most of it is what the detector reads in operation but not in calibration
  (doc/failures/pfd.md).

The mismatch of a sample depends on the start-up file. The first long runs, started without it, drew other
devices: sample 1 read an untrimmed error of 19.60 ps and o = -85 against 12.88 ps and -36 with it.

## TIE at tt moved with the trim's end state

- Seen: with the 38-cycle trim, `signoff sim signoff/ligclk.toml loop --corner tt -j 3` read tie_pp of
  34.28 ps against 30 ps, step_error_pct of 34.69 % and a spur of -62.80 dBc. The same command on the
  commit before, with the 256-cycle trim, read 24.52 ps, 30.67 % and -57.11 dBc, the figures of CI's run
  of 1f0af92. Both trims read o = 0, and held_cycles (78), lock_cycle (32) and power (7.17 mW) were the
  same.
- Cause: the settling run starts from the integrator state that the trim run leaves, which was
  intp - intn = -8.6 mV against +3.0 mV. The settling run then ended 11.88 ps from the reference against
  7.76 ps, and the slices start from there. Nothing else in the two runs differs, so the slice's TIE and the
  model's agreement depend on the state that the settling run starts from, by about 10 ps and 4 points here.
- Fix: none yet. In the logic the modulator keeps running in calibration from the end of the trim to the
  divider's release, so the state at release is not the trim's end state either. The rows need figures
  that do not rest on a single start state.

## Scaling on b's path

- Seen: OpenSTA on the stock flow's synthesised netlist at ss_100C_1v60 (ideal clocks) gave 0.02 ns of slack
  at trim.offset[9]. The path ran from b (12 ns after the edge) through the accumulator's adder and the
  scaling by 241 into offset.
- Cause: the first version scaled the sum of the last edge, which still depended on b.
- Fix: o is scaled from the registered sum on the edge after the window's last bit, so the trim takes 39
  edges from its start. model/sequencer.py's OffsetTrim follows it.

## Whole-logic stimulus no longer locked

- Seen: tests/test_model_top.py's stimulus never reached TRACK after the change. Its alternating bits did not
  lock.
- Cause: the stimulus fed random bits to the trim. Over the 32-bit window o then spreads by about 51/256 (one
  sigma) against 16/256 over 256 bits, and with |o| above 32 the error sum of alternating bits is outside the
  lock limit.
- Fix: the stimulus feeds alternating bits over the trim's window, so o is 0.
