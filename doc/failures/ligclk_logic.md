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

## State decode in front of the filter

OpenSTA on the Yosys netlist (tt library, ideal clocks, no wires) gave −0.90 ns at 50 MHz. The path ran from
the sequencer's state through its combinational decode (gear, preset select) into the filter's multipliers,
adders and clamp and on to the DAC decode. The filter's preset, preset code, offset and gains are now
registers at the top, one edge after the state, and the same run meets 20 ns at tt. With the
ss_100C_1v60 library the path is −18.75 ns, now wholly inside loop_filter, whose code is combinational from b
so that the DAC takes it on the next edge.

## Netlist run one cycle behind the RTL run

The logic bench run on the Yosys netlist (kit cell models, 100 ps from clock to output) left the bias wait one
cycle later than the RTL run and then drifted apart. The netlist itself was right: a plain Icarus testbench
gave the same outputs from both over the first 70 cycles. The bench read the outputs at the rising edge, before
the flops' outputs had moved, so the plant saw every control one cycle late. It now reads them 1 ns after the
edge, and a 900-cycle cold start at tt then gives the same outputs from the RTL and the netlist in every cycle.

## Planted preset fault read as a bench error

- Seen: in CI on a clean clone of 2a61534 the fault `logic_stale_preset_check` made the logic bench print
  `failures = 7`, but sign-off read no value and called the fault not caught.
- Cause: bench/rtl/run.py exits 1 whenever a check fails, which `make rtl` needs, and sign-off takes a
  command's non-zero exit as a run that gave no figures.
- Fix: the sign-off bench runs `bench/rtl/run.py --figures`, which exits 0 once the figures are printed and
  leaves the failures to the row `logic_bench`. A run that can't finish still exits 2.
