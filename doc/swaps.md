# Swaps from the behavioural loop to transistors

We closed the loop first with every block behavioural (bench/behav/) and the logic through d_cosim, then put
transistor blocks in one group at a time. Every run is the settling run of `bench/loop.py` at tt, 140
reference cycles from preset codes with the reference 40 ps early. The stand-in oscillator (DCO and dividers)
stays behavioural in all of these, as in the settling run of the two-run form.

| Run | Transistor blocks | Held cycles | Lock at end | Error at end | CPU |
|---|---|---|---|---|---|
| `bench/loop.py --behavioural all --runs settling --name swap_all` | none | 135 | yes (from cycle 33) | within ±8 ps from cycle 20 | not recorded (the measurement failed on repeated XSPICE time points, since fixed; the figures were read from its waveforms) |
| `bench/loop.py --behavioural dac --runs settling --name swap_detector` | bias, refrx, pfd, gm, integ, fbdac, comp, retime | 135 | yes | −3.2 ps | 702 s, plus 167 s of trim |
| `bench/loop.py --name lock_try3` (settling run) | every block but the DCO and dividers, which are the oscillator fitted at tt | 81 | yes (from cycle 76) | +1.5 ps | 1615 s, plus 421 s of presets |

The last run first stalled and then drifted by tens of ps at every code change. Both came from the transistor
DAC and the fitted oscillator meeting for the first time: the DAC's current glitch at each change (doc/failures/dac.md)
and the oscillator's pacing oneshot (doc/failures/behav.md). With both fixed it locked, after a long excursion
to −190 ps that a 9 LSB error of the first DAC preset caused. The preset is now refined once from the frequency
checked at the first code.

The all-transistor slice at tt counts 16 DCO cycles in every feedback period and raises the code while the
feedback is late, but its phase drifts from 40 ps to 650 ps late over ten cycles, because the DCO is still
settling in its first 200 ns.

## Slices started in lock

The slices now start where the settling run ends, so that they show the loop in lock rather than a ring that
is still settling.

- A DCO run (DCO, DAC, dividers and clock driver on the package, divider held through the operating point)
  runs 200 ns at the preset code. Its frequency over the last 50 ns scales the fitted oscillator's table, and
  the preset code is moved once more from it. The state of every node of the ring, the dividers and the
  driver is kept at the last fb edge less 15 ns.
- The settling run starts from that preset. Its logic writes its state at every falling reference edge.
- Each slice starts 15 ns before a reference edge of the settling run's last cycle: the detector's nodes
  from the settling run at that moment, the ring's from the DCO run, and the filter's integral, residue, last
  bit, code and lock history deposited into the logic at its release. A short probe of the same deck places
  the first reference edge against the first fb edge at the settling run's last phase error.
- The second slice moves the reference 40 ps earlier and runs at 50 steps a DCO cycle. Its code against the
  first slice's gives the sign of the correction.

The settling run keeps ideal pins, because the package's ringing doubled its time points
(doc/failures/behav.md). The DCO run and both slices feed every pair through the package.

## Supplies and decoupling

| Pair | Blocks | On-chip decoupling (cap_mim_m3_1, 30 × 30 µm units) |
|---|---|---|
| vdda, vssa | bias, reference receiver, detector | 56 units, 101 pF |
| vddo, vsso | DCO and DAC | 56 units, 101 pF |
| vddc, vssc | dividers and clock driver | 56 units, 101 pF |
| vddd, vssd | logic | 112 units, 202 pF |

Each pin is 1 nH and 0.5 Ω. The logic draws a trapezoid after every reference edge (0.3 ns after it, 0.5 ns
rise, 1 ns flat, 1.5 ns fall) whose charge is its power over 50 MHz and 1.8 V. Until the logic's power comes
from the routed record (`--logic-power routed`, flow/routed.txt) or the synthesised netlist
(`--logic-power netlist`), the plan's 1.5 mW stands in. The pairs share the p-substrate on the die, which
the decks do not model. The bias block sits on vdda and vssa, but its DCO and DAC lines, their filter
capacitors and their bypass switches return to vsso, the ground of the mirrors they feed.

