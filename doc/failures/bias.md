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

## Oscillator lines returned to the analog ground

- Seen: the DCO and DAC lines were made by diodes on vssa and filtered by capacitors to vssa, while the
  ring's mirror (xbase) and the DAC's cell biases take their gate-source voltage against vsso. A bounce
  between the two grounds therefore reached the ring current in full. `python3 bench/line_return.py
  --corner tt`, which steps vsso and vddo by 10 mV against vssa at code 1024, gives
  `ring_step_vssa_pct = -8.79` with the lines on vssa, out of 98.2 uA.
- Cause: the lines were referenced to the supply of the block that makes them, not to that of the devices
  they feed.
- Fix: the bias takes a third ground, vss_dco, which the top ties to vsso. The diodes xmd2 and xma2 and
  the filter capacitors xcd and xca return to it, and the diodes and bypass switches sit in an isolated
  p-well on vss_dco, with its well capacitance among the estimates. The same check gives
  `ring_step_vsso_pct = -0.026`. A design run of it with the bodies of the diodes and switches left on
  vssa gave +1.99 %, from the diodes' body effect alone. The bias bench is unchanged, since
  it ties vss_dco to its ground: `signoff sim signoff/ligclk.toml bias --corner tt --out build/dco-bias` gives
  `fc_dco_khz = 11.79`, `fc_dac_khz = 10.47` and `settle_10ns_ns = 449`, as before the change, and the
  DCO bench at tt (`signoff sim signoff/ligclk.toml dco --corner tt --out build/dco-dco-tt`) gives the same
  figures as CI's, with `budget_margin_pct = 3.532` and `overlap_pct = 49.667`.

## Planted filter bypass stopped the bench

- Seen: with the planted filter bypass aimed at the row bias_filter_dco, the bias bench stopped at every corner
  with "response never falls 3 dB below its first point", since the sweep ended at 10 MHz. signoff counts a
  bench that stops as no catch, so the fault would have failed as not caught.
- Cause: the bypassed line's corner sits where the switch's on-resistance meets the 5 pF filter capacitor,
  above the sweep.
- Fix: the bench sweeps the line filters to 10 GHz. Unfaulted it reads the same 11.79 kHz at tt
  (`signoff sim signoff/ligclk.toml bias --corner tt`), and on a faulted copy the DCO line's corner reads
  31 633, 16 497 and 71 614 kHz at tt, slow and fast. CI on a clean clone of e4c3a96 caught the fault.
