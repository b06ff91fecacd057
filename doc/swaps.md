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
