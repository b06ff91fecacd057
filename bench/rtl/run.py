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

BENCH = ROOT / "bench" / "rtl" / "loop_logic_tb.sv"
SOURCES = [ROOT / "rtl" / name for name in ("loop_filter.sv", "lock_detect.sv", "dac_decode.sv")]
LOGIC_SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in (
    "reset_sync", "clock_gate", "freq_count", "band_search", "offset_trim", "sequencer", "registers", "loop_filter",
    "lock_detect", "dac_decode", "ligclk_logic")]
# The kit's clock gate is simulated from its own functional model, with no delays.
KIT_DEFINES = {"FUNCTIONAL": 1, "UNIT_DELAY": ""}
FIGURES = ("checks", "failures", "unknown_outputs")
LINE = re.compile(r"^(\w+) = (-?\d+)$")
CASES = ("all", "cold", "cal", "registers", "events", "ramp")


class BenchError(RuntimeError):
    pass


def kit_models():
    """The kit's Verilog primitives and cell models, which hold the clock gate."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's clock gate has no model")
    folder = pathlib.Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    paths = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return paths


def summary(text):
    """Counts printed by the testbench; each must appear exactly once, and the run must reach $finish."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the testbench output")
    if "$finish called" not in text:
        raise BenchError("the testbench did not reach $finish")
    if found["checks"] <= 0 or found["failures"] < 0 or found["unknown_outputs"] < 0:
        raise BenchError(f"impossible counts {found}")
    return found


def results(text, xml):
    """Figures of the cocotb bench from its JSON file, checked against its xUnit result."""
    try:
        figures = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"garbled results of the logic bench: {error}") from error
    if not isinstance(figures, dict):
        raise BenchError("the logic bench's results are not a table")
    for name in FIGURES:
        value = figures.get(name)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise BenchError(f"no count {name} in the logic bench's results")
    if figures["checks"] == 0:
        raise BenchError("the logic bench made no checks")
    if "<testcase" not in xml:
        raise BenchError("the logic bench ran no test")
    if "<error" in xml:
        raise BenchError("the logic bench's test raised an error")
    return figures


def _tool(command, folder, env=None):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} not found") from error


def loop_logic(folder):
    target = folder / "loop_logic_tb.vvp"
    compiled = _tool(["iverilog", "-g2012", "-s", "loop_logic_tb", "-o", str(target), str(BENCH)]
                     + [str(path) for path in SOURCES], folder)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:500]}")

    simulated = _tool(["vvp", "-n", str(target)], folder)
    (folder / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exit {simulated.returncode}: {simulated.stderr.strip()[:500]}")
    for line in simulated.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    return summary(simulated.stdout)


def logic(folder, cases="all", sources=None, toplevel="ligclk_logic", extra_env=None, defines=None,
          plusargs=(), vcd=False):
    """Runs the cocotb bench of the whole logic around the model and returns its figures."""
    try:
        from cocotb_tools.runner import Icarus
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error

    # The stock runner gives vvp -none, which stops every $dumpvars, and its
    # waves option writes FST, which OpenSTA does not read.
    class IcarusVcd(Icarus):
        def _test_command(self):
            return [[("-vcd" if part == "-none" else part) for part in command]
                    for command in super()._test_command()]

    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "results.json"
    xml = folder / "results.xml"
    for path in (output, xml):
        if path.exists():
            path.unlink()
    environment = {"LOGIC_CASES": cases, "LOGIC_RESULTS": str(output),
                   "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])}
    environment.update(extra_env or {})
    runner = IcarusVcd() if vcd else Icarus()
    try:
        runner.build(sources=sources or LOGIC_SOURCES + kit_models(), hdl_toplevel=toplevel,
                     build_dir=folder / "build", timescale=("1ns", "1ps"), build_args=["-g2012"],
                     defines=defines if defines is not None else KIT_DEFINES, always=True,
                     log_file=folder / "build.log")
        runner.test(test_module="bench.rtl.logic_bench", hdl_toplevel=toplevel, build_dir=folder / "build",
                    test_dir=folder, results_xml=str(xml), extra_env=environment, plusargs=list(plusargs),
                    log_file=folder / "test.log")
    except SystemExit as error:
        raise BenchError(f"the logic bench stopped: {error}") from error
    except Exception as error:
        raise BenchError(f"the logic bench did not run: {error}") from error
    if not output.is_file() or not xml.is_file():
        raise BenchError(f"the logic bench wrote no results (see {folder / 'test.log'})")
    return results(output.read_text(), xml.read_text())


def registered_outputs(folder):
    """Bits of band, cal_fail, lock and relock_req that no flop drives directly in the synthesised logic."""
    try:
        _, described = netlist.synthesise(folder, netlist.kit_liberty(), LOGIC_SOURCES)
        counts = netlist.unregistered(described.read_text())
    except netlist.NetlistError as error:
        raise BenchError(f"the netlist check did not run: {error}") from error
    for port, count in counts.items():
        if count:
            print(f"{port}: {count} bits not driven by a flop", file=sys.stderr)
    return sum(counts.values())


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cases", choices=CASES, default="all")
    parser.add_argument("--figures", action="store_true",
                        help="exit 0 once the figures are printed, so that the sign-off rows judge the failures")
    arguments = parser.parse_args(argv)

    folder = spice.workdir("rtl")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.process_time()
    blocks = loop_logic(folder)
    whole = logic(folder / "logic", arguments.cases)
    unregistered = registered_outputs(folder / "netlist")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime + time.process_time() - started

    for name, value in sorted(whole.items()):
        if name not in FIGURES:
            print(f"{name} = {value}")
    for name in FIGURES:
        print(f"{name} = {blocks[name] + whole[name]}")
    print(f"unregistered_outputs = {unregistered}")
    print(f"cpu_seconds = {cpu:.1f}")
    if arguments.figures:
        return 0
    failed = blocks["failures"] or blocks["unknown_outputs"] or whole["failures"] or whole["unknown_outputs"]
    return 1 if failed or unregistered else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
