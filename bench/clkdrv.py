import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bench import spice  # noqa: E402
from bench.refrx import crossings, delays, duty_cycle, worst_edge  # noqa: E402

FREQUENCIES_MHZ = (800, 900)
CYCLES = 12
SKIP = 4              # cycles left out while the chain settles
STEP_MV = 10          # supply step for the delay sensitivity


# MEASUREMENTS

def average_power(time, current, vdd, period):
    """Supply power over the last whole periods of the run."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 3 or time.shape != current.shape or not np.all(np.isfinite(current)) or period <= 0:
        raise ValueError("average_power needs matching finite arrays and a positive period")
    count = int((time[-1] - time[0]) // period)
    if count < 1:
        raise ValueError("run shorter than one period")
    start = time[-1] - count * period
    grid = np.linspace(start, time[-1], 200 * count + 1)
    return vdd * abs(np.trapezoid(np.interp(grid, time, current), grid)) / (count * period)


def high_time(time, value, level):
    """Mean time spent above level, rising edge to falling edge."""
    rises, falls = crossings(time, value, level)
    found = [falls[falls > start][0] - start for start in rises if np.any(falls > start)]
    if not found:
        raise ValueError("no complete high phase")
    return float(np.mean(found))


# DECK

def deck(header, cells, vdd):
    runs = []
    for frequency in FREQUENCIES_MHZ:
        supplies = [(0, "nominal")]
        if frequency == FREQUENCIES_MHZ[0]:
            supplies += [(STEP_MV, "plus"), (-STEP_MV, "minus")]
        for step, label in supplies:
            period = 1e3 / frequency
            runs.append(f"""alterparam period={period:.6f}n
alterparam vdrv={vdd + step / 1000:.4f}
reset
tran 1p {CYCLES * period:.4f}n 0 1p
wrdata {frequency}_{label}.txt v(in) v(out) i(vdrv)""")
    control = "\n\n".join(runs)
    return f"""* clkdrv bench
.include {header}
.include {cells}
.options method=trap
.param vdd={vdd}
.param period=1.25n
.param vdrv={vdd}

vsup vdd 0 {vdd}
vdrv vdrv 0 {{vdrv}}

* RING OUTPUT
* The ring's own output inverter (2/1 um) drives the chain from the quiet supply, so only the driver's
* supply moves in the sensitivity runs.
vring ring 0 pulse(0 {vdd} 0.2n 100p 100p {{period/2-100p}} {{period}})
xrn in ring 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp in ring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cin in 0 5f  $ wire estimate

xclkdrv in out vdrv 0 clkdrv

cload out 0 200f  $ the ADC clock load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

{control}
.endc
.end
"""


# RESULTS

def results(folder, vdd):
    found = {}
    edges = []
    for frequency in FREQUENCIES_MHZ:
        period = 1e-6 / frequency
        table = spice.read_table(folder / f"{frequency}_nominal.txt")
        keep = table["time"] >= SKIP * period
        time, source, out = table["time"][keep], table["v(in)"][keep], table["v(out)"][keep]
        edges.append(worst_edge(time, out, vdd))
        if frequency == FREQUENCIES_MHZ[0]:
            found["duty_pct"] = 100 * duty_cycle(time, out, vdd / 2)
            found["dcd_ps"] = 1e12 * (high_time(time, out, vdd / 2) - high_time(time, source, vdd / 2))
            found["power_mw"] = 1e3 * average_power(time, table["i(vdrv)"][keep], vdd, period)
            rise, fall = delays(time, source, out, vdd / 2)
            found["delay_ps"] = 1e12 * (rise + fall) / 2

    found["edge_ps"] = 1e12 * max(edges)
    found["edge_900_ps"] = 1e12 * edges[1]

    shifted = {}
    period = 1e-6 / FREQUENCIES_MHZ[0]
    for label, step in (("plus", STEP_MV), ("minus", -STEP_MV)):
        table = spice.read_table(folder / f"{FREQUENCIES_MHZ[0]}_{label}.txt")
        keep = table["time"] >= SKIP * period
        rise, fall = delays(table["time"][keep], table["v(in)"][keep], table["v(out)"][keep], vdd / 2,
                            (vdd + step / 1000) / 2)
        shifted[label] = (rise + fall) / 2
    found["delay_sens_ps_per_10mv"] = 1e12 * (shifted["plus"] - shifted["minus"]) / (2 * STEP_MV / 10)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    entry = spice.corner(args.corner)
    folder = spice.workdir("clkdrv", entry["name"])
    header = spice.header(folder, entry["name"])
    cells = spice.netlist(folder, ["clkdrv"])
    spice.run(deck(header, cells, entry["vdd"]), folder, "clkdrv")
    for key, value in results(folder, entry["vdd"]).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"clkdrv bench failed: {error}", file=sys.stderr)
        sys.exit(1)
