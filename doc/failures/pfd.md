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
