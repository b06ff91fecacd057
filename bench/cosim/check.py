import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench import spice
from bench.cosim import build

VDD = 1.8
T_REF = 20e-9
FIRST_EDGE = 10e-9
RESET_CYCLES = 2
RUN_CYCLES = 20
PRESET = 1000         # 31 unary cells and d3, so a reversed bit order is not a thermometer
OFFSET = 0           # 1/256 units
SAMPLE_DELAY = 10e-9  # after each rising edge, on the falling edge
RAIL_MARGIN = 0.1     # of vdd; a dac_bridge shows an unknown at vdd/2


class CheckError(RuntimeError):
    pass


# FIXED-POINT FILTER

def _round(value, bits):
    magnitude = (abs(value) + (1 << (bits - 1))) >> bits
    return magnitude if value >= 0 else -magnitude


def filter_codes(bits, preset, offset_code, kp_code, ki_code, shift=0):
    """Codes registered at successive edges, from the preset, with 6 fractional bits in the integral."""
    integral = preset << 6
    residue = 0
    error_last = 0
    codes = []
    for bit in bits:
        error = (256 if bit else -256) - offset_code
        proportional = _round((kp_code * (error + error_last)) << shift, 7)
        increment = _round((ki_code * error) << shift, 10)
        total = integral + proportional + residue
        if total < 0:
            code, residue = 0, 0
        elif total >= 2048 << 6:
            code, residue = 2047, 0
        else:
            code, residue = total >> 6, total & 63
        integral = min(max(integral + increment, 0), (1 << 17) - 1)
        error_last = error
        codes.append(code)
    return codes


# DECODE OF THE BRIDGE NODES

def decode(levels, vdd=VDD):
    """Reads the inverted bridge nodes at each sample: code, lock, lost and the count of unknown lines."""
    missing = [signal for signal in build.OUTPUTS if signal not in levels]
    if missing:
        raise CheckError(f"no samples of {', '.join(missing[:5])}")
    table = np.array([np.asarray(levels[signal], dtype=float) for signal in build.OUTPUTS])
    if table.ndim != 2 or table.shape[1] == 0 or not np.all(np.isfinite(table)):
        raise CheckError("samples are empty, ragged or not finite")
    high = table < vdd / 2
    unknown = np.abs(table - vdd / 2) < (0.5 - RAIL_MARGIN) * vdd
    rows = {signal: high[index] for index, signal in enumerate(build.OUTPUTS)}
    unary = np.array([rows[f"t{k}"] for k in range(63)], dtype=int)
    count = unary.sum(axis=0)
    thermometer = np.all(unary == (np.arange(63)[:, None] < count[None, :]), axis=0)
    binary = sum(rows[f"d{k}"].astype(int) << k for k in range(5))
    return {"code": 32 * count + binary,
            "thermometer": thermometer,
            "lock": rows["lock"],
            "lost": rows["lost"],
            "unknown": unknown.sum(axis=0)}


# DECK

def deck(vvp):
    step = T_REF / 50
    stop = FIRST_EDGE + (RESET_CYCLES + RUN_CYCLES) * T_REF
    release = FIRST_EDGE + (RESET_CYCLES - 0.25) * T_REF
    lines = [
        "d_cosim link check of the loop logic",
        ".options method=trap",
        f"vclk clk_source 0 pulse(0 {VDD} {FIRST_EDGE - 50e-12:g} 100p 100p {T_REF / 2 - 100e-12:g} {T_REF:g})",
        "rclk clk_source clk 50",
        "cclk clk 0 10f",
        f"vb b_source 0 {VDD}",
        "rb b_source b 50",
        "cb b 0 10f",
        f"vrst rst_source 0 pwl(0 0 {release:g} 0 {release + 100e-12:g} {VDD})",
        "rrst rst_source rst_n 50",
        "crst rst_n 0 10f",
    ]
    lines += build.deck_lines(vvp, inputs=("clk", "b", "rst_n"), vdd=VDD, inverter=None)
    lines += ["* wire estimates"] + [f"c_{signal} {signal}_n 0 2f" for signal in build.OUTPUTS]
    nodes = " ".join(f"{signal}_n" for signal in build.OUTPUTS)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:g} {stop:g}",
        f"wrdata check.txt {nodes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    folder = spice.workdir("cosim_check")
    vvp = build.build(folder, PRESET, OFFSET)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck(vvp), folder, "check")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    table = spice.read_table(folder / "check.txt")

    # samples: one in reset, then one after every edge from the release
    edges = FIRST_EDGE + np.arange(1, RESET_CYCLES + RUN_CYCLES) * T_REF
    times = edges + SAMPLE_DELAY
    levels = {signal: np.interp(times, table["time"], table[f"{signal}_n"]) for signal in build.OUTPUTS}
    result = decode(levels)

    values = build.parameters(PRESET, OFFSET)
    codes = filter_codes([1] * RUN_CYCLES, PRESET, values["OFFSET"], values["KP"], values["KI"])
    # the DAC lines take each new code at the edge that samples its bit
    expected = np.array([PRESET] * (RESET_CYCLES - 1) + codes[:RUN_CYCLES])

    failures = []
    if result["unknown"].sum():
        failures.append(f"{int(result['unknown'].sum())} unknown output samples")
    if not result["thermometer"].all():
        failures.append("unary lines are not a thermometer")
    if np.any(result["code"] != expected):
        failures.append(f"codes {result['code'].tolist()} against {expected.tolist()}")
    if result["code"][-1] <= PRESET:
        failures.append("code did not rise")
    if result["lock"].any() or result["lost"].any():
        failures.append("lock or lost asserted with b stuck at 1")

    print(f"code_start = {int(result['code'][0])}")
    print(f"code_end = {int(result['code'][-1])}")
    print(f"unknown_outputs = {int(result['unknown'].sum())}")
    print(f"cpu_seconds = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.2f}")
    print(f"failures = {len(failures)}")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
