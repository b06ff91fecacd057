# Behavioural stand-ins: failures

## Detector charge depended on the time step

The detector stand-ins without the feedback DAC, given a 20 ps phase error, stepped the integrator by
41.7 mV a cycle at a 25 ps maximum step and by 30.8 mV at 2 ps. The first versions made every edge from
B-sources and a few fF, and ngspice judges truncation error on charge with chgtol at 10 fC, so nothing
placed time points on the 1 ps switch of the gm current. We moved every state and every edge onto a
1 pF node scaled 0 to 1, and made the gm and feedback switches 10 ps states of their own.

## Output RC drivers rang

With 100 ohm drivers into 5 fF and steps of about 10 ps, the trapezoidal rule rang on the output nodes and
moved the 50% crossing of fb by up to 0.3 ps from cycle to cycle in the oscillator check. Outputs are now
ideal sources that follow the edge node, and the load capacitance no longer shapes the edge.

## Default trtol left a 10% error

At trtol=7 the charge of a 20 ps pulse difference was 10% high at a 1 ns maximum step. At trtol=1 it was
within 0.2%. ngspice sets trtol=1 itself in any deck with an XSPICE device, which the loop always has
(d_cosim, and the oneshot in dco_behav and osc_behav), so the checks run with trtol=1 and pfd.spice says so.

## Linear edges lost their start time

Slew-limited edges were tried to remove the small dependence of a pulse's falling edge on its width.
A linear ramp shows the step control no curvature, so each ramp started at the middle of whatever step
held the switch, and the integrator step fell from 31.7 mV to 23.6 mV at a 1 ns maximum step. We went
back to exponential edges of tedge/2.2, whose width dependence is under 0.1 ps for the 150 ps reset pulse.

## Oscillator edges were stepped over

The first osc_behav took 4 time points a reference cycle at a 5 ns maximum step and missed whole edges.
Truncation error control cannot see a sharp edge coming, and a pacing node shaped as the log of a sine
did not help, because the steps outgrew the distance to the edge. A oneshot now sets breakpoints at the
predicted start and mid-swing of each edge. Its trigger comes a quarter period ahead, and when the step
reached 5 ns that trigger was stepped over and the first edge came 75 ps late, so the deck's maximum step
must stay under a quarter of the fb period (5 ns at 50 MHz). At 2 ns it takes 77 points a cycle.

## Long edge tails cost time points

With tanh edges the load capacitor on fb kept the steps short for hundreds of ps after each edge,
because its current stayed above abstol. A quintic smoothstep with flat ends halved the points a cycle
(from 167 to 83) in dco_behav and osc_behav.

## B-source pow() of a negative base

ngspice evaluates pow(x, y) as |x|^y, so the smoothstep went to -1.575 V on its low side. It is now written
with products only. pow(x, 20) with x near zero also stopped the operating point with "-1, -inf out of range"
from its derivative. The full-reset test in osc_behav is now a tanh threshold.

## Filtered bias lines lagged

With fast high, bias_behav shorted the filter resistors onto the unit device, which then had to charge
10 pF with 10 uA, and the DCO line carried 6.4 uA instead of 10 uA 1 us after fast fell. The short is
now a 100 ohm copy of nbias that does not load the unit device.

## Operating point with every stand-in in one deck

The operating point failed (gmin and source stepping) because dco_behav started at mid-swing and
div2_behav, clocked at its threshold, had no DC solution. The DCO phase now starts at 3/4 cycle with
out low, and div789_behav takes its modulus at the operating point as well as in reset.

## Common-mode sense of the wrong sign

The first gm_behav and integ_behav passed cmfb as the common-mode voltage itself, rising with it. The
transistor integ drives cmfb as the gate of a pfet diode, which falls as the common mode rises, and the
transistor gm mirrors it with a unit pfet. Swapping either cell alone for transistors would have made the
common-mode loop positive. Both stand-ins now use the PDK's pfet on cmfb as the cells do. The DAC's LSB was
likewise set from the transistor cell (10 uA/1024) rather than the 100 nA first assumed.

## Parameter sums inside B-source expressions

gm_behav sank 16% too much in range 00, and 2.5 uA with its switch off, because ngspice pastes {ifeed+itrim} into a
B-source expression as (ifeed) + (itrim) without outer parentheses, so a division by it took only ifeed
and added itrim times the next factor. The same error was in the dco_behav frequency law. Sums are now
written as ({ifeed}+{itrim}).

