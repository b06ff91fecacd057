# Logic flow

The logic (rtl/*.sv, top ligclk_logic) is placed and routed by the kit's stock OpenROAD-flow-scripts in
$FLOW_HOME for sky130hd at 50 MHz. The design's part is flow/config.mk, flow/constraint.sdc,
flow/post_cts.tcl, flow/post_grt.tcl and flow/fastroute.tcl. `make flow`, or `bash flow/run.sh`, empties
build/flow, runs ORFS up to `finish` there on two cores and then flow/report.py, which times the routed design in OpenROAD sessions of its own and prints
the figures. The sign-off bench `flow` in signoff/ligclk.toml runs the same script, and the rows slack_slow,
slack_fast, route_violations, logic_power and logic_power_record read its figures at corner tt.

## Settings

| Variable | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog through Yosys's built-in read_slang |
| ADDER_MAP_FILE | empty | ABC maps the adders for speed (doc/failures/flow.md) |
| CORNERS | slow fast | the flow repairs both corners |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib | ss at 1.60 V, below the slow corner's 1.71 V; the kit has no 125 °C view |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | ff at −40 °C and 1.95 V, above the fast corner's 1.89 V |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns | margin above the sign-off's zero |
| SKIP_CTS_REPAIR_TIMING | 1 | timing is repaired in POST_CTS_TCL instead |
| POST_CTS_TCL | flow/post_cts.tcl | sets ::clock_tree_built, sources the SDC again, repairs and legalises |
| CORE_UTILIZATION, CORE_ASPECT_RATIO | 40 %, 1 | a square core with room for the repairs |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT | 2 | two free sites each side of a cell in global placement, for pin access |
| CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1 | one free site each side in legalisation |
| PLACE_DENSITY_LB_ADDON | 0.2 | the density follows the padded cells' lower bound (0.76 gives 0.82) |
| CTS_BUF_LIST | sky130_fd_sc_hd__clkbuf_4 | the tree builder would take clkbuf_16 alone, too strong for 50 MHz |
| FASTROUTE_TCL | flow/fastroute.tcl | global routing capacity cut by 60 % on met1, 40 % on met2 and 20 % above, to move wires up |
| POST_GLOBAL_ROUTE_TCL | flow/post_grt.tcl | a second antenna repair with a 30 % margin on the ratios |
| SKIP_REPORT_METRICS | 1 | the stock metrics reports are left out, since flow/report.py times the design itself |

The SDC is passed to the POST_CTS_TCL step as LIGCLK_SDC, because ORFS unsets SDC_FILE by then. With the
tree built, the SDC's port delays count from the register nearest the mean clock arrival
(`at_mean_arrival` in /opt/signoff/sdc.tcl), so the repair sees the same budgets as the report.

The antenna repair after detailed routing is the stock one and stays on. It runs only where the router's
antenna check finds a net, and then it adds diodes and routes again. Skipped, it left two nets over the
ratio on the former logic (doc/failures/flow.md). The margin after global routing did not spare the second
routing in runs O3 and L2 below, since the detailed router moves wires off their global routes.

## Floorplan

The core is square, 351.0 × 348.2 µm (122,197 µm²) inside a 4 µm margin, at 40 % utilisation of the
synthesised netlist. The 108 pins are placed by the stock pin placer on met2 and met3 next to the
cells they serve, after global placement, with two tracks between pins.

## Constraints

| Clock or ports | Constraint | Reason |
|---|---|---|
| ref_clk | 20 ns | the reference |
| fb | 7 ns | the DCO's fastest band at the fast corner over the smallest N, 1930 MHz / 14 |
| rst_n, reg_addr, reg_wdata, reg_we | input 0.5 to 4 ns | a host register port on ref_clk |
| b | input 0.5 to 12 ns | the comparator is retimed at least 8 ns before the next edge |
| every output | output 0 to 4 ns, 10 fF | |
| every input | driven by sky130_fd_sc_hd__buf_4 | |
| every cell and net | derate 0.95 early, 1.05 late | |

The only paths between ref_clk and fb are the frequency counter's handshake (rtl/freq_count.sv), and each is
excused on its own:

- request into `request_sync[0]`, `seen` into `acknowledge_sync[0]`, and the reference reset into the fb
  side's reset synchroniser are held to 5 ns, under the fastest fb period, so a change reaches the first
  stage within one cycle of the clock that takes it.
- The snapshot's nine bits are held to 20 ns. They change with `seen` and are read two reference edges after
  `acknowledge_sync[0]` has taken it, so they have at least 40 ns.
- All of these use `set_max_delay -ignore_clock_latency` and `set_false_path -hold`. The SDC fails when a
  pattern matches a number of pins other than the one expected.

## Report

flow/report.py opens 6_final.odb once for each corner, with only that corner's Liberty loaded, as the sign-off
does. Each session extracts the parasitics with the kit's OpenRCX rules (max at slow, min at fast, nom at tt),
reads the SPEF back, sources the SDC with the tree built and takes the worst setup and hold slack from
OpenSTA. Recovery and removal checks count as setup and hold. A driver without parasitics fails the report.
flow.violations adds up the five kinds below, and each kind is printed as a figure of its own. Every count
is read from a line that must appear (once, where the session prints it), so a missing or garbled line fails
the report rather than reading as zero.

| Figure | Counted | Source |
|---|---|---|
| flow.drc_violations | the router's DRC markers | 5_route_drc.rpt, which must agree with the last count in 5_2_route.log |
| flow.antenna_violations | nets over an antenna ratio | check_antennas on the final design, which must agree with the router's last antenna check in 5_2_route.log |
| flow.max_slew_violations | pins over their slew limit | OpenSTA at slow plus at fast |
| flow.max_capacitance_violations | pins over their capacitance limit | OpenSTA at slow plus at fast |
| flow.unconstrained_endpoints | endpoints with no timing check | OpenSTA's check_setup at slow plus at fast |

A pin that fails a limit at both corners counts twice. The sessions also write the violators
(report_check_types) to build/flow/signoff/<corner>_limits.rpt and list the unconstrained endpoints in their
logs. The logic area is the area of every cell but fill, tap,
decap and antenna diode cells.

The power is taken at tt with the nominal extraction. The activity is the logic bench's tracking run of
bench/rtl/power.py (256 cycles in lock), run again on the routed netlist 6_final.v so that its VCD names the
routed nets, and read by read_vcd.

flow.runtime_min and flow.cpu_min are the wall and CPU minutes of the whole bench. run.sh runs ORFS under
/usr/bin/time, which writes build/flow/make.time, and the report adds its own time to it.

## Figures

These come from run L3 (see Runtime below), `make flow` (`bash flow/run.sh --record`) on the logic whose lock
detector and sequencer weigh runs of equal bits by their trimmed error, 07:54 to 08:17 UTC on 2026-12-23, on
two cores of a machine that ran a lock run beside it (load 4 to 5 on 8 cores).

| Figure | Value | Detail |
|---|---|---|
| flow.slack_slow_ns | 0.147 ns | removal at the reset of counter.snapshot[0]; setup 2.561 ns |
| flow.slack_fast_ns | 0.105 ns | removal at the reset of counter.snapshot[0]; setup 4.616 ns |
| flow.violations | 0 | DRC 0, antenna 0, max slew 0, max capacitance 0, unconstrained endpoints 0 |
| flow.area_um2 | 52,740.6 µm² | logic cells; core 124,120.3 µm², die 131,279.4 µm² |
| flow.logic_power_mw | 1.2819 mW | tt, 50 MHz; sequential 0.401, combinational 0.494, clock tree 0.387 mW |
| flow.runtime_min | 23.12 min | ORFS 22.46 min, the report the rest |
| flow.cpu_min | 41.45 min | ORFS 40.78 min |

The tree has 86 clkbuf_4 cells. Run L1, the same logic with the tree builder's own choice of 81 clkbuf_16
cells and the platform's layer adjustment, drew 1.5631 mW, of which the clock tree took 0.697 mW.

## Recorded figures

The loop bench adds the logic's power to the analog blocks' for the power row, but benches share no results
in a sign-off run. `make flow` therefore writes the routed power and area into flow/routed.txt
(`flow/report.py --record`), the loop bench reads them (`--logic-power routed`), and every run of the flow
bench prints its own power against the record as flow.logic_power_change_pct, which the row
logic_power_record holds within ±5 %. flow/routed.txt was written by run L3 and reads 1.2819 mW and 52,740.6 µm².

## Runtime

Each run below was timed on two cores (NUM_CORES=2) of the same machine, with other simulations beside it at
a load of 3 to 4 on 8 cores, on 2026-12-22, and run L3 at a load of 4 to 5 on 2026-12-23. Runs O1 to O3 are
the former logic (the branch at 153514e), run with `make -C $FLOW_HOME DESIGN_CONFIG=... WORK_HOME=build/<run>
NUM_CORES=2 finish` under /usr/bin/time, and runs L1 to L3 the lean logic through `bash flow/run.sh
--record`. The minutes are those of ORFS alone. L3's router needed the same seven iterations as L2, so its
longer times come mostly from the load beside it, which this run alone does not separate.

| Run | Settings | Wall, min | CPU, min | Global routing, s | Detailed routing, s | First iteration |
|---|---|---|---|---|---|---|
| O1 | the former ones (density 0.55, no padding) | 16.6 | 30.7 | 119 | 747 | 4,135 |
| O2 | padding 2 and 1, antenna margin after global routing, no repair after detailed routing | 9.0 | 16.2 | 65 | 392 | 3,380 |
| O3 | as O2, with the stock repair after detailed routing | 10.5 | 19.0 | 66 | 476 | 3,380 |
| L1 | as O3 | 11.2 | 20.2 | 81 | 491 | 3,445 |
| L2 | as O3, with clkbuf_4 and flow/fastroute.tcl | 9.9 | 17.5 | 77 | 421 | 1,785 |
| L3 | as L2, on the logic with weighed runs, beside a lock run on 2026-12-23 | 22.5 | 40.8 | 205 | 726 | 1,876 |

The padding took pin access from 96 s to 41 s and each full routing iteration from about 2.0 to 1.6 min. In
O3 and L2 the repair after detailed routing put in two and three diodes and routed again, which took 87 s and
112 s. O2 left two antenna nets, so its report read two violations. In L2 the global routes moved onto met3
and met4 (5 % and 7 % of their capacity used in L1, 24 % and 17 % in L2), the first iteration left half the
violations of L1 and took 73 s against 131 s, and the router was clean after five iterations.

The report adds about 25 s. On O3 it read 0.251 ns at slow, 0.115 ns at fast, no violation, 3.560 mW and
56,329.0 µm² for the former logic. The 44 minutes that the former settings once took were measured on a machine
more loaded than this one.

`signoff sim signoff/ligclk.toml flow --corner tt --out build/flow-sim` then ran the bench once more with
the L2 settings (01:13 to 01:25 UTC). It took 10.75 min and 18.8 CPU-minutes with the report, gave the same
slack, violations, area and power as L2, and met the rows slack_slow, slack_fast, route_violations,
logic_power and logic_power_record.

CI on a clean clone of e4c3a96, run under `taskset -c 0,1` with every other run of the sign-off beside the
flow on the same two cores, gave the same slack, violations, area and power. There the bench took 53.6 min of
wall time and 23.2 CPU-minutes, since it shared the cores with the lock runs at the same priority.
