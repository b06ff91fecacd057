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
