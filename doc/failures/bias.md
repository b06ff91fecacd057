# bias failures

## Filter lines too slow to settle in the bias wait

- Seen: with 10 pF and 7.6 pF of MIM behind 1.2 Mohm, `python3 bench/bias.py --corner tt` gave
  `settle_10ns_ns = 861`. The lines only reached their current 0.6 us after the core had started.
- Cause: the two unit diodes (20 uA) slew the whole filter capacitance while `fast` is high, and the
  weakest corner has a third less current.
- Fix: 5 pF and 3.8 pF of MIM behind 2.2 Mohm keep the corner near 12 kHz with half the charge. The same
  run now gives 394 ns. The larger resistor adds line noise, but the line stays three times below a unit
  device's own noise at 100 kHz.

## Start-up pull-up stops the slow corner

- Seen: `python3 bench/bias.py --corner slow` ended with `Fatal: Pclm = -0.00102272 is not positive` on
  xms1 (pfet w=0.42 l=20).
- Cause: the kit's ss parameters for that bin give a negative pclm, which BSIM4 rejects.
- Fix: l=10. The pull-up costs 1.1 uA instead of 0.5 uA.

## Bypass switch nearly off at ss, -40 C, 1.71 V

- Seen: `python3 bench/bias.py --corner ss_cold` gave `settle_10ns_ns = 2780`, the whole run. The DCO and
  DAC lines were still 1.5 % low when `fast` fell.
- Cause: the w=1 bypass switch has its gate at 1.71 V and both terminals near 0.85 V. Cold ss thresholds
  with body effect leave it just above threshold, around 50 kohm, so the filter cap charged through a
  300 ns time constant.
- Fix: w=4, which gives 639 ns at that corner. The wider switch's charge lowers the lines by 0.4 % when
  `fast` falls, and the filter restores it in its own time constant.
