# Logic top failures

## Lock one cycle into a restart

The bench's monitor saw lock high in the cycle after an n_sel write while the divider was already in reset.
The sequencer drops the detector's enable on the restart edge, and lock_detect clears its flag on the edge
after that. The lock output is now the detector's flag gated by its enable, so it falls on the restart edge.

## No VCD for the power run

The first power run wrote no VCD. The cocotb runner starts vvp with `-none`, which turns off every
`$dumpvars`, and its waves option writes FST, which OpenSTA does not read. `bench/rtl/run.py` now replaces
`-none` with `-vcd` for that run. OpenSTA then stopped at `$dumpon` ("unknown vcd command"), so the testbench
opens the VCD at the start of the power window instead of switching it on and off.