## First runs at tt

The runs below were made from the committed cells with `bench/loop.py --corner tt`.

| Run | Figure | Value |
|---|---|---|
| DCO run, 200 ns at code 1129 | settled frequency, last 50 ns | 800.125 MHz |
| | tail, last two 50 ns windows | +194 ppm, then +120 ppm |
| | CPU | 630 s |
| presets (DCO bench preset and fit, divider, trim, DCO run) | preset band, code | 6, 1128 |
| | fitted table against the DCO run | +99 ppm |
| | CPU | 1133 s |
| settling run, 140 cycles, 200 ps largest step | held cycles (`held_cycles`) | 108 |
| | lock asserted from cycle (`lock_cycle`) | 32 |
| | phase error from cycle 32 to the end | −10.1 to +9.5 ps |
| | CPU, probe included | 1795 s |
| settling run, 64 cycles (`--cycles 64 --name cut80`), the slices' start | phase error at its last edge | +7.9 ps |

From cycle 50 on the phase error follows a pattern of about seven cycles between −10 and +8 ps, the
modulator's idle tone at the density that the trimmed offset sets. The lock transient plot
(doc/plots/lock_transient.png) is made from the 140-cycle run.

The DCO run's tail shows that 200 ns does not settle the ring. The floating band plates are still pumped
up by their junctions (plate b2d rose from 0.324 V to 0.373 V between 40 and 200 ns, by less in each window),
and a slice started there sees a frequency ramp of about 1 ppm a ns.

The slices could not run on the package in the time available: with every pair behind the package a slice
advanced about 1 ns of circuit time for 20 s of CPU at 50 or 200 steps a DCO cycle, three times the rate on
ideal pins. The slices below therefore ran on ideal pins, eight reference cycles each, both at 50 steps a DCO
cycle (`--runs slice --slice-cycles 8 --slice-steps 50 --ideal-pins`), from the 64-cycle run's state. TIE and
spur at 50 steps are not the 200-step figures that the rows need.

| Figure | Value |
|---|---|
| first phase error against the settling run's last (`slice_error_first_ps`, `slice_start_error_ps`) | +7.73 ps against +7.85 ps |
| DCO cycles in every feedback period (`slice_count_min`, `slice_count_max`) | 16, 16 |
| lock asserted (`slice_lock_cycles`) | 8 of 8 cycles |
| phase error over the slice | +7.7 ps, then falling about 31 ps a cycle to −247 ps |
| code | 1133 at the first edge, down to 1122 |
| TIE, peak to peak, 128 edges (`tie_pp_ps`) | 282 ps |
| spur (`spur_dbc`) | −31.1 dBc |
| second slice, reference 40 ps early: first error, largest code shift (`sign_code_shift_max`) | +47.8 ps, +5 LSB |
| `correction_sign` | +1 |
| power of vdda, vddo, vddc (`power_analog_mw`) | 1.349 + 1.014 + 1.110 = 3.473 mW |
| power with the logic's stand-in (`power_mw`) | 4.973 mW |
| CPU, slice and second slice, probes included | 1225 s, 1180 s |

The transistor ring in the slice runs at about 801.2 MHz where the DCO run gave 800.1 MHz near the same code,
so the feedback gains 31 ps a cycle and the loop, whose integral moves 0.19 LSB a cycle, cannot follow in
eight cycles. The start itself is right (the first error matches the settling run's to 0.1 ps, and the count
and the sign are right), so the slices stay in lock only once the DCO run and the slice agree on the ring's
frequency. The DCO run (and the DCO bench's fit) runs at reltol 1e-3 on the package, the slice at reltol
1e-4 on ideal pins; either may hold the 0.14 %, and the next run checks the DCO run at reltol 1e-4.
