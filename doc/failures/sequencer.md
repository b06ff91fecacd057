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

## Write to n_sel lost at the end of the bias wait

- Seen: a write to n_sel taken on edge 65 after rst_n rose (edges counted from the bench's first edge after
  the release) left the register at N = 18 while the divider counted 16. The search, the preset and the
  release all ran at N = 16, and the loop ended at 903.8 MHz with no lock. A manual start on any edge from 58
  to 64 left the bias wait at once, up to eight cycles early. Both were seen by the logic bench's bias-wait
  cases run on the RTL of 7b3387d.
- Cause: the sequencer ignored a restart while in BIAS, because n_sel was taken during the wait anyway. The
  take stops three cycles before the wait ends, so that n_sel is steady when the divider is released, and a
  write after that point was neither taken nor acted on. A manual start had priority over every state,
  BIAS included.
- Fix: a restart or a manual start that comes during the wait is held in a flop and acted on at the edge
  that ends the wait, which is never moved. A held restart goes through DIVIDER, which takes n_sel inside the
  divider's reset, and a held start goes to PRESET, which takes it too. The bench now writes n_sel and starts
  manually on each edge from 58 to 66. Every case leaves the wait on edge 66 or later, and the divider counts
  the register's N from its first release on.

## cal_fail decoded from the state

- Seen: cal_fail was `state == FAIL`, a four-bit compare on the sequencer's state register, and so was lock's
  gate on lock_enable. The netlist check of the logic bench counts 6 output bits with no flop behind them on
  the RTL of 7b3387d (band 4, cal_fail 1, lock 1).
- Cause: a compare of several state bits can glitch while they change, and ACQUIRE (0111) to TRACK (1000)
  passes through FAIL (1001) if bit 0 falls last. cal_fail drives a pin.
- Fix: cal_fail is a flop, set with the move to FAIL and cleared by a restart or a manual start. The lock flag
  in lock_detect clears on the edge where the sequencer drops lock_enable, so lock needs no gate. The check
  (`rtl.unregistered_outputs`) now reads 0.
