import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench.rtl import power
from bench.rtl import run

DESIGN = "ligclk_logic"
SDC = ROOT / "flow" / "constraint.sdc"
LIBERTY = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
           "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
           "tt": "sky130_fd_sc_hd__tt_025C_1v80.lib"}
RULES = {"slow": "max", "fast": "min", "tt": "nom"}
PHYSICAL = re.compile(r"^sky130_fd_sc_hd__(fill|tapvpwrvgnd|decap|diode)")

WORST = re.compile(r"^worst slack (max|min) (\S+)$")
ANTENNA = re.compile(r"^\[INFO ANT-\d+\] Found (\S+) net violations\.$")
UNANNOTATED = re.compile(r"^loaded_unannotated_drivers = (\S+)$")
AREA = re.compile(r"^(logic|core|die)_area_um2 = (\S+)$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-\d+\]\s+Number of violations = (\S+)\.$")
DRC_ENTRY = re.compile(r"^violation type: \S")
DRC_BOX = re.compile(r"^bbox = \( \S+, \S+ \) - \( \S+, \S+ \) on Layer \S+$")
DRC_DETAIL = re.compile(r"^(srcs:|comment:)")
LIMITS = ("max_slew_violations", "max_capacitance_violations", "unconstrained_endpoints")
MAKE_TIME = ("wall_s", "user_s", "system_s")
END = "end of report"
RECORD = ROOT / "flow" / "routed.txt"
RECORDED = ("logic_power_mw", "area_um2")
ASSIGNMENT = re.compile(r"^(\w+) = (\S+)$")


class ReportError(RuntimeError):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise ReportError(f"garbled {what}: {text}") from error
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}: no path was timed")
    return value


def _count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"garbled {what}: {text}")
    return int(text)


def _once(found, what):
    if len(found) != 1:
        raise ReportError(f"{len(found)} lines of {what} in the report")
    return found[0]


# TIMING
def worst_slack(text):
    """Worst of the setup and hold slacks, ns; each report_worst_slack line must appear exactly once."""
    sides = {"max": [], "min": []}
    for line in text.splitlines():
        match = WORST.match(line.strip())
        if match:
            sides[match.group(1)].append(match.group(2))
    setup = _number(_once(sides["max"], "setup slack"), "setup slack")
    hold = _number(_once(sides["min"], "hold slack"), "hold slack")
    return min(setup, hold)


def unannotated(text):
    """Drivers with loads but without parasitics, as counted in the session."""
    found = [UNANNOTATED.match(line.strip()) for line in text.splitlines()]
    return _count(_once([match.group(1) for match in found if match], "unannotated drivers"), "annotation count")


def ended(text):
    if END not in text.splitlines():
        raise ReportError("the session did not reach its end")


# VIOLATIONS
def antenna_violations(text):
    found = [ANTENNA.match(line.strip()) for line in text.splitlines()]
    return _count(_once([match.group(1) for match in found if match], "antenna net violations"), "antenna count")


def router_antennas(log):
    """Net violations of the router's own antenna check, the last one in its log."""
    found = [ANTENNA.match(line.strip()) for line in log.splitlines()]
    found = [match.group(1) for match in found if match]
    if not found:
        raise ReportError("no antenna check in the routing log")
    return _count(found[-1], "router's antenna count")


def limits(text):
    """Slew, capacitance and unconstrained endpoint counts of one session, each printed exactly once."""
    found = {name: [] for name in LIMITS}
    for line in text.splitlines():
        match = ASSIGNMENT.match(line.strip())
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2))
    return {name: _count(_once(values, name.replace("_", " ")), name) for name, values in found.items()}


def violations(route, router_antenna, final_antenna, sessions):
    """Violations by kind; the slew, capacitance and endpoint counts add up over the corners' sessions."""
    if router_antenna != final_antenna:
        raise ReportError(f"the router's antenna check found {router_antenna} nets and the final design "
                          f"{final_antenna}")
    counts = [limits(text) for text in sessions]
    if not counts:
        raise ReportError("no timing session to count limits in")
    kinds = {"drc_violations": route, "antenna_violations": final_antenna}
    for name in LIMITS:
        kinds[name] = sum(count[name] for count in counts)
    return kinds


