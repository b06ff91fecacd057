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

## Logic power over its budget

- Seen: the routed logic drew 3.53 mW at 50 MHz against 1.5 mW (flow/routed.txt), 1.51 mW of it in the clock
  tree and 1.46 mW in the flops. `make logic-power` (Yosys onto the tt library, OpenSTA with the tracking
  run's activity, no clock tree) gave 1.6085 mW on 7b3387d with 596 flops.
- Cause: every flop took the reference clock on every edge, and in tracking only the filter, the DAC decode,
  the lock detector and the sequencer have work. The counter's fb side counted fb edges all the time.
- Fix: five groups sit behind the kit's clock gate (sky130_fd_sc_hd__dlclkp_1, wrapped in rtl/clock_gate.sv):
  the register contents on a write, band search with the counter's reference side while a search runs, the
  trim while it trims, the filter's control registers outside tracking or after a write, and the filter's
  product registers on the edge after kp, ki or the offset change. The counter's fb side is held in reset
  outside a search and its clock is gated by the synchronised reset. With the narrower divider, counts and lock
  detector this leaves 542 flops and 6 gates, and `make logic-power` reads 0.5915 mW. Every gate's
  enable comes from flops or the register port and met the gate's setup by more than 15 ns in OpenSTA on the
  stock flow's synthesised netlist at ss_100C_1v60 with ideal clocks. Routed, the flow bench's run L2
  read 1.2285 mW (doc/flow.md).

## Outputs from a mux and a gate

- Seen: band was `use_registers ? band_set : search_band`, and lock was the detector's flag AND lock_enable.
  Both drive the DCO or a pin.
- Cause: the register override and the gate on a restart were written as logic after the flops.
- Fix: band_search owns the band register and loads the registers' band on a manual start, and lock_detect
  clears its flag on the edge that drops lock_enable. bench/rtl/run.py synthesises the logic with Yosys onto
  the kit's cells and counts the bits of band, cal_fail, lock and relock_req not driven by a flop's Q
  (`rtl.unregistered_outputs`, row logic_registered_outputs).

## Planted held-write fault passed the bench

- Seen: the patch tests/faults/logic_held_write_dropped.patch, which drops the held restart, passed the
  first version of the bias-wait cases with 0 failures. The write on edge 64 was lost as intended.
- Cause: the register still held N = 18, so PRESET took it just before the release. The loop then pulled
  towards 900 MHz from a preset made for 800 MHz, ran into the end of the DAC, and the restart there searched
  again at N = 18 and locked. The cases judged only the end of the run.
- Fix: each bias-wait case also checks that the divider counts the written N from its first release on. The
  fault then fails the bench with 1 failure (n_sel on edge 64).
