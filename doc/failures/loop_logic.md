# Loop logic failures

## Filter outputs unknown after reset

The first run of `bench/cosim/check.py` read 1292 unknown samples on the DAC lines and a code of 0 after the
reset was released. An Icarus run of the wrapper showed code, integral and residue going to x on the first
clock edge. The next-state function was called from continuous assignments with a constant argument and read
the filter state as module variables, so Icarus evaluated it once at time zero, with the state still x, and
never again. We now pass every operand to the function as an argument, so the assignments follow the state.

## ngspice hung on a 70-bit d_cosim port

A first deck with the wrapper's output as one 70-bit vector ran for 10 minutes of CPU without advancing and
was stopped. The Icarus shim of d_cosim keeps each port's value in one 32-bit word, and its output loop never
ends for a wider port. The wrapper now has three output ports of 6, 32 and 32 bits, declared most
significant first. The shim takes ports in declaration order and bits most significant first, so the XSPICE
order is the same as that of the 70-bit vector.

## Unknown-output count with every output known

`bench/rtl/run.py` counted 28916 unknown samples while every printed output was 0 or 1. `$isunknown` in
Icarus 13 returned 1 for the 98-bit concatenation of the outputs and 0 for each part. The testbench now
tests each output on its own.

## A third cycle of delay in the loop

The phase-domain model, run with the RTL's timing, gave 38° of phase margin in tracking and 20° in
acquisition at the measured DCO gain of 94 kHz per LSB (4.8° at +33 % gain), where the plan has 54° and 44°.
The filter registered its code at the edge that sampled b, and dac_decode registered it again at the next
edge, so a decision reached the DCO two edges after its sample instead of one. The filter's code output now
follows b combinationally and dac_decode takes it at the sampling edge. The filter keeps the same value in
its own register (code_held), so the DAC lines always equal that register. b is stable 8 ns before the edge
and drives only the final select, which leaves a mux and the thermometer decode on that path.

## Filter too slow at the slow corner

A Yosys and OpenSTA run of loop_filter with dac_decode (ss_100C_1v60, ideal clock, 5 % late derate, b
arriving 12 ns after the edge) gave −20 ns of slack. Synthesis had shared the two candidate steps behind one
adder and put b in front of it, and every step ran a multiplier, two 27-bit rounding adders and the total.
Three changes bring the same run to +0.1 ns:

- The products of kp and ki with e are registered, so kp, ki and the offset act one edge after they arrive.
- The range multiplier moves into the rounding (m·x rounded by 2^k is x rounded by 2^(k − log2 m)), and
  rounding below zero adds half less one instead of negating twice, so the adders are 20 bits wide.
- The select on b is written as gates, which synthesis does not share.

e[n−1] is now the last bit's error at the present offset, held as the bit and a flag that is low after
reset and preset. In the whole logic top the same run still shows −2.5 ns on this path before any sizing.

## Filter products loaded on every edge

- Seen: the seven product registers of loop_filter (about 70 flops after synthesis) took the reference clock
  on every edge, although kp, ki and the offset change only at a gear change, after the trim or after a host
  write.
- Cause: the products were loaded on every edge so that they were valid at the release, reset included.
- Fix: they take `product_clk`, the clock behind a gate at the top that opens in reset and on the edge after
  kp, ki or the offset change. The d_cosim wrapper and the block bench tie it to the clock.

## Deposit of a sliding window

- Seen: the block-count lock detector (doc/failures/lock_detect.md) has no 32-bit history, which the lock
  run's slices deposit from the settling run's last edge.
- Cause: the wrapper forced the detector's history and fill count at the release.
- Fix: the wrapper keeps the last 32 bits itself and writes them to its state file as before, so bench/loop.py
  and bench/cosim/build.py are unchanged. A deposit starts a new block with the newest bit as the sample and
  the run that ends at the bit before it. tests/test_cosim_check.py runs the wrapper in Icarus from a deposit:
  lock holds, the history shifts, and a run of 32 drops lock on the same edge as the sliding window did.
