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

## Nfet bypass off at a degenerated diode's level

- Seen: a scratch copy with xmd2 degenerated by about 0.3 V (41 squares of res_high_po to vss_dco, ndco at
  1.18 V) and the nfet bypass gave `wait_error_pct = 67.72` in `signoff sim signoff/ligclk.toml bias --corner
  slow` at -40 C. The DCO line was 67.7 % low when fast fell, and `settle_10ns_ns = 2780`. With the bench's
  unit device degenerated like the diode it read 51.77 %.
- Cause: with its gate at 1.71 V the switch keeps about 0.53 V of gate-source voltage over a 1.2 V line, below
  threshold at ss and -40 C, so the filter capacitor charged through the 2.2 Mohm bars.
- Fix: each bypass is a transmission gate, its pfet half driven by a local inverter. The same scratch copy
  reads 0.67 % (0.45 % with the degenerated unit device), and the row bias_wait_cold judges every filtered
  line at the end of the wait at that crossing.

## Transmission gate weak in mid-range at ss, 1.71 V, -40 C

- Seen: design runs of the bias bench's deck at ss_cold on the degenerated scratch copy, with a w=8 pfet half
  whose body was on vdd, ended the wait with the DCO line 1.04 % low. While it charged through 0.8 to 1.05 V
  the line lagged ndco by about 200 mV.
- Cause: with body effect the two halves' thresholds add up to about the supply at that crossing, so in
  mid-range neither half is well on.
- Fix: each pfet half sits in an n-well of its own on its diode node. The same design run gives 0.44 %. A
  wider pfet on vdd did less (0.64 % at w=16, 0.52 % at w=24) and dumps more charge at the release.

## DAC line's corner above 20 kHz with the DAC's own load

- Seen: with the DAC in the bias bench in place of the 3 pF gate estimate on nbias_dac,
  `signoff sim signoff/ligclk.toml bias --corner fast` gave `fc_dac_khz = 23.93`.
- Cause: the DAC loads the line with xref1 and the dump's base source only, about 0.2 pF. The 3 pF was an
  estimate from before the DAC existed.
- Fix: 6.3 pF of MIM on the line instead of 3.8 pF. The same runs give 11.13, 8.54 and 14.65 kHz at tt,
  slow and fast.

## Filter corners read through the supply

- Seen: with the DAC in the bench, the ac sweep driven from the supply read the unary line's corner at
  16.6 MHz, its transfer level at 0.75 from 100 kHz to 10 MHz.
- Cause: the dump node and the sinks' drains follow the supply, and the sinks' gate-drain capacitance carries
  it onto the line past the bars.
- Fix: each filter is driven by an ac current at its diode node with the supply quiet. The DCO line reads
  11.77 kHz at tt (`signoff sim signoff/ligclk.toml bias --corner tt`) against 11.79 kHz through the supply.

## Settling figure held by the DAC's release spike

- Seen: with the DAC's current among the settling lines, `settle_10ns_ns` read 1280 ns at tt and fast, the
  instant fast falls, though every line was within 0.3 % after the release.
- Cause: at the release the unary line steps by about 0.2 mV within 0.1 ns, and the sinks' gate-drain
  capacitance draws that from itune as a spike of 1.2 % of the DAC's current at tt (1.7 % at fast), about
  0.02 fC.
- Fix: the settling figure keeps to the bias block's four lines, and bias_wait_cold judges the DAC's line at
  the end of the wait.

## Second supply ramp ran with the DAC's output source reset

- Seen: at ss_cold the 1000 ns ramp read the DAC's current 3.9 % high from the end of the wait to the end of
  the run, where the 10 ns ramp read it within 0.04 %.
- Cause: the bench sets the source on itune to the dump node's voltage by alter after an operating point,
  and the reset that takes the new ramp restores the deck's value.
- Fix: the bench sets the source again after the reset.
