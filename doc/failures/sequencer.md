# Sequencer failures

## Relay limit cycle in the acquisition gear

The logic bench's cold start at tt and N = 18 (plant seed 28) left the range gears with about 170 ps of error
and then never settled at m = 1. The phase swung ±110 ps with a period of about 27 cycles, in runs of about 13
equal bits, and the code stepped by 14 LSB at each reversal. Lock came only at cycle 1252, after noise broke
the cycle. The detector is out of its linear range for most of each swing, so it acts as a relay, and with the
acquisition gains (K_p 7.06, K_i 0.50 LSB) the relay and the PI hold the cycle. Other seeds at N = 18 showed it
once in 14 runs.

A run of 16 equal bits at m = 1 before lock now sends the sequencer back to the m = 2 gear for 40 cycles. The
run is longer than the lock detector's 12 and shorter than its loss of lock at 32. Seed 28 then locks at cycle
674.

## Phase kick at a gear change

At N = 18 the change from m = 8 to m = 2 moved the code from 526 to 465 in one cycle, and the phase error grew
from 26 ps to 172 ps over the next 40 cycles. The proportional path is m·K_p·(e[n] + e[n-1])/2, and in the middle of a run of equal bits it
is at its largest, so a smaller m drops the code by that much at once. A gear now changes only on a cycle where
the bit differs from the last one (at most 16 cycles late), where the two-bit average is zero.

## Loop held at the end of the DAC with no lock

In the bench case that pushes the target 400 LSB past the top of the DAC in one step, lock was lost at once
with the integral near code 1800, inside the restart limit of 1920, so the sequencer went back to
acquisition. The integral then ran to 2047 and stayed there. Lock never came back, so no second loss of lock
could restart the sequence, and the loop sat at the end with neither lock nor cal_fail. In acquisition a run of
16 equal bits with the integral within 1/16 of either end now restarts the sequence from band search, as a loss
of lock there does.
