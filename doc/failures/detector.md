# detector bench failures

## Integrator drifted with the time step

- Seen: eight reference cycles at tt with the default reltol of 1e-3. The integrator's differential voltage before each rising edge moved by up to 30 mV between runs with a 400 ps and a 20 ps largest step, although the bits were the same. With reltol 1e-4 and a 400 ps largest step the trajectory stayed within 1 mV of a run with reltol 1e-5 and 50 ps steps.
- Cause: the integrator is a floating node that sums every current, so the Newton error that reltol allows at each time point accumulates.
- Fix: the detector benches run with reltol=1e-4 and a largest step of 400 ps (50 steps a reference cycle).

## The runs after the trim run kept the trim run's fb delay

- Seen: the first full run printed "RHS fb_zero + 2.5e-11 invalid", and the late and early runs had the same dt as the zero run.
- Cause: a vector made by let belongs to the plot of the run that made it, and each tran opens a new plot.
- Fix: the skew and the centre are kept as control-language variables with set, which every plot sees.

## Late run saturated at +25 ps

- Seen: tt, the run at dt = +25 ps at the pins gave 25 equal bits, and no LSB step could be fitted from it.
- Cause: at dt = 0 the detector already reads about +15 ps, so +25 ps at the pins is near full scale.
- Fix: the two slope runs are placed 25 ps either side of the centre that the zero run points to.

## Coarse step control bent the transfer

- Seen: with trtol raised to 70 (the step control of the default reltol) and a largest step of 2 ns, t_lsb read 36.2 ps at tt and 67.0 ps at slow. A run at half that step (trtol 8.75, largest step 1 ns) gave 48.9 ps at tt, close to the 50.8 ps of the default step control (both with the feedback sizing of the time, four units into 17).
- Cause: the pulse and feedback charges need the step control that reltol 1e-4 gives. A looser truncation error changes the charge that each cycle leaves on the integrator by several percent of an LSB.
- Fix: the detector benches keep the default trtol of 7 with reltol 1e-4. Only the largest step grows, from 400 ps to 2 ns, because few points fall between the edges. At tt a run at half that step (trtol 0.875, largest step 1 ns) gave t_lsb 52.0 ps against 51.7 ps, a static error of 0.71 ps against 0.69 ps and an untrimmed error of 1.27 ps against 1.11 ps, for twice the CPU time.

## Free-running fb moves the trim

