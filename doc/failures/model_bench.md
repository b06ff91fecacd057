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

## Bench time

The bench took 305 s of CPU at tt (`python3 bench/model.py --corner tt`, two workers). The detector's
transfer runs took 68 s and the model's own Python about 21 s. The 16 band runs took about 120 s, of which
a third went on parsing the netlist three times in each (once at the start, and at each `reset` that
`alterparam unit` needs) and on a probe for every band.

- The PWL sources now take their segment times with `alter @source[pwl]` from the probe's period, so no
  run needs `alterparam` and `reset`.
- The bands run in two sessions of eight. The first two bands of each are probed, and each later band's
  period at code 0 is taken as straight in the band from the two before it. These estimates came within
  0.8 % of the measured periods at tt and 1.6 % at slow, and every segment still had the 50 steps a
  cycle that the bench checks.
- Every band segment after the first ends 1.5 cycles after the last edge it needs, where it had 2. The
  first keeps 3, because at slow the ring's first edge from the all-low start comes up to two periods
  late; with 1.5 the first segment of band 3 held only seven edges.
- KLU and `noopiter` in the ring transients and the DAC's operating points, which leave their results as
  they were.

In the run at tt the bands took 57 s, the kicks 32 s, the DAC check 10 s, the drift run 9 s and the DAC's
operating points 6 s, against 120, 36, 14, 12 and 8 s before. Against the old runs, tt gives
`f_high_mhz = 1440.17` (1440.10), `kdco_khz = 97.15` (97.13), `jitter_rms_ps = 37.370` (37.373) and
`cold_start_us = 15.58` (15.66), and slow gives 1108.16 (1108.08), 87.82 (87.78), 36.325 (36.333) and
16.16 (16.24). At fast the jitter reads 37.597 (37.609) and the cold start 12.82 µs (12.88), now at
N = 16 rather than 14, whose starts differ by less than the change. The ramp flags are as they were at all
three corners.

## The DAC lines lost under the truncation's name

The model added its own term for the DAC's truncation under the name `dac`, after the FM group of the same
name that the bench measures from the DAC's lines, so the measured group was overwritten and left the total.
At tt the bench printed `jitter_rms_ps = 37.051` with `jitter_dac_ps = 0.778`, where the DAC lines alone
give 10.1 ps.

Fix: the model's own terms are `quantisation` and `dac_truncation`, and a measured source of either name
fails. A source's noise entries must come together at rising offsets, so a second source of a name fails
instead of merging into the first, and the saved parameters hold one item for each source. Unit tests hold
that every source the bench measures reaches the total (tests/test_model_noise.py, EverySource, and
tests/test_model_bench.py, FmNoise).

## Resistors' noise left out

ngspice names a transistor's noise `onoise.DEVICE` and a resistor's `onoise_DEVICE`, and the bench read the
first kind only. Every res_high_po dropped out of the FM, ring and detector noise without a word, among them
the bias block's 2.2 MΩ filter bars. In the FM run at tt the devices that were read came to 64 % of
`onoise_spectrum` at some offsets.

Fix: both kinds are read, and the devices must add up to `onoise_spectrum` within 0.1 % at every offset, so
a generator that the reading misses fails the bench. With the resistors in, `jitter_bias_ps` reads 3.658 at
tt against 1.120: the DCO line's filter bars give 3.4 ps and the DAC line's 0.6 ps, both thermal noise below
the filter's corner.

## The starving devices outside the mirror lines

Split by device, the FM run gives the ring's starving devices almost nothing at tt (`jitter_mirror_nstarve_ps
= 0.003`), because their own current noise enters the ring's nodes and not the held mirror lines. Their
noise is in the ring's source, which the bench took as one. The DCO's devices are therefore grouped by role
in both runs, `mirror_<role>` through the mirror lines as FM and `ring_<role>` through the ring's impulse
sensitivity, and the bench prints each role over both paths as `jitter_dco_<role>_ps` (13.296 ps for the
n-side starving devices at tt).
