# Model failures

## Linear loop and cycle loop disagreed on the delay

The first linear loop counted the DAC register but not the edge that samples b, while the cycle simulation
had both, so the Bode margin read 11° more than the step responses showed. Both now take the delay from one
parameter, loop_delay_cycles, the number of edges from the bit's decision to the DAC lines.

## PFD reading scaled by the new range

On the first cycle of a gear change the reported UP minus DN time was multiplied by the new range, so the
release looked 330 ns long. The plant now sums the PFD's time apart from the charge, which alone uses the
range of each part of the window.

## RTL driver left in an unknown state

The first bit-exact driver started rst_n low, which gives no falling edge, so the filter never reset and read
x for 193 cycles. The driver now pulses the reset after time zero.

## Sequence ahead of the logic

After the logic landed, the model's sequence ran ahead of it. The filter's preset, gains and offset are
registered at the logic top, and the sequencer reads lock, lost and the integral from before each edge,
while the model took them after the filter's own step. Its band search also left out the counter's
return through two two-flop crossings and the 27 cycles of the serial division, so the model locked about
50 cycles before the logic at tt. The sequencer now reads every input from before the edge, the top's
registers sit between it and the filter, and the band search takes the counter's edges from the fb count
of each cycle. An open-loop run of the whole logic top in Icarus against the model, with the same bits and
fb, now agrees on every output at every edge (tests/test_model_top.py).

## Count of zero

A count of zero gave a preset of −3071 in the model, where the RTL clamps any quotient above 4095 to 5119 on
the slow side. Both raise cal_fail, but the neighbour check compares distances from mid-code, so the model
now clamps as the RTL does.

## Cold start that never settles with noise

With the comparator's noise and the ring's jitter in the plant, the phase error leaves ±30 ps now and then
in tracking at every corner, so "the first cycle after which the error stays within 30 ps" moves with the
length of the run (cycle 1178 at tt, N = 18, in the logic bench). The cold start is now taken from the
noiseless model, from reset to the first edge after which the error stays within 30 ps for at least 200
cycles to the end of the run. The random part around the settled phase is the integrated jitter.
