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

## Threshold reference out of headroom at ss cold

- Seen: the first threshold reference (xt1 sensing the resistor, an nfet source follower driving it, a pfet
  diode above the follower) sat in triode at tt and -40 C in a temperature sweep of the bias alone.
  tdrain rose to 1.8 V and the follower's drain fell to its source.
- Cause: the stack needs the gate voltage of xt1, the follower's saturation voltage and a pfet diode. The
  pfet diode alone takes 1.2 to 1.35 V at 10 uA when cold, so 1.71 V does not hold the stack.
- Fix: the follower became a gain stage (xt3) into the pfet diode, and a pfet copy (xt5) feeds the
  resistor. Only xt3's overdrive now sits under the pfet diode.

## Threshold reference rang

- Seen: `python3 bench/bias.py --corner ss_cold` gave `settle_10ns_ns = 2780`. The DCO and DAC lines swung
  between 8.6 and 12.6 uA at tt, and the lines froze at a wrong value when `fast` fell.
- Cause: the loop has 60 dB of gain and two poles near 20 MHz (tdrain and tmirror). An ac loop test with
  1.25 pF on tgate, then with 5 pF on tdrain, left less than 10 degrees of phase margin.
- Fix: 3.8 pF across xt1 (tgate to tdrain) with 5 kohm in series. The loop test gives about 90 degrees of
  phase margin and 17 to 23 dB of gain margin from ss at -40 C to ff at 125 C, and the bias bench settles in
  437 ns at tt and 686 ns at ss_cold.
