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
- Fix: not found by sizing, and dco.spice kept its committed mirror. Sizing in the DCO alone can't reach the
  limit. xbase can only grow at a longer length if the bias block's DCO diode (xmd2) takes the same length,
  and long starving devices need the drift compensation set again. The degenerated and scaled tuning path
  below replaces this mirror.

## Degenerated and scaled tuning path

The tuning path now has res_high_po resistors under its nfet mirrors, and the DCO is scaled by 2.5 in current
and width: starving devices, mirrors, band capacitors and switches, the fixed capacitors, the ring's wire
estimates, the base current and the DAC's cell sinks (w=5 against w=2). The ring inverters are three times the
first ring's, and the output tap keeps its size (both below). The kit's res_high_po has no flicker
model, so the resistors add only thermal noise in these runs. Real high-resistance poly has some flicker of its
own, which the estimates below do not hold.

| Resistor | Value | Drop at tt, code 1024 | Drop at ss, 1.71 V, -40 C, code 1024 |
|---|---|---|---|
| xrbase, under xbase | 1.5 kohm | 0.310 V | 0.307 V |
| xrmd2, under the bias block's xmd2 | 15 kohm, later 7.5 kohm at twice the current | 0.314 V | 0.320 V |
| xrndiode, under xndiode | 1.1 kohm | 0.252 V | 0.243 V |
| xrns1 to xrns3, under xns1 to xns3 | 310 ohm | 0.12 V | 0.15 V |

The first three are operating points of the bias block, DAC and DCO on the committed netlists, the last a DC
run of the n-side mirror alone with 230 uA in its diode (design runs outside bench/).

The reach bench reads the ring's headroom in band 0 at code 1650, where it is least starved. At ss, 1.71 V and
-40 C (`signoff sim signoff/ligclk.toml reach --corner slow`, its -40 C run) it gives `reach_900_pct = 6.63`
against 12.07 for the first ring, `sn_peak_mv = 470.9`, `sp_dip_mv = 291.3` and `rise_fall_pct = 1.73`.

### Base source without headroom at ss and -40 C

- Seen: with xbase at 20 units and xmd2 at 2, both at 0.3 V, operating points at ss, 1.71 V and -40 C put
  itune at 0.43, 0.39 and 0.38 V at codes 0, 1650 and 2047. xbase's source sat at 0.309, 0.297 and 0.294 V
  against 0.329 V under the bias diode, so the base ran 6 to 11 % short.
- Cause: the pfet diode holds itune low at ss and -40 C, which leaves xbase about 0.1 V of drain-source.
- Fix: xbase at 40 units and xmd2 at 4, half the unit current density, so that xbase needs less drain-source.
  The source then sits at 0.317, 0.308 and 0.306 V against 0.330 V, 4 to 7 % short, and at tt 1.3 % short.

### n-side mirror at 0.3 and 0.15 V

- Seen: xndiode at 30 fingers over 1.3 kohm and each xns at 20 fingers over 326 ohm gave a current ratio of
  2.33 at tt in a DC run at 230 uA, and 2.51, 2.20, 2.37 and 2.15 at ss -40 C, ss 125 C, ff -40 C and ff
  125 C. xns dropped 0.21 V at ss and -40 C. In a transient of band 0 at code 1650 at ss, 1.71 V, -40 C the
  ring ran at 1273 MHz with a 163 ps rise against a 115 ps fall, and band 15 at code 400 at the fast corner ran
  at 781 MHz, above 700. These were design runs outside bench/, with the wire estimates not yet scaled.
- Cause: the diode runs at a lower current density than its copies, so the ratio follows the difference of
  their gate voltages, which moves with process and temperature. The ring's wire estimates at their old
  values left each node at about 85 % of the scaled capacitance.
