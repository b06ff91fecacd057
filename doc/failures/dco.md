# dco failures

## Ring too slow for the top of the range

- Seen: the first sizing (starving devices 1:1 with the diode, inverters 4/2 um) gave band 0 at 755, 826
  and 893 MHz for codes 0, 1024 and 2047 in `python3 bench/dco.py --corner tt`, and band 15 at 247 MHz
  at code 0. The plan puts band 0 near 1.4 GHz at mid-code.
- Cause: about 150 uA of ring current against the node capacitance. The band switches in their off
  state add about a third to each node, because the plates float on the switch junctions. A run of band 0
  with the band capacitors removed gave 1.96 GHz against 1.45 GHz with them.
- Fix: starving devices at twice the diode and inverters of 6/3 um. Band 0 now runs at 1.29 to 1.58 GHz
  over the codes at tt.

## Too little fine range at the top band

- Seen: a sweep of every band at code 0 and full code, with the DAC replaced by a bench current source
  of its full scale (20 uA, 25 % of the base current), starving devices at 7 units and 4/2 um inverters,
  gave a least overlap of 6 % at tt and -24 % at slow, both between bands 0 and 1. This was a design
  sweep outside bench/.
- Cause: at the top band the inverters' own delay is a larger share of the period, so the frequency
  follows the current less. The fine range fell from 17 % at band 15 to 13 % at band 0 at tt, and to 11 %
  at slow, while the first band step is 14 % at tt and 16 % at slow, where the MIM is 11 % high and the
  gate capacitance low.
- Fix: the DAC's full scale raised to 40 % of the base current (500 nA unary cells) and the inverters
  widened. With that change the DCO bench gave 48 % at tt and 34 % at slow. The price is a DAC gain of
  95 kHz per LSB at 800 MHz at tt, against the plan's 78 kHz.

## Thin overlap at sf and 125 C

- Seen: the DCO bench on the kit's sf models at 1.71 V and 125 C (a header written for the run, with
  `--corner slow` for the supply) gave `overlap_pct = 27.3`, between bands 0 and 1. The first band step
  was 16 % against a fine range of 20.5 % at band 0. The other cross corners gave 35 % and more.
- Cause: with every plate floating, a ring node in band 0 carries only about 12 fF, so the first 2 fF unit
  is a large step, and it is largest where the nfet is slow and the pfet fast.
- Fix: one unit capacitor always on at each node, which turns the first step into the old second one.
  The same run now gives 40.7 %, and the least of tt, slow, fast and fs at 125 C is 44.8 % (slow).

## Drift with temperature at a fixed band and code

- Seen: with the lines on the beta multiplier alone, tt, band 7 and code 1024 ran at 580, 744 and 927 MHz
  at -40, 27 and 125 C. After calibration the fine range absorbed only 27 to 40 K of drift.
- Cause: the beta multiplier's current goes as 1/(mu R^2) and rises with temperature. The lightly starved
  ring also runs faster when hot at a fixed tuning current (about +0.07 %/K at tt, more at ss and in the
  fast bands), because its inverters are near threshold and not fully current-limited.
- Fix: the DCO and DAC lines take most of their current from a threshold reference (gate voltage of a
  wide nfet over res_high_po), which falls by about 0.15 %/K, and a sixth of a unit from the beta
  multiplier. The mix was chosen with single runs of band 7 at code 1024, tt, ss (1.71 V, high res) and
  ff (1.89 V, low res) at the three temperatures:

  | Beta share of the line current | tt, -40 / 125 C | ss | ff |
  |---|---|---|---|
  | 0.42 | -9.7 / +10.1 % | | |
  | 0.16 | -5.2 / +3.7 % | | |
  | 0.11 | -3.7 / +1.5 % | | |
  | 0.05 | -2.2 / -1.2 % | -3.0 / +0.9 % | -0.5 / -4.7 % |
  | 0 | -0.9 / -3.7 % | | |

  ss wants less of the beta current and ff more, and the 800 MHz band sits in band 2 at slow, where the
  ring drifts most. With 0.08 the DCO bench gave `budget_margin_pct = -1.2` at slow (drift 4.4 %, largest
  step in use 12.4 %) and 4.7 at fast. A run of band 2 at slow and band 12 at fast with no beta current gave
  -2.7 / +0.9 % and +1.9 / -8.9 %. We took 0.03, which gives 0.2 at slow and 1.5 at fast.

## Band 15 too fast at the fast corner after the compensation

