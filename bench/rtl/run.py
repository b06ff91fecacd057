import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench import spice

BENCH = ROOT / "bench" / "rtl" / "loop_logic_tb.sv"
SOURCES = [ROOT / "rtl" / name for name in ("loop_filter.sv", "lock_detect.sv", "dac_decode.sv")]
FIGURES = ("checks", "failures", "unknown_outputs")
LINE = re.compile(r"^(\w+) = (-?\d+)$")


class BenchError(RuntimeError):
    pass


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


def _tool(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} not found") from error


def main():
    folder = spice.workdir("rtl")
    target = folder / "loop_logic_tb.vvp"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    compiled = _tool(["iverilog", "-g2012", "-s", "loop_logic_tb", "-o", str(target), str(BENCH)]
                     + [str(path) for path in SOURCES], folder)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:500]}")

    simulated = _tool(["vvp", "-n", str(target)], folder)
    (folder / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exit {simulated.returncode}: {simulated.stderr.strip()[:500]}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    counts = summary(simulated.stdout)
    for line in simulated.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {counts[name]}")
    print(f"cpu_seconds = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    return 1 if counts["failures"] or counts["unknown_outputs"] else 0


if __name__ == "__main__":
    sys.exit(main())