- Fix: 0.25 V under the diode at 40 fingers and 0.13 V under each xns at 17 fingers, and the ring's wire
  estimates scaled with the widths. The same runs then gave 1069 MHz with 175 ps against 154 ps at ss and
  -40 C, 742 MHz for band 7 at code 1024 at tt (744 MHz for the first ring), and 687 MHz for band 15 at code
  400 at the fast corner.

### Ring stalls at ff, 1.89 V, 125 C with high resistors

- Seen: the DCO bench on that crossing (`python3 bench/dco.py --cross ff,1.89,125,high`) stopped with "0 rising
  edges after the first 4". Band 0 at code 0 gave four edges and then settled with every ring node at
  0.99 V, and at code 400 it stopped after six. The first ring runs there, and also at 150 C and at 1.98 V.
- Cause: not fully understood. The stall follows the inverters' strength against the n-side starving
  current. In 20 ns runs of band 0 at code 0 on that crossing (design runs outside bench/), xns at 20 fingers
  stopped sooner than at 17, and 15 or 14 fingers ran. Inverters of 20/10 um ran, and 10 or 20 fF on each sn
  node instead of 2.5 fF stopped sooner. Without xrns the ring ran, so the degeneration takes part.
- Fix: xns at 15 fingers and the inverters at 18/9 um, three times the first ring. At 150 C and at 1.98 V on
  the same crossing the ring then keeps running, as the first ring does, while 14 or 15 fingers with 15/7.5 um
  inverters stop there. The ring lost about 8 % of speed, which the DCO line's current, 9 % above the DAC
  line's, makes up.

### Drift of the degenerated n-side mirror

- Seen: with the committed line mix, the DCO bench (`signoff sim signoff/ligclk.toml dco --corner C`) gave
  `drift_pct = 4.39`, 1.02 and 9.51 at tt, slow and fast, against 2.35, 2.63 and 6.82 for the first ring, and
  `budget_margin_pct = 3.41`, 4.84 and 0.22.
- Cause: the n-side ratio falls by about a tenth from -40 to 125 C, since the diode's gate voltage falls
  faster with temperature than that of its denser copies. A matched n-side mirror (0.13 V under the diode
  as under its copies, 10 fingers) drifted as the first ring did in single runs at code 1024: band 6 at tt
  at -1.0 / -1.2 % against +2.4 / -4.4 %, band 13 at fast at +1.6 / -6.4 % against +5.4 / -9.6 %. Its diode has
  a quarter of the gate area, though, and xndiode already gives 27 % of the mirror's noise density at 1 MHz
  in the tt model run below, so by that split the matched mirror would give about 10 ps where this one gives
  7.6 ps.
- Fix: the unmatched mirror, with a larger beta share in both bias lines. Single runs at code 1024, -40 /
  125 C against 27 C (design runs outside bench/), first on the ring with 17 starving fingers and 15/7.5 um
  inverters:

  | xma1, xma4 (DAC line) | band 13 at fast | band 6 at tt | band 2 at slow |
  |---|---|---|---|
  | 0.42/1.7, 3.9/1 (committed) | +5.4 / -9.6 % | +2.4 / -4.4 % | |
  | 0.84/1.7, 3.68/1 | +4.5 / -8.1 % | +1.5 / -3.0 % | -1.4 / +1.2 % |
  | 1.26/1.7, 3.46/1 | +3.6 / -6.9 % | +0.8 / -1.9 % | -1.6 / +2.2 % |

  and then on the final ring (next section), with the DCO line 7.5 to 9 % above the DAC line:

  | xma1, xma4 (DAC line) | band 12 at fast | band 5 at tt | band 2 at slow |
  |---|---|---|---|
  | 1.26/1.7, 3.46/1 | +4.1 / -7.8 % | +1.1 / -2.7 % | -2.2 / +1.5 % |
  | 1.68/1.7, 3.32/1 | +3.2 / -6.5 % | +0.3 / -1.5 % | -2.5 / +2.5 % |
  | 2.1/1.7, 3.18/1 | +2.3 / -5.1 % | -0.5 / -0.3 % | -2.9 / +3.6 % |

  We took the last, five times the former beta share, with xmd1 and xmd4 at 2.3/1.7 and 3.48/1. The DCO bench
  then gives `drift_pct = 0.44`, 3.51 and 5.05 and `budget_margin_pct = 7.13`, 2.68 and 4.40 at tt, slow and
  fast, with the 800 MHz band in band 5, 2 and 12.