- Seen: `python3 bench/dco.py --corner fast --reach` gave `reach_700_pct = -4.9`, band 15 at code 400
  running at 734 MHz.
- Cause: the signoff corners pair ff with -40 C and ss with 125 C. The uncompensated ring lost about a
  fifth of its current when cold, which hid the fast process. With the compensation the spread from slow
  to fast grew from 1.3 to 1.7 at band 0.
- Fix: band unit capacitors of 1.08 um square (2.3 fF) instead of 1 um, which widens the span from 2.5 to
  2.7. The same run gives `reach_700_pct = 4.6`, and the slow corner keeps `reach_900_pct = 21.8`.

## Ring creeps after the start

- Seen: an 800 ns run of band 7 at code 1024, tt, rose from 744.36 MHz over cycles 3 to 9 to 745.14 MHz at
  216 ns and 745.39 MHz at 750 ns, about 0.5 MHz for every decade of time. The tuning mirror, the starving
  sources and the band plates moved by less than 1 mV after the first 80 ns.
- Cause: not found. The creep goes on for the whole run, so no run length gives a settled ring.
- Fix: the bench measures the band table from short runs as before, and reads the 800 MHz band once more
  at the end of a 60 ns run. It prints the offset between the two (`settle_offset_lsb`) and the change
  between the fifths of that run that end at 36 and 60 ns (`settle_tail_lsb`).

## Mirror flicker against the jitter limit

- Seen: the model bench at tt (`signoff sim signoff/ligclk.toml model --corner tt`) gives
  `jitter_rms_ps = 36.7`, with `jitter_mirror_ps = 33.4` and `jitter_ring_ps = 14.1`. Slow and fast give
  36.3 and 37.4. The device noise of that run's FM sweeps at 1 MHz, scaled by the ring's gains to itune
  and nstarve, puts 74 % of the mirror's density in xndiode, 20 % in xbase, 4 % in xdiode and 2 % in
  xpcopy. This split was read from the run's raw files outside bench/.
- Cause: every mirror device is common to the three stages, so its flicker reaches the ring as FM. The nfet
  diode is the weakest point. At 10 kHz its noise density into nstarve is 34 times that of the pfet copy,
  with half its gate area.
- Tried: three sizings, each on a copy of the tree. The starving devices kept the diode's length in every
  one, because at equal W/L the nfet diode's gate voltage at 92 uA falls from 873 mV at l=0.3 to 825 mV at
  0.6 and 786 mV at 1.2. xbase took l=2, with its width set for the base current against the bias block's
  l=1 diode. In single operating points at -40, 27 and 125 C on tt, ss and ff, that copy stays within
  about 2 % of its tt value, while an l=3 copy moves by 6 % over temperature at tt. These operating points
  and the band 0 runs below are design runs outside bench/.

  | Attempt | xbase | xdiode, xpcopy | xps | xndiode | xns | Result at tt |
  |---|---|---|---|---|---|---|
  | 1 | 3.1/2 | 4.8/0.6 | 4.8/0.6 | 4.8/1.2 | 4.8/1.2 | band 0 at 2.8 GHz and band 15 near 800 MHz, the model bench stopped on a run with too few edges |
  | 2 | 3.2/2 | 2.4/0.6 | 1.92/0.6 | 1.2/0.9 | 0.96/0.9 | jitter 21.9 ps (mirror 18.3, ring 10.9), see below |
  | 3 | 3.2/2 | 2.4/0.6 | 1.92/0.6 | 1.2/1.2 | 0.72/1.2 | band 4 at about 700, 756 and 870 MHz at -40, 27 and 125 C, the model bench stopped in its drift run |

  Sizes are W/L in um. Finger counts (xbase 8, diodes 4, starving devices 8) were kept.
- Attempt 2 on the DCO bench at tt (`signoff sim signoff/ligclk.toml dco --corner tt`):
  `overlap_pct = 24.7`, `kdco_khz = 87.8`, `drift_pct = 4.52`, `budget_margin_pct = -0.97`, range 346 to
  1402 MHz, DAC monotonic. The model bench gave drift of -4.2 and
  +4.7 % against -1.5 and -2.4 % before. Overlap and the drift budget fail, so slow and fast were not run.
- What broke: wider starving devices put more junction on sp and sn, and those nodes hand their charge to
  each edge, so the ring is no longer starved (attempt 1). At equal width the longer copies made band 0 run
  29 % faster at mid-code (l=0.6 and 0.9, no trim), which we put down to a long copy holding its current
  through the edge. Narrower copies brought band 0 at code 0 back to 1.17 GHz, but its fine range stayed
  smaller. The longer mirrors also undo
  the temperature compensation, which was set on the short ones.
