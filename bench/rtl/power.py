import argparse
import json
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench import spice
from bench.rtl import netlist
from bench.rtl import run

CLOCK_NS = 20.0
VDD = 1.8
WINDOW_CYCLES = 256
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+")


class PowerError(RuntimeError):
    pass


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PowerError("PDK_ROOT is not set")
    library = pathlib.Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    paths = {"liberty": library / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib",
             "primitives": library / "verilog" / "primitives.v",
             "cells": library / "verilog" / "sky130_fd_sc_hd.v"}
    for path in paths.values():
        if not path.is_file():
            raise PowerError(f"{path} is missing")
    return paths


def _tool(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise PowerError(f"{command[0]} not found") from error
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"{command[0]} exit {result.returncode}, see {folder / log}")
    return result.stdout


# SYNTHESIS
def synthesise(folder, liberty):
    try:
        return netlist.synthesise(folder, liberty, run.LOGIC_SOURCES)[0]
    except netlist.NetlistError as error:
        raise PowerError(str(error)) from error


def area(text):
    match = re.search(r"Chip area for module '\\?ligclk_logic':\s+([0-9.]+)", text)
    if not match:
        raise PowerError("no chip area in the synthesis report")
    return float(match.group(1))


# ACTIVITY
def simulate(folder, netlist, paths):
    vcd = folder / "tracking.vcd"
    sources = [ROOT / "bench" / "rtl" / "power_tb.sv", netlist, paths["primitives"], paths["cells"]]
    # Flops get 100 ps from clock to output and gates none, so the
    # zero-delay netlist has no races between flops on one clock.
    figures = run.logic(folder / "gates", "power", sources=sources, toplevel="power_tb",
                        defines={"FUNCTIONAL": 1, "UNIT_DELAY": "#0.1"}, plusargs=[f"+vcd={vcd}"], vcd=True,
                        extra_env={"LOGIC_POWER_CYCLES": str(WINDOW_CYCLES)})
    if figures["failures"] or figures["unknown_outputs"]:
        raise PowerError(f"the synthesised logic failed its tracking run: {figures}")
    if figures.get("power_window_cycles") != WINDOW_CYCLES:
        raise PowerError("the tracking run did not cover the power window")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise PowerError("no VCD from the tracking run")
    return vcd


# POWER
def report(folder, netlist, vcd, liberty):
    script = folder / "power.tcl"
    script.write_text(f"""read_liberty {liberty}
read_verilog {netlist}
link_design ligclk_logic
create_clock -name ref_clk -period {CLOCK_NS} [get_ports ref_clk]
create_clock -name fb -period {CLOCK_NS} [get_ports fb]
set_clock_groups -asynchronous -group ref_clk -group fb
read_vcd -scope power_tb/dut {vcd}
report_power -digits 6
exit
""")
    return _tool(["sta", "-no_init", "-exit", str(script)], folder, "sta.log")


def total_power(text):
    """Total power in W from OpenSTA's report_power; the line must appear exactly once."""
    found = [TOTAL.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise PowerError(f"{len(found)} Total lines in the power report")
    try:
        values = [float(value) for value in found[0].groups()]
    except ValueError as error:
        raise PowerError(f"garbled Total line: {found[0].group(0)}") from error
    internal, switching, leakage, total = values
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise PowerError(f"the Total line does not add up: {found[0].group(0)}")
    return total


def charge_per_cycle(power_w, vdd=VDD, period_s=CLOCK_NS * 1e-9):
    """Charge drawn from vddd in one reference cycle, C."""
    if power_w <= 0 or vdd <= 0 or period_s <= 0:
        raise PowerError("power, supply and period must be positive")
    return power_w / vdd * period_s


def measure(folder):
    """Synthesis, a tracking run of the netlist and OpenSTA; returns the figures and writes power.json."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = kit()
    netlist = synthesise(folder, paths["liberty"])
    vcd = simulate(folder, netlist, paths)
    power = total_power(report(folder, netlist, vcd, paths["liberty"]))
    figures = {"logic_power_mw": round(power * 1e3, 4),
               "logic_charge_pc": round(charge_per_cycle(power) * 1e12, 3),
               "logic_area_um2": round(area((folder / "area.txt").read_text()), 1)}
    (folder / "power.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=pathlib.Path, default=None)
    arguments = parser.parse_args(argv)
    folder = arguments.folder or spice.workdir("logic_power")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.process_time()
    figures = measure(folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_seconds = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime + time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PowerError, run.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