### DAC gain above the first ring

- Seen: `kdco_khz = 107.1`, 105.3 and 108.7 at tt, slow and fast, against 98.7, 85.1 and 102.8 for the first
  ring, with the DAC at about 38 % of the base current against 40 % before.
- Cause: the unmatched n-side mirror's ratio rises with current, from 1.58 at 150 uA to 1.79 at 230 uA and
  1.86 at 320 uA in the DC run, since the diode's larger resistor takes a growing share of the gate voltage.
  The ring's n-side current then grows about a fifth faster than its tuning current.
- Fix: none yet. The fine range is 27.7 to 28.7 % against 20 % planned, so the DAC's full scale could be
  trimmed, but the cell sinks would then leave the bias lines' unit.

### DAC steps with w=5 sinks

- Seen: the DCO bench at slow gives `dac_min_step_lsb = -1.72`, at the carries into the unary cells. Operating
  points at slow put the steps at 31 and 1023 at -1.83 and -1.78 LSB, against +1.52 and +1.54 for the first
  DAC.
- Cause: the sinks are w=5 and the reference diodes w=2. The narrow-width shift between the two widths moves
  the binary line's weak-inversion current more than the unary line's, and the binary cells come out about
  9 % heavy. A w=5 binary reference (xref2) on the 36 w=2 units of xnd2 made them 2.7 times heavy, with
  `dac_min_step_lsb = -53` on the DCO bench at slow.
- Fix: the reference diodes in w=5 units as well. xnd1 at 8 units of w=5, xref2 at w=5 and xnd2 at 36 units of
  w=5 gave steps of +1.86, +2.60 and +2.90 LSB at slow, tt and fast, and xnd2 at 34 units gave +0.10, +0.87 and
  +1.19 LSB, in operating points outside bench/. xnd2 at 35 units sits between, and dac.spice takes it. The
  DCO bench then gives `dac_min_step_lsb = 0.984` and 1.007 at tt and slow, with a largest step of 1.78 and
  1.06 LSB (`signoff sim signoff/ligclk.toml dco --corner C` on the merged netlists). These diodes belong to the
  cell biases, which this netlist does not yet change.

### Start from all ring nodes low

- Seen: the model bench at fast stopped with "4 edges from 1e-10 to 6.57e-09 s after the first 3, need 5".
  Its period probe at 27 C read 0.657 ns against 1.232 and 1.354 ns at -40 and 125 C.
- Cause: from all ring nodes low, out gave four short cycles before the ring settled, against two for the
  first ring, and the probe timed two of them. With the output tap and its dummies at the first ring's size,
  the same probe deck gave two short cycles again.
- Fix: xbp1 to xbp3 and xbn1 to xbn3 at 1/0.5 um. Their gates add a few fF to ring nodes that carry 30 fF
  and more.

### Jitter of the new tuning path

The model bench (`signoff sim signoff/ligclk.toml model --corner C`) on the committed netlists gives:

| Corner | `jitter_rms_ps` | mirror | ring | quantisation | transconductor | bias |
|---|---|---|---|---|---|---|
| tt | 10.79 | 7.62 | 4.89 | 5.04 | 2.70 | 0.91 |
| slow | 11.32 | 7.91 | 5.47 | 5.04 | 2.86 | 0.81 |
| fast | 10.56 | 7.55 | 4.51 | 5.11 | 2.43 | 1.17 |