- Where attempt 2 left it: xndiode still gives 61 % of the mirror's density at 1 MHz and xbase 27 %, so
  xbase alone stands for about 9.5 ps. The ring's own 10.9 ps and the other 5 ps of the loop leave about
  9 ps for the whole mirror under 15 ps.
- Fix: not found, and dco.spice keeps its committed mirror. Sizing in the DCO alone can't reach the limit.
  xbase can only grow at a longer length if the bias block's DCO diode (xmd2) takes the same length, and
  long starving devices need the drift compensation set again.

## Bench time

- Seen: `python3 bench/dco.py --corner tt` took 589 s of CPU, and 516 s at slow. Its 31,000 time points
  all carry the whole DAC, whose 350 devices make a point cost about 14 ms against 2 ms without them.
  The reach runs took about 145 s each.
- Cause: every run started with a direct Newton try that failed before gmin stepping, measured 6 to 10
  cycles where 4 do, and ran about two cycles past its last edge. The mid-code run repeated the first
  cycles of the 60 ns run and had a probe of its own.
- Fix: KLU and `noopiter` in the decks, which leave every frequency as it was to seven digits. Runs
  measure four cycles after four left out and end half a cycle past the last edge they need. Read from
  the old runs' own waveforms, four cycles after three moved the least overlap by -0.18 points at slow,
  because bands 0 and 1 start slowly there, and four after four by +0.002. The mid-code figures now come
  from the first cycles of the 60 ns run, whose step comes from the band's ends with 4 % in hand. The
  sweep's probe is 5 ns long. In the reach, the band between the end bands is timed from them without a
  probe, with 1/f straight in the band, which predicted band 5 at tt within 0.3 %.
- Tried and dropped: a step from each run's own predicted period rather than from the faster run before
  it. It saved another tenth but moved band 15 at code 0 by -0.044 % at tt and the least overlap by
  -0.29 points at slow, as the trapezoidal error at 52 steps a cycle is about -0.1 % (a run at half the
  step read 0.1 % higher). Device bypass cut a point's cost by a quarter and moved the frequencies by up
  to 0.19 %.
- Result: 334 s at tt and 317 s at slow on a loaded machine, about 24,000 time points. Against the old
  runs, tt gives `f_high_mhz = 1423.11` (1423.33), `overlap_pct = 49.667` (49.646), `kdco_khz = 98.692`
  (98.687), `drift_pct = 2.351` (2.346) and `budget_margin_pct = 3.532` (3.538). Slow gives 1094.22
  (1094.32), 39.405 (39.427), 85.140 (85.166), 2.632 (2.636) and 0.2236 (0.2231). `f_low_mhz` moved by
  less than 0.001 %. `settle_offset_lsb` reads 7.55 and 11.22 against 6.81 and 10.45, since the mid-code
  frequency is now read over four cycles, and `settle_tail_lsb` 2.58 and 6.55 against 2.42 and 6.47, a
  change of 0.002 % in either window's frequency from the 60 ns run's slightly different step.
  `python3 bench/dco.py --reach` at -40 C takes 50 s at tt and 52 s at slow against 166 and 157 s, with
  `reach_900_pct` 49.337 and 12.072 (49.360 and 12.083), `reach_700_pct` as before to 0.001 and
  `reach_800_pct` 6.492 and 2.659 (6.460 and 2.643). At fast the bench takes 310 s against 628 s, with
  1907.33 MHz (1907.60), 58.349 % (58.319), 102.845 kHz (102.817), 6.824 % (6.821) and 1.497 (1.500), and
  the reach at -40 C 70 s against 146 s, with 104.537, 5.321 and 6.234 (104.567, 5.320 and 6.199).

## Temperature ramp loses lock at fast

- Seen: the model bench at fast (`signoff sim signoff/ligclk.toml model --corner fast --out
  build/dco-model-fast`) gives `ramp_lock_held = 0`. Band 12 at code 1024 drifts by +0.86 % at -40 C and
  -6.86 % at 125 C against 27 C, and the run prints `ramp_relock_req = 1`, `ramp_worst_error_ps = 56.8` and
  `jitter_rms_ps = 37.387`. CI's model benches give the same figures at fast and hold lock at tt and
  slow.
