# Model bench

Failures we met while building the model bench (bench/model.py), each with its cause and fix.

## The ring read before its band plates settled

The first runs started the ring from a `.ic` on n1 alone, as the DCO bench does. The off band plates of n2
and n3 then start with the charge of a node near mid-rail. In the first cycles they swing below ground and
clamp on their switches' junctions, and afterwards they relax through the switches' leakage over microseconds.
In an experiment deck at tt (band 7, 16 µA into itune) the ring read 745.6 MHz at 10 ns and 746.4 MHz at
300 ns, still rising.

Fix: every ring node starts at 0 V (`.ic` on n1, n2 and n3). Each off plate then starts with the charge it holds
once settled (its lowest point just above ground), and the same deck read 748.18 MHz from the second cycle to
300 ns, flat to five digits. The probe of each run times its period from the third rising edge on, because the
first two cycles from the all-low start are short.

## The DAC in every transient

With the DAC's 68 static cells in the deck, a ring transient took about 14 ms of CPU a step against 1.4 ms
without them (338 s for 600 ns at tt), far over the bench's budget of 8 CPU-minutes a corner for 16 bands.

Fix: the DAC's current at each code comes from its operating point on the ring's mirror, with the DCO and bias
in the same deck. The ring's transients take that current from a DC source, with the DAC's output capacitance
as an estimate beside the wire estimate on itune. The DAC's noise is simulated with the whole DAC in the FM
deck. One short transient with the whole DAC at the 800 MHz code checks the substitution every run and prints
`dac_in_transient_pct`, which read -0.10 % at tt.

## The probe timed the start

The period of each run was first probed from the second to the fourth rising edge. From the all-low start
the first cycle is short (1750 MHz at 125 °C), so the probe read 800 MHz for a ring at 786 MHz, and the
segments held too few cycles. Fix: the probe uses the third to the fifth edge, and every segment keeps a
cycle in hand.
