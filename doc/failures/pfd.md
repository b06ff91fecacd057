# pfd failures

## Reset pulse twice the plan's

- Seen: the first cut, with a NOR of the two edge-cell outputs, two delay inverters, a second NOR for
  hold and minimum-size drivers, gave `pfd_reset_ps = 316.5` (`python3 bench/pfd.py --corner tt`).
- Cause: every stage of the reset loop was slow. The NOR pull-ups are stacked pfets, and the first driver
  inverter carried the reset gates as well as the output chain.
- Fix: the delay inverters are gone, the reset is a NAND of two taps and a NAND with hold, and the reset
  pfets, the x discharge and the y pull-up are sized for the loop. The same run gives 154 ps, with 123 ps
  at fast and 201 ps at slow.

## Calibration mismatch from the unselected mux input

- Seen: with one-stage OAI22 muxes behind input inverters, the cal case gave `pfd_cal_mismatch_ps = 8.57`
  and the dt sweep was off by up to 30 ps (`python3 bench/pfd.py --corner tt`).
- Cause: in an OAI22 the unselected input's devices sit in the output stack. In the reference mux both
  inputs switch together, and in the fb mux they do not, so the two paths had different delays.
- Fix: NAND-NAND muxes, whose unselected input only reaches a gate held high, and a dummy mux on fb with
  both selects on cal. The same run gives 0.47 ps.

## Short pulses narrowed by the output driver

- Seen: with a 2.5/1.26 um first driver stage, `python3 bench/pfd.py --corner tt` gave
  `pfd_track_error_ps = -8.81`, the same at 50 ps as at 200 ps.
- Cause: the first stage drives the middle inverter and, through the pass gate, the outb stage. It had
  not settled by the end of a 150 ps pulse, so the shorter of up and dn fell early.
- Fix: a 3.36/1.68 um first stage with a lighter middle stage. The same run gives -3.15 ps. A shorter
  reset pulse makes this error grow, which is part of why the reset is not cut below 150 ps.

## Bench time

The bench took 94 s of CPU at tt (`python3 bench/pfd.py --corner tt`), nearly all of it in one transient
of the seven PFD copies at a fixed 5 ps step. It now takes 51 s at tt and slow and 60 s at fast on a
loaded machine:

- KLU as the solver. The waveforms agree with the default solver's to 0.3 µV, and a fifth of the time goes.
- A 7 ps step. Against the 5 ps step the reset pulse reads 154.5, 200.9 and 122.8 ps at tt, slow and fast
  instead of 154.2, 200.7 and 122.7, the hold case -302.5, -303.2 and -302.0 ps instead of -302.5,
  -303.2 and -302.2, and every point of the dt sweep moves by 0.11 ps or less. The worst tracking error
  reads -3.17 and -4.01 ps at tt and slow (-3.15 and -3.99). At fast the errors at -200 and +200 ps are
  equal within 0.05 ps, so the printed worst changed sign, 2.64 against -2.65 ps. At 8 ps it changed sign
  at tt as well.
- The run ends 1.6 ns after the measured edge instead of 2 ns, since every pulse is read within 1.5 ns
  of it.

## Calibration offset from the mux legs

- Seen: on the extracted detector, slow sample 10 of signoff's draw read 2.1 ps before the trim, counted
  -108 and was left at -21.5 ps. The runs that isolate the cause are in doc/failures/detector.md.
- Cause: each NAND-NAND mux timed its selected input through that input's own NAND leg. Operation timed
  ref and fb through the a legs, and calibration timed ref on both sides through the b legs, so the trim
  measured the offset of the b legs, which operation does not have.
- Fix: each mux is a pass gate from each input into one pair of buffer inverters, so the devices behind
  the pass gates are the same in both modes, and only the two pass gates of the fb mux differ between
  them. The ref mux holds ref and takes fb on a pass gate that is always off, which gives ref and fb the
  same load and each pass node the same neighbours in both modes. The dummy mux is gone.
- A pass gate's gates bounce as its channel swings. With the fb mux's pass gates on cal and calb from one
  minimum inverter, calibration read 5.1 ps more offset than operation on the nominal schematic at slow,
  and 0.14 ps with a stiff calb. Every pass gate now hangs on an inverter of one size in the same place of
  a two-inverter chain, cal's on the fb side and one from vss on the ref side, which leaves 0.05 ps.
- These come from a deck of one PFD on the schematic with ideal ref and fb (100 ps edges), cal raised
  half-way, and the rising edges of up and dn compared in each mode, at slow and the seeds 1 to 12 of the
  mismatch draw (not kept in the project). The offset in calibration less the offset in operation had a
  sigma of 5.7 ps with the NAND muxes and 1.0 ps with the chains and 0.84/1.68 um pass gates.

## PFD gain from the unselected input

- Seen: with the first pass-gate muxes (0.84/1.68 um), the detector's t_lsb at slow read 46.4 to 49.1 ps
  in mismatch samples 1 to 5, against 51.35 ps nominal with the NAND muxes. A PFD alone on the extraction
  at slow, with ideal 100 ps ramps on ref and fb and 10 fF on each output, gave 1.143 ps of up minus dn
  per ps of skew over ±25 ps, against 1.054 with the NAND muxes (a deck of five PFD copies, not kept).
- Cause: the unselected input couples 1.15 and 1.01 fF of wiring into the other mux's pass node, mostly
  across the pass gate's own two diffusion lines. Its edge kicks the pass node, and the pass gate that is
  on removes the kick over some tens of ps. Near zero skew each path is sped up by the other input's
  edge, the earlier path more, so up minus dn grows faster than the skew. With these two capacitors taken
  out of the extraction the same deck read 1.006.
- Fix, in part: the kick's effect on timing goes with the coupling times the pass resistance, so the
  pass gates grew to 1.68/3.36 um, the tallest pfet the row takes, and the pass node reaches its buffer on
  metal2 below the input tracks. The coupling is 1.12 fF, and the slope reads 1.067 at slow and 1.062 at
  tt, against 1.054 and 1.050 with the NAND muxes.
- Left: `signoff run signoff/detector.toml -j 2` reads t_lsb of 49.06, 51.22 and 50.61 ps at tt, slow and
  fast, so tt is 0.94 ps below its window. At tt the PFD alone accounts for about 1 % of the 4.9 % fall
  from 51.59 ps, and the rest is not isolated. A T-switch in each leg (two pass gates with a shunt to vss
  between them while off) would keep the unselected input a column away from the pass node, at two more
  columns a mux and a wider cell.
- `signoff sim signoff/ligclk.toml pfd -j 1` on the extraction of the pass-gate muxes reads at tt, slow
  and fast:

| Figure | tt | slow | fast |
|---|---|---|---|
| pfd_reset_ps | 246.8 | 316.5 | 198.6 |
| pfd_hold_diff_ps | -291.8 | -289.2 | -293.9 |
| pfd_diff_0_ps | -4.64 | -5.43 | -3.85 |
| pfd_cal_mismatch_ps | -1.69 | -1.62 | -1.48 |
| pfd_track_error_ps | -8.86 | -16.28 | -6.24 |

  With the NAND muxes the same run at slow read 319.5, -299.9, -0.70, 0.25 and 7.01. The larger tracking
  error goes with the offset of the third row and the gain near zero.