The mirror's own share fell from 33.4 to 7.6 ps at tt. At 1 MHz the pfet diode gives 43 % of its density,
xndiode 27 %, xpcopy 23 % and xbase 7 %. These totals leave out the FM from the DAC's lines, which the bench
measures but which the truncation term overwrites under the same name. Counted apart from the same runs'
params.json, the DAC's lines give 13.9, 17.1 and 15.0 ps, and the totals are 17.6, 20.5 and 18.3 ps. Most of
it is the unary reference chain (xref1, xnd1, xpd1, xpc1), which a low-pass on the unary line removes. With
that chain left out by its share of the raw noise files, the DAC's cells give 3.9, 4.6 and 3.8 ps and the
totals are 11.5, 12.2 and 11.2 ps. These last figures are estimates outside bench/, not bench output. The same
runs hold lock through the temperature ramp at every corner (`ramp_lock_held = 1`, worst error 15.2, 41.5
and 44.0 ps).

With the DAC's unary line filtered, the bias block's DCO line at twice its former current, the reference
diodes in sink units, and the model bench counting the DAC's lines and every resistor, the merged netlists
give (`signoff sim signoff/ligclk.toml model --corner tt`, then `--corner slow,fast -j 2`):

| Corner | `jitter_rms_ps` | pfet diode | pfet copy | nfet diode | base | n-side starving | p-side starving | inverters | DAC cells | DAC filter | quantisation | bias |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12.04 | 5.09 | 3.81 | 4.19 | 2.83 | 4.19 | 1.94 | 2.40 | 3.86 | 1.28 | 4.98 | 1.15 |
| slow | 13.07 | 5.63 | 4.11 | 4.30 | 3.32 | 4.73 | 2.63 | 2.80 | 4.60 | 1.33 | 4.66 | 1.09 |
| fast | 11.70 | 4.97 | 3.66 | 4.14 | 2.52 | 3.78 | 1.61 | 2.31 | 3.80 | 1.70 | 5.13 | 1.36 |

The tt row comes from a second run at tt (`signoff sim signoff/ligclk.toml model --corner tt`) on the same
netlists, which read 12.039 ps. The "DAC filter" column is the bench's `dac_other` group, which holds the new filter's bars, capacitor and
bypass. jitter_rms is met at every corner and the 12 ps stretch at fast only. What is left is spread over
the pfet side, which stays undegenerated because itune already leaves xbase about 0.1 V of drain-source at
ss and -40 C, the DAC's cell sinks, the n-side mirror and the modulator. The same runs hold lock through the
temperature ramp at every corner, with the worst error 43.6 and 48.8 ps at slow and fast, and relock_req
rises at fast (code 171 at the ramp's end against the window's 256).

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
- Fix: not found by the mix alone, and dco.spice and bias.spice kept the committed mix. The scaled ring with the
  degenerated mirror and five times the beta share (Drift of the degenerated n-side mirror, above) holds
  lock through the ramp at every corner, with band 12 at fast drifting +1.87 and -5.74 % at -40 and 125 C.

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

## Lock rows on the scaled DCO

- Seen: the first lock runs on the scaled DCO locked late at every corner (46, 46 and 14 held cycles at tt,
  slow and fast, lock from cycles 64, 64 and 96, design-time runs of 54f81b2).
- Cause and fix: the lock decks started with the DAC at code 0 in the operating point, and the step to the
  preset code left its charge on the new filtered unary line (doc/failures/behav.md, section Settling run
  started 4.6 LSB from its own lock). With the DAC started at its code, slow locks from cycle 32.
- Still missed: lock_by_60, lock_tt and lock at tt and fast, where the first 32-cycle block holds one 1 too
  many and lock comes at cycle 64, so the 110-cycle settling run holds 46 cycles. Three attempts are
  recorded in doc/failures/behav.md, section Lock asserted at cycle 64 at tt and fast, and the rows stand in
  signoff/pending with their best figures, lock from cycle 64 and 46 held cycles.