- Cause: the loop runs out of tracking rate, not out of range. On the ramp from -40 C, lock falls at
  118.8 C with the code near 1100 in band 11, well inside the relock window of 256 to 1792. Between 27 and
  125 C the band falls by 0.07 %/K, so the integral path has to move about 0.15 LSB a cycle against a Ki of
  0.19 LSB. b then holds one value for 32 cycles, which the lock detector reads as a loss.
- Fix: not found. dco.spice and bias.spice keep the committed mix.

Attempt 1 changed nothing in the design. The ramp alone (`model.sequencer.temperature_ramp`) was run on
that bench run's params.json with the 125 C entry of the drift table set to other values. This was a design
run outside bench/.

| Drift at 125 C | Lock held | relock_req | Code range | Worst error |
|---|---|---|---|---|
| -6.86 % | no | yes | 185 to 1147 | 56.5 ps |
| -6.6 % | yes | yes | 185 to 1122 | 54.1 ps |
| -6.0 % | yes | yes | 185 to 1069 | 49.9 ps |
| -5.0 % | yes | yes | 185 to 984 | 41.6 ps |
| -4.5 % | yes | no | 517 to 942 | 38.2 ps |

Neither the band search's sizing window (400 to 1650) nor the loop's range decides the outcome. A drift
of at most about 6.6 % at fast holds lock, and 5 % leaves some margin.

Attempts 2 and 3 raised the beta share of both lines, xmd1 and xma1 from 0.42/1.7 to 0.42/1.05. In
operating points of the copies alone (a design run outside bench/), that takes the share from 0.110 to
0.187 of a beta unit at tt and 27 C. The narrow copies lose share as they warm. From -40 to 125 C,
0.42/1.05 falls by 10 % at ff and 25 % at ss, against 7 % and 9 % for a 1.26/2.2 copy, so the narrow copy
gives ff more of the rising current than ss. Both corners want that.

| | Committed | Attempt 2 | Attempt 3 |
|---|---|---|---|
| Beta share, xmd1 and xma1 | 0.42/1.7 | 0.42/1.05 | 0.42/1.05 |
| Threshold share, xmd4 and xma4 | 3.9/1 | 3.82/1 | 3.76/1, to hold the line current at fast and -40 C |
| Model bench at fast: band, code | 12, 871 | 13, 1136 | 12, 874 |
| Drift at -40 / 125 C | +0.86 / -6.86 % | -0.06 / -5.17 % | -0.13 / -5.17 % |
| `ramp_lock_held`, worst error | 0, 56.8 ps | 1, 44.6 ps | 1, 42.3 ps |
| `kdco_khz` | 101.43 | 98.23 | 101.40 |
| `jitter_rms_ps` | 37.387 | 37.756 | 37.395 |
| DCO bench at fast: `budget_margin_pct`, `drift_pct` | 1.50, 6.82 | 3.20, 5.14 | 3.18, 5.14 |
| DCO bench at slow: `budget_margin_pct`, `drift_pct` | 0.224, 2.63 | 0.179, 3.15 | -0.375, 3.21 |
| Step in use at slow | 13.67 % | 12.53 % | 13.62 % |

The commands were `signoff sim signoff/ligclk.toml model --corner fast --out build/dco-model-fast-a2`
(`-a3`) and `signoff sim signoff/ligclk.toml dco --corner fast --out build/dco-dco-fast-a2` (`-a3`, and
`--corner slow` into `build/dco-dco-slow-a2` and `-a3`). The committed column's model figures come from
`--out build/dco-model-fast`, and its DCO bench figures from CI's DCO benches of the committed netlist.
The DCO bench at tt was not run on either attempt.

- What broke: attempt 2 also raised the line current by about 2 %. That moved the fast corner's 800 MHz
  band from 12 to 13, with 98.2 against 101.4 kHz per LSB, and the jitter rose by 0.37 ps, most of it in
  `jitter_mirror_ps` (34.75 against 34.29). At slow the same shift moved 800 MHz within band 2 to where the
  largest step in use is smaller, which hid the larger drift. Attempt 3 held the current, which kept band
  12 and the jitter within 0.008 ps, but slow's cold drift of -3.2 % then breaks the drift budget.
- Where it stands: at fast, 800 MHz sits at the boundary between bands 12 and 13 (815.9 and 781.6 MHz at
  mid-code and -40 C). A change of more than about 0.2 % in the line current moves it to band 13.
  Slow's margin of 0.22 % leaves no room for more of the beta current at the same band positions. The
  ramp at fast wants either a compensation that separates ff from ss further than the narrow copy does,
  or more tracking rate in the loop.