def route_violations(report, log):
    """Violations in the router's DRC report, which must agree with the last count in its log."""
    entries = 0
    boxes = 0
    for line in report.splitlines():
        line = line.strip()
        if not line:
            continue
        if DRC_ENTRY.match(line):
            entries += 1
        elif DRC_BOX.match(line):
            boxes += 1
        elif not DRC_DETAIL.match(line):
            raise ReportError(f"unparsed line in the DRC report: {line}")
    if boxes != entries:
        raise ReportError(f"{entries} violations with {boxes} boxes in the DRC report")
    counts = [ROUTE_COUNT.match(line.strip()) for line in log.splitlines()]
    counts = [match.group(1) for match in counts if match]
    if not counts:
        raise ReportError("no violation count in the routing log")
    last = _count(counts[-1], "routing violation count")
    if last != entries:
        raise ReportError(f"the routing log ends at {last} violations and its report lists {entries}")
    return entries


# RUNTIME
def assignments(lines, names, where):
    """Figures from lines of the form "name = value", every name exactly once and no other line."""
    found = {}
    for line in lines:
        match = ASSIGNMENT.match(line)
        if not match or match.group(1) not in names or match.group(1) in found:
            raise ReportError(f"unparsed line in {where}: {line}")
        found[match.group(1)] = _number(match.group(2), match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"{where} gives no {', '.join(missing)}")
    return found


def make_time(text):
    """Wall and CPU seconds of the stock flow, as /usr/bin/time wrote them in run.sh."""
    found = assignments([line.strip() for line in text.splitlines()], MAKE_TIME, "the flow's time")
    if found["wall_s"] <= 0 or found["user_s"] < 0 or found["system_s"] < 0:
        raise ReportError(f"impossible flow time {found}")
    return found["wall_s"], found["user_s"] + found["system_s"]


# run.sh execs the report, so the process's children already hold the flow's CPU time: only the increase
# over the report's own sessions counts.
def own_cpu_s():
    spent = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        spent += usage.ru_utime + usage.ru_stime
    return spent


# AREA
def areas(text):
    found = {}
    for line in text.splitlines():
        match = AREA.match(line.strip())
        if match:
            if match.group(1) in found:
                raise ReportError(f"{match.group(1)} area printed twice")
            found[match.group(1)] = _number(match.group(2), f"{match.group(1)} area")
    missing = [name for name in ("logic", "core", "die") if name not in found]
    if missing:
        raise ReportError(f"no {', '.join(missing)} area in the report")
    if not 0 < found["logic"] < found["core"] <= found["die"]:
        raise ReportError(f"impossible areas {found}")
    return found


# SESSIONS
def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReportError("PDK_ROOT is not set")
    sky130 = pathlib.Path(root) / "sky130A"
    paths = {"lib": sky130 / "libs.ref" / "sky130_fd_sc_hd" / "lib",
             "rules": sky130 / "libs.tech" / "openlane"}
    for corner, name in LIBERTY.items():
        paths[f"{corner}_lib"] = paths["lib"] / name
        paths[f"{corner}_rules"] = paths["rules"] / f"rules.openrcx.sky130A.{RULES[corner]}.calibre"
    for path in paths.values():
        if not path.exists():
            raise ReportError(f"{path} is missing")
    return paths


def _session(folder, name, body):
    script = folder / f"{name}.tcl"
    script.write_text(body + f'puts "{END}"\n')
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ReportError("openroad not found") from error
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise ReportError(f"openroad exit {result.returncode}, see {folder / name}.log")
    ended(text)
    return text


def _load(paths, corner, odb, spef):
    return f"""read_liberty {paths[f'{corner}_lib']}
read_db {odb}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {paths[f'{corner}_rules']}
write_spef {spef}
read_spef {spef}
set ::clock_tree_built 1
source {SDC}
set_propagated_clock [all_clocks]
with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
set loaded 0
foreach line [split $annotation "\n"] {{
    set name [string trim $line]
    if {{$name eq "" || [string match "Found *" $name]}} continue
    set net [get_nets -of_objects [get_pins $name]]
    if {{[llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
        || [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]}} {{
        incr loaded
    }}
}}
puts "loaded_unannotated_drivers = $loaded"
"""


