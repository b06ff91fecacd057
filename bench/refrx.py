import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bench import spice  # noqa: E402

PERIOD_NS = 20.0
CYCLES = 4


# MEASUREMENTS

def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 3 or time.shape != value.shape or not np.all(np.isfinite(value)) \
            or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise ValueError("waveform needs matching finite arrays on a rising time axis")
    return time, value


def crossings(time, value, level):
    """Times where value crosses level, rising and falling, by linear interpolation."""
    time, value = _check(time, value)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def duty_cycle(time, value, level):
    """Mean high fraction over the complete cycles, rising edge to rising edge."""
    rises, falls = crossings(time, value, level)
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if fall.size != 1:
            raise ValueError("a cycle without exactly one falling edge")
        duties.append((fall[0] - start) / (stop - start))
    if not duties:
        raise ValueError("no complete cycle")
    return float(np.mean(duties))


def transitions(time, value, low, high):
    """10-90 style rise and fall times of every complete edge between low and high."""
    time, value = _check(time, value)
    low_rises, low_falls = crossings(time, value, low)
    high_rises, high_falls = crossings(time, value, high)
    rises = [stop - low_rises[low_rises < stop][-1] for stop in high_rises if np.any(low_rises < stop)]
    falls = [stop - high_falls[high_falls < stop][-1] for stop in low_falls if np.any(high_falls < stop)]
    if not rises or not falls:
        raise ValueError("no complete rising and falling edge")
    return np.array(rises), np.array(falls)


def worst_edge(time, value, vdd):
    """Slowest 10-90 % edge, rising or falling."""
    rises, falls = transitions(time, value, 0.1 * vdd, 0.9 * vdd)
    return float(max(rises.max(), falls.max()))


def delays(time, source, target, level, target_level=None, invert=False):
    """Mean delay from each source edge to the next target edge of the same (or opposite) sense."""
    source_rises, source_falls = crossings(time, source, level)
    target_rises, target_falls = crossings(time, target, level if target_level is None else target_level)
    if invert:
        target_rises, target_falls = target_falls, target_rises

    def follow(starts, stops):
        found = [stops[stops > start][0] - start for start in starts if np.any(stops > start)]
        if not found:
            raise ValueError("no edge follows the source")
        return float(np.mean(found))

    return follow(source_rises, target_rises), follow(source_falls, target_falls)


def window(table, start):
    keep = table["time"] >= start
    return {key: column[keep] for key, column in table.items()}


def edge_count(time, value, level):
    rises, falls = crossings(time, value, level)
    return rises.size + falls.size


# DECK

def deck(header, cells, vdd):
    period = PERIOD_NS
    return f"""* refrx bench
.include {header}
.include {cells}
.options method=trap
.param vdd={vdd}

vsup vdd 0 {vdd}
vcell vdd vddc 0

* REFERENCE
vref src 0 pulse(0 {vdd} 1n 200p 200p {period / 2 - 0.2}n {period}n)
rsource src pad 50
cpad pad 0 1p

xrefrx pad ref_clk vddc 0 refrx

* LOADS
* The detector's clock pins are taken as 30 fF of gate and 20 fF of wire, the logic clock as one inverter.
xdn det ref_clk 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdp det ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cdet det 0 10f  $ wire estimate
cwire ref_clk 0 20f  $ wire estimate
xln logic ref_clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp logic ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
clogic logic 0 5f  $ wire estimate

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 2p {1 + CYCLES * period}n 0 5p
wrdata refrx.txt v(pad) v(ref_clk) i(vcell)
.endc
.end
"""


# RESULTS

def results(folder, vdd):
    table = spice.read_table(folder / "refrx.txt")
    settled = window(table, (1 + PERIOD_NS) * 1e-9)
    time = settled["time"]
    pad, out = settled["v(pad)"], settled["v(ref_clk)"]
    rise_delay, fall_delay = delays(time, pad, out, vdd / 2)
    span = time[-1] - time[0]
    return {
        "duty_pct": 100 * duty_cycle(time, out, vdd / 2),
        "delay_ps": 1e12 * (rise_delay + fall_delay) / 2,
        "delay_skew_ps": 1e12 * (rise_delay - fall_delay),
        "edge_ps": 1e12 * worst_edge(time, out, vdd),
        "extra_edges": edge_count(time, out, vdd / 2) - edge_count(time, pad, vdd / 2),
        "power_uw": 1e6 * vdd * abs(np.trapezoid(settled["i(vcell)"], time)) / span,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    entry = spice.corner(args.corner)
    folder = spice.workdir("refrx", entry["name"])
    header = spice.header(folder, entry["name"])
    cells = spice.netlist(folder, ["refrx"])
    spice.run(deck(header, cells, entry["vdd"]), folder, "refrx")
    for key, value in results(folder, entry["vdd"]).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"refrx bench failed: {error}", file=sys.stderr)
        sys.exit(1)
