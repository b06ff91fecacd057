# retime failures

## No edge of b after the first decision at slow

- Seen: `python3 bench/comp.py --corner slow` stopped with `no rising crossing of 0.855 V` on b after the
  first falling clk edge. At tt and fast the same testbench passed.
- Cause: the testbench, not the cell. At slow the operating point already left the set-reset latch and
  the flip-flop holding 1, so the first decision moved nothing.
- Fix: the testbench runs three decisions (1, 0, 1) and times only the second and third, which always
  change b. The slow corner then gave `retime_b_delay_ns = 1.458` on the schematic with its wire estimates.

## b late on the extraction at slow, and nothing captured at slow, -40 C

- Seen: `signoff sim -j 2 signoff/ligclk.toml comp --corner slow` on the extracted flop gave
  `retime_b_delay_ns = 2.92` and `retime_b_margin_ns = 7.08` at slow, and at slow, -40 C it stopped with
  `b does not move once`.
- Cause: the flop was sized against 1 to 2 fF of wire, and the extraction puts 11.8 fF on ck, 10.9 fF on
  ckb and 6.7 fF on q. The two long-channel inverters gave the strobe a slow edge, which the minimum ckb
  and ck inverters took another 600 ps at slow to turn into ck (the bench's deck with the flop's nets
  written out). At slow, -40 C the set-reset latch and the minimum master gate then brought a rising q to
  the master only after ckb had shut it.
- Fix: the strobe delay is one long-channel stage (pfet 0.5 um wide) followed by three short stages, ckb
  and ck are driven by inverters of 0.84 and 1.68 um, the latch is 0.84 and 1.68 um wide, and the master's
  input gate and inverter and the slave's input gate are twice their former width. The same run now gives
  a margin of 8.187 ns at slow and 8.153 ns at slow, -40 C (doc/layout/retime.md). The margin stays under
  8.3 ns there. A later strobe, for a decision later than about 800 ps at ss, -40 C, would cut the margin
  at slow first.