def timing(folder, paths, corner, odb):
    body = _load(paths, corner, odb, folder / f"{corner}.spef") + f"""report_checks -path_delay max -group_path_count 5 -digits 3 > {folder / corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 > {folder / corner}_hold.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -violators > {folder / corner}_limits.rpt
check_setup -verbose -unconstrained_endpoints
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
set unconstrained 0
foreach error [sta::check_timing_cmd 0 0 0 0 1 0 0] {{ incr unconstrained [expr {{[llength $error] - 1}}] }}
puts "unconstrained_endpoints = $unconstrained"
"""
    if corner == "slow":
        body += f"""check_antennas
set block [ord::get_db_block]
set logic 0
foreach instance [$block getInsts] {{
    set master [$instance getMaster]
    if {{![regexp {{{PHYSICAL.pattern}}} [$master getName]]}} {{
        set logic [expr {{$logic + [$master getWidth] * [$master getHeight]}}]
    }}
}}
set scale [expr {{double([$block getDbUnitsPerMicron]) ** 2}}]
puts "logic_area_um2 = [format %.1f [expr {{$logic / $scale}}]]"
puts "core_area_um2 = [format %.1f [expr {{[[$block getCoreArea] area] / $scale}}]]"
puts "die_area_um2 = [format %.1f [expr {{[[$block getDieArea] area] / $scale}}]]"
"""
    text = _session(folder, corner, body)
    missing = unannotated(text)
    if missing:
        raise ReportError(f"{missing} drivers without parasitics at {corner}")
    return text


def routed_power(folder, paths, odb, netlist):
    """Power at tt of the routed design, with the activity of the logic bench's tracking run on its own netlist."""
    vcd = power.simulate(folder, netlist, power.kit())
    text = _session(folder, "power", _load(paths, "tt", odb, folder / "tt.spef")
                    + f"read_vcd -scope power_tb/dut {vcd}\nreport_power -digits 6\n")
    missing = unannotated(text)
    if missing:
        raise ReportError(f"{missing} drivers without parasitics at tt")
    return power.total_power(text)


def measure(work):
    work = pathlib.Path(work)
    results = work / "results" / "sky130hd" / DESIGN / "base"
    reports = work / "reports" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"
    files = {"odb": results / "6_final.odb", "netlist": results / "6_final.v",
             "drc": reports / "5_route_drc.rpt", "route_log": logs / "5_2_route.log",
             "time": work / "make.time"}
    for path in files.values():
        if not path.is_file():
            raise ReportError(f"{path} is missing")
    started = time.monotonic()
    spent = own_cpu_s()
    make_wall, make_cpu = make_time(files["time"].read_text())
    folder = work / "signoff"
    folder.mkdir(parents=True, exist_ok=True)
    paths = kit()

    slow = timing(folder, paths, "slow", files["odb"])
    fast = timing(folder, paths, "fast", files["odb"])
    area = areas(slow)
    route_log = files["route_log"].read_text()
    kinds = violations(route_violations(files["drc"].read_text(), route_log), router_antennas(route_log),
                       antenna_violations(slow), [slow, fast])
    power_w = routed_power(folder, paths, files["odb"], files["netlist"])
    figures = {"slack_slow_ns": round(worst_slack(slow), 4),
               "slack_fast_ns": round(worst_slack(fast), 4),
               "violations": sum(kinds.values())}
    figures.update(kinds)
    figures.update({"area_um2": area["logic"],
                    "core_area_um2": area["core"],
                    "die_area_um2": area["die"],
                    "logic_power_mw": round(power_w * 1e3, 4),
                    "runtime_min": round((make_wall + time.monotonic() - started) / 60, 2),
                    "cpu_min": round((make_cpu + own_cpu_s() - spent) / 60, 2)})
    return figures


# ROUTED RECORD
# The loop bench adds the logic's power to the analog's, and benches share no results in a sign-off run, so
# the routed figures are committed in flow/routed.txt and every flow run holds them to its own.
def record_text(figures):
    lines = ["# Generated by flow/report.py --record (make flow) from the routed logic: power at tt, 50 MHz,",
             "# with the tracking run's activity, and the area of its logic cells. Not to be edited."]
    return "\n".join(lines + [f"{name} = {figures[name]}" for name in RECORDED]) + "\n"


def read_record(path=RECORD):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    figures = assignments(lines, RECORDED, str(path))
    if figures["logic_power_mw"] <= 0:
        raise ReportError(f"{path} gives a power of {figures['logic_power_mw']} mW")
    return figures


def change_pct(recorded, fresh):
    return round((fresh / recorded - 1) * 100, 3)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "flow")
    parser.add_argument("--record", action="store_true", help="write the routed figures into flow/routed.txt")
    arguments = parser.parse_args(argv)
    figures = measure(arguments.work.resolve())
    if arguments.record:
        RECORD.write_text(record_text(figures))
    recorded = read_record()
    figures["logic_power_change_pct"] = change_pct(recorded["logic_power_mw"], figures["logic_power_mw"])
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReportError, power.PowerError, run.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