## Fitted oscillator stalled the settling run

- Seen: `python3 bench/loop.py --presets ... --runs settling` at tt, with the transistor DAC, stopped at 94.6 ns
  with "Timestep too small", first on the stand-in's output source and, with that source behind a resistor,
  on another source at the same time point. The same deck without the stand-in's oneshot ran through.
- Cause: the oneshot that paced time points onto fb's edges set a breakpoint of zero width when its trigger
  came late against a frequency that the DAC had just moved.
- Fix: no oneshot. The settling run's 100 ps largest step and the PFD's own edges place the time points, and
  the stand-in's check runs at a 20 ps largest step. Without the breakpoints the first edge after release
  lands within 1.1 ps of its expected time and a frequency step within 0.06 ps, so those two limits of the
  check are 2 ps and 0.1 ps. The frequency also follows the current through a 100 ps pole (the starving
  mirror's), and fb is driven through 100 ohm.

## Ring run without an operating point

- Seen: the lock run's DCO deck (DCO, DAC, dividers and driver on the package) spent minutes in gmin and
  source stepping and then hung in the transient operating point, with or without `.ic v(n1)=0` on the ring.
- Cause: div789 was released at time zero, so the operating point had to find a state of a free-running
  TSPC divider clocked by a ring that has none.
- Fix: the divider is held in reset through the operating point and released at 2 ns. The operating point
  then converges at once.

## Package ringing in the settling run

- Seen: with every pair behind 1 nH and 0.5 ohm into about 100 pF, the settling run took twice the time
  points of the run on ideal pins (1259 against 531 in the 28 ns probe at tt), and a reference cycle cost
  about 25 s of CPU.
- Cause: each edge rings the package against the decoupling at 250 to 350 MHz with a Q of 3 to 6, and at
  reltol 1e-4, which the integrator needs, the step control follows the ringing for most of the cycle.
- Fix: the settling run, whose oscillator is behavioural and feels no supply, takes ideal pins. The DCO
  run and both slices keep the package.

## Filter products undefined at the release

- Seen: after the loop filter's products became registers loaded on every clock edge, the first code after
  the release would have been computed from unloaded registers.
- Cause: on the chip the reference runs through the reset, but the lock decks start the reference after the
  release.
- Fix: the d_cosim wrapper loads the product registers from their inputs at the release of rst_n.

## Deposited history lost bits

- Seen: a lock history of 0xaaad5555 passed to iverilog as `-P...=2863355221` came out as 0xaaab5555.
- Cause: iverilog's -P takes a decimal above 2^31 through a signed 32-bit value.
- Fix: the history goes as a sized hex literal (32'haaad5555).

## Slice drifted out of lock

The first tt slice started in lock (its first phase error matched the settling run's to 0.1 ps) and then drifted
by about 31 ps a cycle, so TIE read 282 ps and the spur −31.05 dBc (ideal pins, 50 steps a DCO cycle). Its ring
ran at about 801.2 MHz where the 200 ns DCO run that set the preset gave 800.1 MHz. Two causes are likely and
neither is confirmed: the ring is not settled after 200 ns (its floating band plates still move it by about
120 ppm per 50 ns), and the DCO run uses reltol 1e-3 where the slice uses 1e-4.

About half of the drift was the step control. The DCO run has no XSPICE device, so it ran at trtol 7 while the
slices ran at 1 (CI at tt: 159 ps in ten cycles). With both at 7 (lock run at tt in the next note) the slice
drifted 81 ps, TIE read 84.71 ps and the spur −44.23 dBc. Most of the rest is reltol: the DCO run at reltol 1e-4 read
801.29 MHz against 800.95 MHz at 1e-3, 429 ppm or 8.6 ps a reference cycle. A lock run at tt from the same
block presets with the DCO run at reltol 1e-4 (preset code 793 against 796, 351 s of CPU for the DCO run
against 184 s) drifted 31 ps in ten cycles, with TIE 33.74 ps, spur −55.80 dBc, held_cycles 76, lock_cycle 34,
counts 16, correction sign +1 and power 5.205 mW. The 3 ps a cycle left matches the ring's own tail (162 ppm
per 50 ns). The bench still runs the DCO run at reltol 1e-3.

## Lock run CPU time

- Seen: the settling run at tt cost 1553 s of CPU for 140 cycles (2237 s in CI), about 11 s a reference cycle
  where the detector bench takes 2 s for the same detector, and each slice about 2000 s for ten cycles.
  ngspice's counts (rusage) on six cycles of the settling deck: 520 accepted and 160 rejected time points a
  cycle, device evaluation 70 % of the transient's time and the matrix factor 16 %, and 21 s a run to expand
  the kit's device subcircuits. The deck holds about 760 MOSFETs: the DAC 350, the detector 218, the DAC's
  68 line drivers and the other bench inverters about 160, the bias 24. With trtol 7 and bypass (below), the
  DAC's stand-in in its place cut the transient's time from 50 s to 19 s and the expansion from 21 s to 7 s,
  and the bias's stand-in cut the transient's time by 11 %. The fitted oscillator and d_cosim were not
  measured apart.
- Cause: ngspice sets trtol to 1 in any deck with an XSPICE device, so the step control kept a step of a few
  tens of ps for most of each cycle. The DAC's cells and drivers stand still between code changes and were
  evaluated at every iteration all the same.
- Fix: the lock decks take back the default trtol of 7 (`set xtrtol=7`), as the detector bench runs, and the
  settling run bypasses the devices whose voltages stand still (`bypass=1`). With trtol 7 the 200 ps
  largest step bound only the quiet part of each cycle, so it went to 400 ps, with the 200 ps run as the run at
  half the step. The lock takes 36 cycles at tt and 32 at slow and fast, so 110 cycles leave 64 held cycles
  and 10 to spare. The two slices share one probe, because the first fb edge comes before the first
  reference edge can move the code.
- Decks with the ring keep bypass off. The DCO run (reltol 1e-3) with bypass read 805.45 MHz and a tail of
  1180 ppm against 800.95 MHz and 145 ppm without, because a bypassed device keeps its old charges and the
  floating band plates stall. A slice with bypass drifted 129 ps in ten cycles against 88 ps without.

Settling runs at tt from the same presets (band 5, code 796, offset 0), 140 cycles:

| Settling run | CPU s | held_cycles | lock_cycle | settling_error_end_ps |
|---|---|---|---|---|
| trtol 1, 200 ps, as before | 1553 | 104 | 36 | −10.52 |
| trtol 7, 200 ps | 996 | 104 | 36 | −7.47 |
| trtol 7, bypass, 200 ps | 797 | 104 | 36 | 7.05 |
| trtol 7, bypass, 400 ps, kept | 717 | 104 | 36 | −9.86 |

The four runs agree within 2 ps over the first 13 cycles, the acquisition, and part later because the
modulator's bit pattern in lock differs. Bypass moved the phase by about 0.3 ps a cycle before lock, a
DAC current about 1e-4 off, which is reltol's own size. The last error is one sample of the limit cycle in lock
(rms 6.1 to 6.8 ps over the last 64 cycles of every run, mean within 1 ps of zero), so any change of the step
control moves it by up to 18 ps. The same bench gave −10.52 ps here and 3.08 ps in CI. The first 110 cycles
of the kept run give held_cycles 74, lock_cycle 36 and a last error of −10.53 ps.

Slices at tt from the settling run with trtol 7 and bypass (start error 7.05 ps), ideal pins, 50 steps a DCO
cycle, against CI's slices (trtol 1, start error 3.08 ps):

| Slices | CPU s, first + second | counts | correction_sign | power_analog_mw | tie_pp_ps | spur_dbc |
|---|---|---|---|---|---|---|
| CI, trtol 1 | 2074 + 2083 | 16, 16 | +1 | 3.602 | 173.80 | −37.14 |
| trtol 7, one probe | 719 + 611 | 16, 16 | +1 | 3.597 | 95.09 | −43.51 |
| trtol 7, bypass, one probe | 579 + 487 | 16, 16 | +1 | 3.598 | 143.15 | −39.35 |

The whole lock run at tt (`bench/loop.py --ideal-pins --slice-steps 50 --logic-power netlist`) with the kept
settings, two ngspice runs at once and the machine loaded, against CI's:

| Lock run at tt | presets | settling run | slices | total CPU s | wall |
|---|---|---|---|---|---|
| CI, before | 1169 | 2237 | 2074 + 2083 | 7582 | about 90 min |
| kept settings | 743 | 578 | 716 + 622 | 2679 | 29 min |

Its figures: held_cycles 74, lock_cycle 36, settling_error_end_ps 1.20, counts 16 and 16, correction_sign +1,
power_mw 5.209 (CI 5.216), tie_pp_ps 84.71 (CI 173.80), spur_dbc −44.23 (CI −37.14). The presets' CPU time
includes the block benches' own changes since CI. At slow the settling run alone with the kept settings took
488 s (CI 2217 s), with held_cycles 78, lock_cycle 32 and settling_error_end_ps 2.99 (CI 108, 32 and 4.96).
The DAC's transistors are now the largest share of the settling run. Grouping the static unary cells behind
one subcircuit multiplier halved the transient's time of six settling cycles, but fb ran 25 ps a cycle early
against the separate cells, so it is not used.

## Lock runs queued behind the detector's runs

- Seen: CI of a70d8d6 ran past its 120 minutes. In the clean-clone CI of 2a61534 the lock runs started 36 minutes into the sign-off and then took about 60 minutes of wall time for about 50 minutes of CPU time a corner.
- Cause: signoff starts runs in the order of the locked rows, and the detector's 33 runs come before the lock runs. With twice as many runs as cores, the lock runs' chains (presets, ring, settling run, slices) waited for those runs and then shared the cores with them.
- Fix: .ci/run starts every run at once. The lock runs keep their priority, the block benches run at nice 5, and the detector's runs at nice 15, each waiting for one of as many slots as cores (DETECTOR_SLOTS). CI on a clean clone of 13a1ee6 took 84 minutes against 105.

## Drawn cells missing from the lock run's netlist

- Seen: with the drawn cells in ligclk.toml, the loop and detector benches stopped at once with `cells.spice lacks the cells pfd, gm, integ, fbdac, comp, retime`.
- Cause: signoff includes a netlist of the project's own by an .include line, and bench/spice.py looked for the subcircuits in the text of signoff's file alone. The loop bench also reads that text for the detector's inner nets, which its slices take over from the settling run.
- Fix: bench/spice.py writes the cells whole into the run folder with every .include expanded, and the benches read that file. The slices then find 119 nets in the detector, the leaf cells' included.

## Block bench targets that never ran

- Seen: `make bench-dco CORNER=slow` printed `Nothing to be done` and ran no bench.
- Cause: the bench-% targets were listed in .PHONY, and make applies no pattern rule to a phony target.
- Fix: a static pattern rule over the list of benches, each through `signoff sim` at the corner asked for.

## Band plates left short by the ring's operating point

- Seen: the slices drifted by 33, 88 and 14 ps over ten cycles at tt, slow and fast, and tie_pp read 42.3,
  99.9 and 19.5 ps against 30 ps. In a design-time tt lock run (`signoff sim signoff/ligclk.toml loop --corner
  tt`, ideal pins, 50 steps a DCO cycle) the code dithered between 793 and 794 as in the settling run, while
  fb drifted from +6.5 to −29.4 ps. Taken back to code 793 at 98.4 kHz an LSB, the ring ran 800.13 MHz in the
  first cycle and 800.32 MHz in the ninth, a rise of 240 ppm. With a quadratic taken out, that slice's TIE is
  12.8 ps peak to peak, so the loop's limit cycle is not what misses the row.
- Cause: the ring's operating point holds n1 at 0 (`.ic`), so n2 sits at vdd, and every floating band plate
  starts at vss. The plates of n1 and n3 thus start at their settled level, while those of n2 start about
  0.9 vdd low and are pumped up only by the off switch's junction and channel on each low swing. In the
  200 ns ring run of the sign-off's lock run of 30f42fa at slow (band 2, code 1278), the cycle means of n2's
  off plates rose from 0.20 to 0.41 V while their twins on n1 and n3 held 0.756 V from the first cycles, and
  the ring rose from 800.38 to 802.30 MHz with them, still 130 ppm an fb cycle at the end. The tt run (band 5)
  and the fast run (band 12) show the same, 0.21 to 0.37 V against 0.77 V and 0.25 to 0.36 V against 0.78 V.
  itune and nstarve hold their level to 0.1 mV from the start. The slices start from that run's state and
  creep on, which the settling run's fitted oscillator never does. On the chip a plate switched off while its
  node is high starts short in the same way, so the ring also creeps after each band change of the band
  search. No run judges how far it has settled by the preset's count.
- Fix: the ring run is split (bench/loop.py, `settle_ring`). A 100 ns run from the operating point gives the
  settled plates of the nodes that were low there, and the plates of the other node are moved onto them
  (each plate as gain × node + offset, fitted on its twins over eight ring cycles). A 100 ns run from that
  state at the same code gives the settled frequency, and a 100 ns run at the code moved onto 800 MHz by the
  fitted table's step gives the preset's frequency and the slices' state. The frequencies are taken over
  whole fb cycles after the first, because windows that cut fb cycles differed by up to 30 ppm from the
  dividers' load alone.

The runs below are at slow, from the block presets of the lock run of 30f42fa (band 2, code 1278). A script
in the run folder, not kept, called `ring_run`, `level_plates` and `move_ring`, then `settle_preset`,
`Runner.settling` (110 cycles) and `Runner.slice` for the first slice only, which is the chain of
`python3 bench/loop.py --corner slow --ideal-pins --slice-steps 50 --logic-power netlist` without the block
benches, the second slice and the logic's synthesis (its 1.614 mW was taken from the same lock run). That
command itself was not run.

| Ring run | Code | Frequency an fb cycle (MHz) | Change an fb cycle |
|---|---|---|---|
| 200 ns from the operating point, ideal pins (the lock run's) | 1278 | 801.03 to 802.26 | +412 to +129 ppm |
| 100 ns from the operating point, package | 1278 | 800.94, 801.26, 801.51 | +402, +310 ppm |
| 100 ns from the levelled plates, n2's moved by 384 to 392 mV, package | 1278 | 806.845, 806.844, 806.832 | −2, −15 ppm |
| 100 ns at the moved code, from the run above, package | 1199 | 800.113, 800.115, 800.110 | +3, −6 ppm |
| 100 ns at the moved code, from the same state, ideal pins | 1199 | 800.408, 800.407, 800.403 | −2, −5 ppm |

The settled ring runs 0.58 % above the 802.19 MHz that the creeping run gave at code 1278, and the preset
moves from 1253 to 1194. The attempts, with the first slice alone:

| Attempt | Change | Ring and slice | Slice CPU s | Phase error over the slice (ps) | tie_pp_ps | spur_dbc |
|---|---|---|---|---|---|---|
| CI of d1c07c2 | none | ideal pins | | drift of 88 | 99.9 | |
| 1 | plates levelled, preset moved 79 LSB by the fitted table without a run at the moved code | package | 1249 | +2.3 to −232.1 | 256.64 | −34.36 |
| 2 | as 1, with the ring run at the moved code | ideal pins, as CI | 705 | +8.2 to +7.7 | 7.08 | −64.54 |

Attempt 1 ran the ring and the slice on the package by a slip of the script. Its slice's ring held its
frequency, 801.35 to 801.47 MHz taken back to code 1199, so the creep was gone, but it ran 1.3 MHz above the
ring run on the package at the same code. The likely cause is the detector's current on vssa under the bias
lines (signoff/pending, `bias_line_return`), which the ring run without the detector does not see; no run
isolated it. Attempt 2 started from attempt 1's levelled run, whose start and levelled runs were on the
package, and ran the moved code, the settling run (held_cycles 78, lock_cycle 32, 616 s) and the slice on ideal pins. Its slice holds
the phase within 0.7 ps for ten cycles with the code at 1193, 1194 and 1198 (counts 16, lock in every cycle).
The ring runs took 1214 s for the two on the package and 176 s for the one on ideal pins. tt and fast were
not rerun, and no slice ran at 200 steps a DCO cycle.

CI on a clean clone of 1f0af92, with the settled ring start and the pass-gate cal muxes, read tie_pp of 24.52,
12.30 and 26.85 ps at tt, slow and fast, and spurs of -57.1, -60.1 and -68.2 dBc. The row holds at every
corner. A fresh clone of b392caa, before the cal muxes changed, read 14.2 ps at tt in `make lock`.

## Lock runs on two cores

- Seen: CI on a clean clone of e4c3a96 under `taskset -c 0,1` took 212.7 CPU-minutes, 121.5 of them in the
  three lock runs (2446, 2232 and 2610 CPU-s at tt, slow and fast), where the tt run took 1450 CPU-s on eight
  cores.
- Cause: not the other benches beside it. The tt run alone under `taskset -c 2,3` took 2477 CPU-s and 28.7
  minutes with its three ngspice runs at once, and 2244 CPU-s and 26.7 minutes with two (`--jobs 2`), so the
  simulations themselves run slower in CPU time when two cores are busy.
- Fix: none yet (`ci_cpu` in signoff/pending). The lock runs' own work must shrink to bring CI under 150
  CPU-minutes.

## Settling run started 4.6 LSB from its own lock on the scaled DCO

- Seen: on the scaled DCO with the filtered unary line, every settling run locked about 475 kHz below its
  preset, at code 1035.4 against 1040 at tt and 1303.2 against 1308 at slow. The first 32-cycle block swung
  to −74 ps. The lock runs of 54f81b2 (design-time, tt, slow and fast) held 46, 46 and 14 cycles, asserted
  lock from cycles 64, 64 and 96, and read TIE 20.1 to 48.3 ps (48.3 at fast). The transistor slices, which
  start from the settling run's code, ran about 670 kHz fast against the ring run at the same code.
- Ruled out, each by a run at tt:
  - DAC switching at a fixed mean code: ring runs with d0, and d0 to d2, toggling read within 0.1 to 0.2 LSB
    of the mean code.
  - The detector: a ring run with it read −3 ppm, and a deck of the fitted oscillator with the reference
    running and the PFD released left nbias_dac within 1 µV and the frequency within 20 kHz.
  - Device bypass: a lock run at tt with bypass off read the same lock code, 1035.41. Bypass was still left
    off, because in a deck with one binary cell toggling every reference cycle the bypassed unary sinks
    pumped the filtered unary line by 0.1 mV a microsecond, where without bypass it held within 1 µV.
  - Time-step control: the ring run with an XSPICE device and `set xtrtol=7` read 799.966 MHz against
    799.973 MHz without one (trtol=1 reads 800.568 MHz, 743 ppm higher).
- Cause: the logic's bridges hold every DAC line at 0 in the operating point, and within the first
  nanosecond the logic drives its own code. The step from code 0 moved itune from 700 to 598 mV in the
  settling deck, and the dump node and the tails of the unary cells with them. Their gate-drain charge lifted the filtered unary line
  by 0.27 mV (581.95 to 582.22 mV), which its 15 µs time constant kept through the whole run, so the DAC
  gave about 4.6 LSB more current than at the same code with the line settled. The bypassed line of the
  first tuning path was held by its diode and did not keep the step.
- Fix: the settling run and the slices start with every DAC line and its driver's input at the logic's first
  code in the operating point (`dac_initial_lines` in bench/loop.py). The line then stays within 1 µV of
  its diode through the logic's first edges (tt, 60 ns run).
- In the product the same coupling moves the line by about 0.26 µV for each LSB that the code moves, which
  the filter restores in 15 µs. That is 0.005 LSB a code step in tracking, so it is left alone. A jump of
  512 codes after fast falls would start the loop about 2 LSB off, which the acquisition gear takes out.
  This is a scaling of the one step measured, not a run of its own.

## Lock asserted at cycle 64 at tt and fast

- Seen: with the settling run started at its own lock code, the phase error is within 13 ps from cycle 7 at
  tt and fast, but lock is asserted from cycle 64, and 110 cycles leave 46 held cycles (design-time lock
  runs of 2026-12-22 15:07 UTC, and CI on a clean clone of 11e37db). Slow locks from cycle 32.
- Cause: the lock detector asserts after a 32-cycle block with 14 to 18 ones and no run of 12. At tt and fast
  the first block holds 19. The first bit is 0, from the integrator state that the trim run leaves, so the
  code first drops by the proportional step and the 40 ps step grows to 56 ps before six 1s take it out.
- Tried, each leaving 19 ones and lock at cycle 64 at tt:
  1. The DAC's start state at the logic's first code (previous note), which moved the lock code onto the
     preset and brought slow from cycle 64 to 32.
  2. Device bypass off in the settling run.
  3. The fitted oscillator's gain cut to 0.93 and 0.86 of the table's about the preset, since K_dco rose
     from 98.7 to 105.9 kHz with the scaled DCO. The model, with its integrator balanced at the start,
     reads 17 ones for a gain of 0.85 to 1.05 of the measured one.
- Not kept: a 140-cycle settling run, after which the held cycles read 76, 108 and 76 at tt, slow and fast.
  The run's length is the window of lock_tt and lock, so it stays 110 cycles, and those rows read 46, 78 and
  46. lock_tt, lock and lock_by_60 stand in signoff/pending.
