# retime failures

## No edge of b after the first decision at slow

- Seen: `python3 bench/comp.py --corner slow` stopped with `no rising crossing of 0.855 V` on b after the
  first falling clk edge. At tt and fast the same testbench passed.
- Cause: the testbench, not the cell. At slow the operating point already left the set-reset latch and
  the flip-flop holding 1, so the first decision moved nothing.
- Fix: the testbench runs three decisions (1, 0, 1) and times only the second and third, which always
  change b. The slow corner now gives `retime_b_delay_ns = 1.458`.
