# Comparator failures

## Slow decision at ss, 1.71 V, −40 °C

At the ss_cold crossing (`make crossings`) a 1 mV input took 1049 ps to decide, against 1000 ps, and the
retime latch's strobe closed 116 ps before the comparator's output arrived, so the bit was lost and the bench
stopped. The slow corner pairs ss with 125 °C, where the input pair is faster, so the sign-off corners did not
show it. The input pair went from 2 to 4 µm and the retime strobe's slow inverters from 1 to 1.2 µm of length.
The comparator bench then gives 731 ps, 0.29 fC of kickback and 8.22 ns of retime margin at ss_cold, and 240,
518 and 363 ps with 8.95, 8.14 and 8.58 ns at fast, slow and tt. The case stays as the rows
`comp_decision_cold` and `retime_margin_cold` (slow at −40 °C).

## Noise run without its input pair on the extraction

- Seen: on the extracted comparator the comparator and model benches stopped with `unknown subckt: xpair ... comp_pair` in their noise runs.
- Cause: Magic extracts the comparator flat, so comp_pair, which the noise run biases on its own, is no subcircuit of the drawn netlist.
- Fix: the noise run takes comp_pair from analog/comp.spice (bench/comp.py, pair_netlist). The drawn pair has the same devices and the capacitance-only extraction adds no noise source; the integration window still comes from the extracted comparator's transient.

## Longer time step in the comparator bench

- Seen: the comparator bench's transient, at a 2 ps step over 53 ns, takes about 22 s of CPU of its 23 s a
  run. With the step at 5 ps it took 9.6 s at tt and 1 mV decided in 498.5 ps at slow against 499.2 ps, while
  3 ps gave 501.7 ps and 1 ps gave 499.1 ps. At 4 ps both slow runs stopped at 35 ns with `Timestep too
  small` on the clock source (`signoff sim` of bench comp at tt, slow and fast, with the step changed on a
  copy of the project).
- Cause: the decision time at slow moves by up to 2.5 ps with the step, and a step that meets the clock's
  breakpoints badly stops the run, so no longer step is safe at every corner.
- Fix: none. The step stays at 2 ps, against which 1 ps gives the same figures at tt and a decision 0.1 ps
  shorter at slow.
