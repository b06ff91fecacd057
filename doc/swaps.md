# Swaps from the behavioural loop to transistors

We closed the loop first with every block behavioural (bench/behav/) and the logic through d_cosim, then put
transistor blocks in one group at a time. Every run is the settling run of `bench/loop.py` at tt, 140
reference cycles from preset codes with the reference 40 ps early. The stand-in oscillator (DCO and dividers)
stays behavioural in all of these, as in the settling run of the two-run form.

| Run | Transistor blocks | Held cycles | Lock at end | Error at end | CPU |
|---|---|---|---|---|---|
| `bench/loop.py --behavioural all --runs settling --name swap_all` | none | 135 | yes (from cycle 33) | within ±8 ps from cycle 20 | not recorded (the measurement failed on repeated XSPICE time points, since fixed; the figures were read from its waveforms) |
| `bench/loop.py --behavioural dac --runs settling --name swap_detector` | bias, refrx, pfd, gm, integ, fbdac, comp, retime | 135 | yes | −3.2 ps | 702 s, plus 167 s of trim |