- Seen: mismatch sample 2 of signoff's draw at tt. With fb 0.5 % slower than the reference during the trim, as during band search, the trim counted -86 and the static error was -6.0 ps. The same sample with fb synchronous during the trim counted -60 and gave -0.3 ps. The untrimmed error was 12.2 and 12.4 ps. At the nominal corners the count was 0.
- Cause: not found yet. fb keeps switching at the PFD's unselected mux input while cal is set, and an edge near the reference edge seems to disturb the cal path in a way that depends on mismatch.
- Fix: none yet. The bench keeps fb free during the trim, because the logic trims during band search, so the static error rows show this effect.
- Rerun on the pass-gate muxes: tt sample 2 of signoff's present draw (a different sample from the one
  above, because the PFD holds other devices), each run with the long trim run of 6 + 256 cycles
  (`python3 bench/detector.py --long-trim --trim-fb ...` with the header, netlist and start-up file of
  that sample's folder in `signoff sim signoff/ligclk.toml detector --corner tt --samples 10 -j 3`):

| fb during the trim | o | Count over 256 cycles | Untrimmed error (ps) | Static error with o (ps) | t_lsb (ps) |
|---|---|---|---|---|---|
| free, 0.5 % slow (the logic's) | 70 | 70 | -9.54 | 4.17 | 48.99 |
| synchronous | 60 | 60 | -9.51 | 2.24 | 49.63 |
| held low | 72 | 70 | -9.40 | 4.73 | 47.97 |

- With fb free the count is the same as with fb held low, so fb's switching does not move this sample's
  trim while its edges slip past the reference's. With fb synchronous, its edges reach the PFD's
  unselected inputs at the same place against the reference's in every cycle, and the count falls by 10
  (1.9 ps of static error), against 26 counts (5.7 ps) on the NAND muxes. In the logic fb's phase during the trim depends
  on the band being searched, so a band near the target can hold fb's edge near the reference's for the
  whole window.

## Bench CPU time

- Seen: the bench took 664 CPU-s at tt in CI, and its trim run (261 reference cycles) about 78 % of that. Over 20 trim cycles at tt, ngspice counted 4700 accepted and 1630 rejected time points (about 235 a cycle, nearly all within 2 ns after the reference edges and around the fb edges) and 3.9 Newton iterations a point. About 65 % of the time went into the device load.
- Cause: the PFD, gm and fb edges must be timed to a fraction of a ps, so the truncation error control keeps steps of a few ps at every edge. The rejected points are truncation rejections, because itl4=40 left the counts unchanged.
- Fix: the decks use the KLU solver and save only the six vectors that the runs read. With the .save in both, KLU took 20 trim cycles at tt from 34.8 to 28.7 CPU-s. Two whole benches at tt, run side by side on a shared machine, took 492 CPU-s before and 440 CPU-s after. The .save alone left every figure of tt exactly as before, and with KLU the figures against CI's (in parentheses) were:

| Run | t_lsb (ps) | Count | Untrimmed error (ps) | Static error (ps) |
|---|---|---|---|---|
| tt | 51.68 (51.69) | 0 (0) | 1.13 (1.13) | 0.74 (0.73) |
| slow | 54.08 (54.08) | 0 (0) | 1.81 (1.82) | 1.24 (1.24) |
| tt, sample 1 of signoff's draw | 53.34 (53.33) | -28 (-28) | 9.72 (9.72) | 3.56 (3.56) |

We tried these as well and kept none of them:

- reltol 1e-3 with trtol 0.7, which keeps the step control, saved only 5 % of the iterations, so reltol stays 1e-4.
- trtol 28 and chgtol 1e-13 saved 37 and 45 % of the iterations over 20 trim cycles. At sample 1 of tt, these two and chgtol 4e-14 counted -30, -30 and -32 against -28 and gave t_lsb 52.21, 54.32 and 51.34 ps against 53.33 ps. chgtol 1e-13 also gave an untrimmed error of 4.66 ps against 9.72 ps.
- Driving the divider stage straight from the pulse source saved 1 % of the iterations, and a smooth reference edge without breakpoints cost 25 % more.
- Device bypass (bypass=1) saved another third of the CPU time over 20 trim cycles. Counts and errors stayed within 0.2 ps at tt, slow and sample 1, and t_lsb within 0.1 ps at slow and sample 1, but t_lsb at tt read 50.60 ps against 51.69 ps.

A small change of the numerics, such as bypass, can move t_lsb by about 1 ps. The bit patterns of the 20-cycle slope runs then shift in phase, and each cycle's integrator step depends on the level at its start (a linear fit gives 6 to 9 % of the level a cycle), so the mean level of the window, and with it the density, follows the pattern. The slope runs need a density that does not depend on the window's level, or more cycles, before bypass or a looser step control can be judged on t_lsb.

### Trim run on its own numerics

- Seen: CI of a70d8d6 ran past its two hours. In the clean-clone CI of 2a61534 the bench's 33 runs took 537 to 757 CPU-s each, 78 % of it in the trim run.
- Tried: the trim run alone with device bypass, trtol 28 and chgtol 1e-13, which took 20 trim cycles at tt from 38.0 to 10.3 s. Over the whole trim, at the run folders of CI's clean clone of 2a61534 with signoff's start-up file, it counted 0, -12 and 112 at tt, slow and fast against 0, 0 and 0, and -52, -36, -204, 76 and 18 at tt samples 1 and 2, slow samples 2 and 9 and fast sample 6 against -28, -86, -108, 30 and 42. Not kept.
- Kept: device bypass alone in the trim run (option bypass=1 after its reset, and bypass=0 after the reset of every slope run). At slow, tt samples 1 and 2, slow sample 2 and fast sample 6 it counted 0, -28, -86, -108 and 42, each as CI counted without it, and at tt sample 1 the trim took 376 CPU-s against 474 CPU-s without it, both run side by side with five others.
- In CI on a clean clone of 13a1ee6 the 33 runs took 405 to 564 CPU-s (16 295 in all, against 21 450 before), and 27 of the 30 mismatch samples counted as before. Slow sample 9 counted 32 against 30, and fast samples 4 and 9 counted 20 and 18 against 22 and 20, one step of the count (about 0.4 ps of static error). The nominal t_lsb read 50.65, 54.07 and 52.94 ps at tt, slow and fast against 51.68, 54.08 and 52.93 ps, because the slope runs start from the integrator state that the trim leaves, and at tt that moved the bit pattern of the 20-cycle windows (see the paragraph above on bypass). tt is now 0.65 ps inside its window.

### The logic's 32-cycle trim

- Seen: the 256-cycle count still took most of each run after bypass, and the bench's 33 runs took 91 of
  the 246 CPU-minutes of a clean CI run.
- Fix: the logic's trim became a triangle window of 32 cycles after six settling cycles (doc/failures/offset_trim.md),
  and the bench's trim run now holds those 38 cycles alone. `signoff sim signoff/ligclk.toml detector
  --corner tt --samples 10 -j 3`, then slow and fast, each on the extraction with three runs side by side,
  took 1665 CPU-s for the 33 runs (28 CPU-minutes, 45.6 to 56.4 CPU-s a run) against the plan's 25
  CPU-minutes. In tt sample 1 the trim run wrote 8396 of the 22 634 time points of the four runs, and the three
  24-cycle slope runs the rest, so the slope runs now take most of the time.

## t_lsb above its window on the extracted cells

- Seen: a `signoff run signoff/detector.toml` on the six drawn cells read t_lsb of 56.85, 56.88 and 57.27 ps at tt, slow and fast, against 50.65, 54.07 and 52.94 ps on the schematic, with an LSB step of 68.0, 62.4 and 77.6 mV against 71.0, 64.0 and 80.7 mV.
- Cause: the drawn wiring is heavier than the schematic's estimates, most of all on the transconductor's tails (ptail 43 fF and ntail 25 fF against 2 fF), so a pulse delivers about a tenth less charge per ps of phase error.
- Fix: the feedback source's local diode grew from 21 to 23 units (the stack of four is unchanged), so the feedback charge fell by 8.7 %. The in-cell wire estimates left the schematics, because every bench now simulates the extraction; the estimates of the wires between the cells and of the clamp's p-well stay at the detector level. `signoff sim signoff/detector.toml detector --corner tt,slow,fast` then read t_lsb of 51.78, 51.35 and 52.83 ps, with LSB steps of 61.1, 55.6 and 68.8 mV.

## Extraction simulated unit by unit

- Seen: with the drawn cells in place of the schematics, the detector bench without its trim took 373 CPU-s at tt against about 110 on the schematic, and the whole bench with its trim ran well past its usual 8 minutes.
- Cause: Magic extracts every unit of a mirror as a transistor of its own, so the detector held 653 transistors against 180 (the transconductor's 48-unit range diodes, its 20-unit source, the feedback source's 23-unit diodes), and device evaluation is most of the bench's time.
- Fix: layout/merge.py merges each group of parallel units (same model, gate, body, size and drain and source pair) into one device with m and mult equal to its count and drops the shorted dummies (make extract). signoff matches the merged netlists against the schematics. At tt the bench without its trim then took 129 CPU-s, with t_lsb 51.59 against 51.78 ps, and the whole bench 514 CPU-s.

## Static error after the trim at slow, on the extraction

- Seen: CI on a clean clone of d1c07c2 gave a static error after the trim of -31.0 and +28.0 ps (mean ± 3σ of ten samples) at slow, against ±25 ps, and -20.0, +19.1 ps at tt and -16.5, +15.9 ps at fast. The counts of the trim run from -110 to +154, while the errors before the trim lie within ±25 ps. Slow sample 10 read 2.1 ps before the trim, counted -108 and was left at -21.5 ps.
- Cause: not isolated yet. In calibration each cal mux passes ref through the NAND leg that operation leaves idle, so the trim measures an offset that includes the mismatch between the legs, which operation does not see. The merged extraction also draws the samples' mismatch on other devices than the schematic did, so these ten samples are not the schematic's ten.
- Fix: not done. The muxes must present the same devices to ref in calibration and in operation (signoff/pending, static_error and pfd_cal_mux).

## Static error after the trim at slow: the cal muxes' legs

- Seen: as in the section above, -31.0 and +28.0 ps at slow in CI of d1c07c2, and slow sample 10 left at
  -21.5 ps by a count of -108.
- Runs: slow sample 10 on the extraction with the NAND-NAND muxes, each the whole bench as signoff runs
  it (`python3 bench/detector.py` in a folder of its own, with signoff's start-up file, its header of the
  sample, seed 10 with MC_MM_SWITCH=1, and the extracted cells as SIGNOFF_NETLIST):

| Run | Count | Untrimmed error (ps) | Static error (ps) | t_lsb (ps) |
|---|---|---|---|---|
| CI, fb free during the trim | -108 | 2.1 | -21.5 | |
| fb held low during the trim (`--trim-fb still`) | -108 | 2.31 | -21.37 | 53.68 |
| roles of the mux legs swapped in the extracted netlist | 0 | 28.60 | 28.20 | 56.11 |

- Cause: with fb held still the count did not move, so fb's switching is not what moved this sample's
  trim. With the legs swapped, the select gates and the inputs of the a and b legs traded places in the
  extracted netlist, which keeps every device's mismatch, and operation took the offset that the trim had
  seen before. The legs differ by about 24 ps in this sample, and the trim measured the calibration legs.
- Fix: pass-gate muxes, whose buffers and edge cells are the same in both modes (doc/failures/pfd.md).
  The bench keeps `--trim-fb` (free, synchronous or still) for runs like these, and free is the logic's.

The attempts, each on the extraction at slow (`make extract`, then `nice -n 10 signoff sim
signoff/ligclk.toml detector --corner slow --samples 10 -j 2`), with the mismatch of the samples drawn
again because the PFD holds other devices:

| Attempt | Change | Static error (ps) | t_lsb (ps) |
|---|---|---|---|
| 1 | pass gates of 0.84/1.68 um, select chains | 1.78, 2.50, 0.02, 4.02, 4.65 in samples 1 to 5 (run stopped there) | 46.43 to 49.06 in those samples |
| 2 | pass gates of 1.68/3.36 um, pass node on metal2 | 3.00 to 7.99 in ten samples, +0.42 and +9.16 as mean ± 3σ; 5.14 nominal | 48.83 to 53.04 in the samples; 50.24 nominal |

Attempt 1 was stopped because t_lsb fell below its window in the samples, which the kick of the unselected input
into the pass node explains (doc/failures/pfd.md). Attempt 2 meets static_error at slow with a margin of
about 16 ps, and its counts run from -122 to +106.

- The static error now has a mean of 4.8 ps and a sigma of 1.46 ps. The PFD alone shows a difference
  between the modes of about that size: `signoff sim signoff/ligclk.toml pfd -j 1` reads pfd_diff_0_ps of
  -5.43 ps in operation and pfd_cal_mismatch_ps of -1.62 ps in calibration at slow, against -0.7 and
  0.25 ps with the NAND muxes. The cause is not isolated. One candidate is the 0.67 fF more wiring that
  ref carries than fb in the cell, which the larger pass gates' load on the inputs may weigh more.
- The error before the trim now reads -37.5 and +47.9 ps as mean ± 3σ (sigma 14.2 ps), against errors
  within ±25 ps in CI of d1c07c2. The buffers behind the pass gates see a slower edge, which likely lets
  their mismatch move it more (not run apart). The trim removes it, and the largest count of the ten
  samples, -122, is under half of the count's range of ±256.
- For attempt 2, `signoff run signoff/detector.toml -j 2` reads t_lsb of 49.06, 51.22 and 50.61 ps at tt,
  slow and fast, so t_lsb_extracted misses at tt by 0.94 ps (doc/failures/pfd.md). The ten samples at tt
  and fast and the pending row pfd_cal_mux (tt sample 2, fb free against synchronous) were not rerun.

Attempt 3 keeps attempt 2's PFD and moves t_lsb back into its window from the feedback source: its five
feed units are 4 % shorter (l = 0.96 µm), about 4 % more feedback charge, with the width and pitch of the
row unchanged (wider units broke the metal1 spacing of the row). `make extract` and `signoff run
signoff/detector.toml -j 3` ended SIGNOFF PASS with t_lsb_extracted at 51.39, 53.66 and 51.14 ps at tt,
slow and fast.
