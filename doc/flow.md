# Logic flow

The logic (rtl/*.sv, top ligclk_logic) is placed and routed by the kit's stock OpenROAD-flow-scripts in
$FLOW_HOME for sky130hd at 50 MHz. The design's part is flow/config.mk, flow/constraint.sdc and
flow/post_cts.tcl. `make flow`, or `bash flow/run.sh`, empties build/flow, runs ORFS up to `finish` there on
two cores and then flow/report.py, which times the routed design in OpenROAD sessions of its own and prints
the figures. The sign-off bench `flow` in signoff/ligclk.toml runs the same script, and the rows slack_slow,
slack_fast and route_violations read its figures at corner tt.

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
| PLACE_DENSITY | 0.55 | cells spread over the core, for routing and the repairs |

The SDC is passed to the POST_CTS_TCL step as LIGCLK_SDC, because ORFS unsets SDC_FILE by then. With the
tree built, the SDC's port delays count from the register nearest the mean clock arrival
(`at_mean_arrival` in /opt/signoff/sdc.tcl), so the repair sees the same budgets as the report.

## Floorplan

The core is square, 362.5 × 359.0 µm (130,145 µm²) inside a 4 µm margin, at 40 % utilisation of the
synthesised netlist. The 110 pins are placed by the stock pin placer on met2 and met3 next to the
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
- The snapshot's twelve bits are held to 20 ns. They change with `seen` and are read two reference edges after
  `acknowledge_sync[0]` has taken it, so they have at least 40 ns.
- All of these use `set_max_delay -ignore_clock_latency` and `set_false_path -hold`. The SDC fails when a
  pattern matches a number of pins other than the one expected.

## Report

flow/report.py opens 6_final.odb once for each corner, with only that corner's Liberty loaded, as the sign-off
does. Each session extracts the parasitics with the kit's OpenRCX rules (max at slow, min at fast, nom at tt),
reads the SPEF back, sources the SDC with the tree built and takes the worst setup and hold slack from
OpenSTA. Recovery and removal checks count as setup and hold. A driver without parasitics fails the report.
The violations are the router's DRC count, which must match the last count in its log, plus the antenna net
violations from check_antennas on the final design. The logic area is the area of every cell but fill, tap,
decap and antenna diode cells.

The power is taken at tt with the nominal extraction. The activity is the logic bench's tracking run of
bench/rtl/power.py (256 cycles in lock), run again on the routed netlist 6_final.v so that its VCD names the
routed nets, and read by read_vcd.

## Figures

These come from `bash flow/run.sh` (ORFS in build/flow, 17:28 to 18:12), followed by `python3 flow/report.py`
on the same build/flow once the report counted only drivers with loads as unannotated. The first report of
that run had stopped at 64 unannotated drivers, all of them CTS dummy loads (clkload*) and unused LO
outputs of tie cells.

| Figure | Value | Detail |
|---|---|---|
| flow.slack_slow_ns | 0.323 ns | removal at the reset of search.last_count[1]; setup 2.696 ns |
| flow.slack_fast_ns | 0.147 ns | removal at the reset of search.last_count[1]; setup 4.597 ns |
| flow.violations | 0 | routing DRC 0, antenna nets 0 |
| flow.area_um2 | 55,988.7 µm² | logic cells; core 130,144.8 µm², die 137,488.9 µm² |
| flow.logic_power_mw | 3.527 mW | tt, 50 MHz; sequential 1.461, clock tree 1.509, combinational 0.557 mW |

The synthesised netlist of bench/rtl/power.py gives 1.6085 mW and 41,267.1 µm² (`python3 bench/rtl/power.py`
on the same RTL). The routed figure is 2.2 times that. Most of the difference is the clock tree, which the
pre-layout run has as an ideal clock, and the rest is the wires and the larger netlist that ABC maps for speed.

## Recorded figures

The loop bench adds the logic's power to the analog blocks' for the power row, but benches share no results
in a sign-off run. `make flow` therefore writes the routed power and area into flow/routed.txt
(`flow/report.py --record`), the loop bench reads them (`--logic-power routed`), and every run of the flow
bench prints its own power against the record as flow.logic_power_change_pct, which the row
logic_power_record holds within ±5 %. flow/routed.txt was written by `python3 flow/report.py --record` on the
run above and reads 3.5269 mW and 55,988.7 µm².

## Runtime

The run took 44 min on two cores of a loaded machine (75 min of CPU), well over the 15 min the bench aims at.
Detailed routing took 33 min of it. Pin access alone takes 4.3 min and runs three times, in global routing, in
detailed routing and again after the post-route antenna repair, which put in two diodes and routed again. The
first four routing iterations took 4.4 to 5.8 min each, going from 4,135 violations down to 360, and the
router was clean after seven, and after four more once the diodes were in. Synthesis, floorplan, placement and
the tree take 4 min and the report 1 min.

`signoff sim signoff/ligclk.toml flow --corner tt --out build/flow-sim` stopped the bench at its 20 minutes,
in detailed routing, so the rows slack_slow, slack_fast and route_violations were not measured there.
