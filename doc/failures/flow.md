# Logic flow failures

## Register read of the next edge's code

- Seen: the first run of the flow came out of clock tree synthesis at −2.84 ns of setup slack at the slow
  corner (an OpenROAD session on 4_1_cts.odb with placement parasitics). All eight bits of reg_rdata failed.
  The worst path ran from filter.last_valid through the filter's multipliers, adders and clamp, then the
  register read mux, to reg_rdata[7], arriving 18.9 ns after the clock edge against a 4 ns output budget.
  Global routing then spent its timing repair on the same ports, and the run was stopped there.
- Cause: the register block read the loop filter's `code`, which is the code for the next edge and settles
  late in the cycle, after the filter's arithmetic and b. The register map says that the code registers read
  the live code.
- Fix: loop_filter brings out `code_held`, the code on the DAC lines since the last edge, and the register
  block reads that. The DAC decode still takes `code`, so the loop is unchanged. This is an RTL change:
  rtl/loop_filter.sv gains the output and rtl/ligclk_logic.sv connects it to the registers. After it, `python3
  bench/rtl/run.py` gave 315,675 checks with 0 failures and 0 unknown outputs, and `python3
  bench/rtl/power.py` 1.6085 mW on the synthesised netlist. The logic bench writes the code registers but does
  not read them back.

## Snapshot bound of 5 ns

- Seen: the second run (`bash flow/run.sh`) came out of clock tree synthesis at −1.96 ns, worst at
  counter.count[11]. The snapshot's bits ran through the subtraction `snapshot - first` into count, and every
  crossing had been held to 5 ns.
- Cause: the 5 ns bound suits the synchronisers' first stages, but the snapshot is read two reference edges
  after the acknowledge's first stage takes `seen`, so it has at least 40 ns.
- Fix: the snapshot's paths are held to one reference period (20 ns) and the first stages keep 5 ns. The third
  run then came out of clock tree synthesis at +0.10 ns.

## Filter arithmetic at the slow corner

- Seen: the third run (`bash flow/run.sh`) ended global routing at −0.62 ns at the slow corner (the flow's own
  report, global route parasitics, 66 endpoints), worst at decode.t[40]. The path ran from the filter's
  registers through its products and sums into the DAC decode, with ten of the kit's full and half adder cells
  in a chain (0.7 to 1.1 ns each at ss_100C_1v60).
- Cause: the platform's ADDER_MAP_FILE maps every adder onto sky130_fd_sc_hd__fa and __ha cells, which ABC
  can't restructure, so the adders stay ripple chains of slow cells.
- Fix: ADDER_MAP_FILE is empty in flow/config.mk, so ABC maps the adders with the rest of the logic for speed.
  The netlist grows from 45,555 to 52,656 µm² (design area after floorplan), and the fourth run needed no
  setup repair after the tree or after global routing.

## Unannotated drivers in the report

- Seen: the report of the fourth run stopped at "64 drivers without parasitics at slow".
- Cause: OpenSTA counts every driver without parasitics, and these 64 drive nothing. They are the clock tree's
  dummy loads (clkload*) and the unused LO outputs of two tie cells.
- Fix: the report counts only unannotated drivers whose net has a load. `python3 flow/report.py` on the same
  build/flow then gave 0.323 ns at slow, 0.147 ns at fast, 0 violations, 55,988.7 µm² of logic cells and 3.527
  mW.

## Runtime over the bench's time

- Seen: `bash flow/run.sh` took 44 min on two cores, against 15 min aimed at and the bench's 20 minutes.
- Cause: detailed routing took 33 min. Pin access takes 4.3 min and runs in global routing, in detailed
  routing and again after the post-route antenna repair, and the first four routing iterations took 4.4 to 5.8
  min each, from 4,135 violations after the first. The machine was more loaded then: the same settings took
  16.6 min on two cores later (run O1 in doc/flow.md, Runtime), 12.5 min of it in detailed routing.
- Fix: cells are padded in placement (2 sites in global placement, 1 in legalisation), which took run O3 of
  the same logic to 10.5 min. The clock tree of clkbuf_4 cells and less of met1 and met2 offered to the
  global router then took the lean logic from 11.2 min (run L1) to 9.9 min (run L2), with 1,785 violations
  after the first iteration against 3,445. The stock metrics reports are skipped. `signoff sim
  signoff/ligclk.toml flow --corner tt --out build/flow-sim` then took 10.75 min with the report and met all
  five of the bench's rows.

## Antennas after detailed routing

- Seen: run O2 (doc/flow.md, Runtime) skipped the antenna repair after detailed routing. The router's own
  antenna check then found two nets over the side-area ratio, code_held[8] at 629.7 on met3 and filter.ki[3] at 533.6 on met1 against
  400, although the repair after global routing, with a 30 % margin, had left none.
- Cause: the detailed router moves wires off their global routes to clear its shorts and spacings, so a net's
  metal can grow well past the margin that the global routes were repaired to.
- Fix: the repair after detailed routing stays on. In run O3 it put in two diodes and routed again in 87 s,
  and the router's last antenna check read zero. flow/report.py reads that check, fails when it is missing or
  disagrees with check_antennas on the final design, and counts its nets in flow.violations.

## Clock tree of the strongest buffer

- Seen: run L1, the lean logic, drew 1.5631 mW against the 1.5 mW of the logic_power row, 0.697 mW of it in
  the clock tree.
- Cause: given no list, the tree builder took sky130_fd_sc_hd__clkbuf_16 for the root and every sink
  cluster, 81 of them, for 548 sinks (542 flops and 6 clock gates) at 50 MHz.
- Fix: CTS_BUF_LIST is sky130_fd_sc_hd__clkbuf_4. Run L2, which also moved global routes off met1 and met2,
  built the tree of 86 clkbuf_4 cells at 0.357 mW, and
  the logic drew 1.2285 mW with 0.245 ns and 0.137 ns of slack at slow and fast.

## Flow starved in the sign-off

- Seen: in a whole `signoff run signoff/ligclk.toml`, which starts every run at once (load 44 on 8 cores),
  the flow's synthesis had run 5 minutes 40 seconds at 3 % of a core, against 48 seconds alone.
- Cause: flow/run.sh ran ORFS at nice 10, below the lock runs and the block benches at nice 5, so it got
  almost no CPU until the simulations ended and would have passed its 100-minute limit.
- Fix: the flow runs at normal priority on its two cores.
