import argparse
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench import spice  # noqa: E402

CELLS = ["bias", "dco", "dac", "div2", "clkdrv"]
BANDS = 16
FULL_CODE = 2047
MID_CODE = 1024
FIT_CODES = (0, 256, 512, 768, 1024, 1280, 1536, 1792, 2047)
PRESET_CODES = (512, 1536)
DAC_STEPS = (0, 31, 1023)   # steps checked: the first LSB and the carries into the unary cells
TARGET_HZ = 800e6
SKIP = 3               # cycles left out while the ring starts, 0.2 % off after three
CYCLES = 6             # cycles measured, even because div2 loads alternate cycles differently
STEPS = 50             # least time steps a cycle
STEP_DIVIDER = 52      # steps a cycle asked of the simulator, above STEPS for the error of the period estimate
STOP_MARGIN = 1.35     # length margin for a run timed from a faster run alone
RATIO_MARGIN = 1.08    # length margin for a run timed from a faster run and a known ratio
PROBE_STEP = 20e-12
PROBE_STOP = 15e-9     # four rising edges down to 300 MHz

# Code bits 0 to 4 drive d0 to d4. Bits 5 to 10 each drive a group of 1, 2, 4, 8, 16 and 32 unary cells,
# so that eleven bench inverters set any code.
UNARY_GROUPS = [range(0, 1), range(1, 3), range(3, 7), range(7, 15), range(15, 31), range(31, 63)]


class MeasurementError(ValueError):
    pass


# MEASUREMENTS

def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasurementError(f"waveform of {value.shape} samples against {time.shape} times")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def crossings(time, value, level):
    """Times at which value rises through level, interpolated linearly between samples."""
    time, value = _waveform(time, value)
    index = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def measured_edges(time, value, level, skip=SKIP, cycles=CYCLES):
    """Rising edges after the first skip over an even number of periods, at least cycles, none lost or extra."""
    edges = crossings(time, value, level)[skip:]
    if edges.size < cycles + 1:
        raise MeasurementError(f"{edges.size} rising edges after the first {skip}, need {cycles + 1}")
    periods = np.diff(edges)
    typical = np.median(periods)
    if np.any(np.abs(periods - typical) > 0.2 * typical):
        worst = periods[np.argmax(np.abs(periods - typical))]
        raise MeasurementError(f"period of {worst:.4g} s against a median of {typical:.4g} s")
    return edges[:edges.size - (edges.size - 1) % 2]


def frequency(time, value, level, skip=SKIP, cycles=CYCLES):
    edges = measured_edges(time, value, level, skip, cycles)
    return (edges.size - 1) / (edges[-1] - edges[0])


def steps_per_cycle(time, edges):
    inside = np.count_nonzero((time >= edges[0]) & (time < edges[-1]))
    return inside / (edges.size - 1)


def mean_over(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def band_overlap(low, high):
    """Least overlap of adjacent bands, as a share of the wider fine range of the pair.

    low[k] and high[k] are band k at code 0 and at full code; band k + 1 must be the slower one.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise MeasurementError(f"band table of {low.shape} and {high.shape} values")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasurementError("band table holds a value that is not finite")
    fine = high - low
    if np.any(fine <= 0):
        raise MeasurementError(f"band {int(np.flatnonzero(fine <= 0)[0])} is not faster at full code")
    if np.any(np.diff(low) >= 0) or np.any(np.diff(high) >= 0):
        raise MeasurementError("bands are not in order of falling frequency")
    shares = (high[1:] - low[:-1]) / np.maximum(fine[1:], fine[:-1])
    return float(shares.min())


def nearest(values, target):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("nothing to choose from")
    return int(np.argmin(np.abs(values - target)))


def slope_at(codes, values, code):
    """Gain at code from the parabola through three measured codes."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.shape != (3,) or values.shape != (3,) or len(set(codes)) != 3:
        raise MeasurementError("the gain needs three distinct codes")
    return float(np.polyval(np.polyder(np.polyfit(codes, values, 2)), code))


def nearest_band(mid_frequency, target, bands=BANDS):
    """Band whose mid-code frequency is nearest the target, by bisection on a falling band table.

    mid_frequency(band) measures one band; each band is measured once at most.
    """
    measured = {}

    def at(band):
        if band not in measured:
            measured[band] = mid_frequency(band)
        return measured[band]

    fast, slow = 0, bands - 1
    while slow - fast > 1:
        middle = (fast + slow) // 2
        if at(middle) > target:
            fast = middle
        else:
            slow = middle
    if at(fast) <= target:
        return fast
    if at(slow) >= target:
        return slow
    return fast if abs(at(fast) - target) <= abs(at(slow) - target) else slow


def square_law(volts, amps):
    """vth and beta of amps = beta/2 (volts - vth)^2 by a straight line through the square roots."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.shape != amps.shape or volts.size < 3 or np.any(amps < 0):
        raise MeasurementError("square-law fit needs three or more points of positive current")
    slope, offset = np.polyfit(volts, np.sqrt(amps), 1)
    if slope <= 0:
        raise MeasurementError("current does not rise with the gate drive")
    return -offset / slope, 2 * slope ** 2


# CODES

def code_levels(code):
    """Logic level of each of the eleven code bits."""
    if not 0 <= int(code) <= FULL_CODE or int(code) != code:
        raise MeasurementError(f"code {code} is outside 0 to {FULL_CODE}")
    return [int(code) >> bit & 1 for bit in range(11)]


def band_levels(band):
    if not 0 <= int(band) < BANDS or int(band) != band:
        raise MeasurementError(f"band {band} is outside 0 to {BANDS - 1}")
    return [int(band) >> bit & 1 for bit in range(4)]


# DECK

def timing(runs):
    """How each run takes its time step and length from earlier runs.

    The step comes from an earlier run that is known to be faster. The length comes from that run's
    period times the ratio that the same change of code or band gave one band (or one code step) earlier,
    where there is one, else times a fixed margin.
    """
    plan = []
    for index, (band, code) in enumerate(runs):
        earlier = {run: position for position, run in enumerate(runs[:index])}
        step = ratio = None
        if index and runs[index - 1][0] == band and runs[index - 1][1] > code:
            step = index - 1
            previous = runs[index - 1]
            pair = ((band - 1, code), (band - 1, previous[1]))
            if index > 1 and runs[index - 2][0] == band and runs[index - 2][1] > previous[1]:
                if abs((previous[1] - code) - (runs[index - 2][1] - previous[1])) <= 1:
                    pair = (previous, runs[index - 2])
            if all(item in earlier for item in pair):
                ratio = (earlier[pair[0]], earlier[pair[1]])
        elif (band - 1, code) in earlier:
            step = earlier[band - 1, code]
            pair = ((band - 1, code), (band - 2, code))
            if all(item in earlier for item in pair):
                ratio = (earlier[pair[0]], earlier[pair[1]])
        plan.append((step, ratio))
    return plan


def deck(header, netlist, vdd, runs, checks=()):
    """One session: a probe of the first run, every run timed from earlier ones, then DAC operating points."""
    t_lines = [""] * 63
    for bit, group in enumerate(UNARY_GROUPS):
        for index in group:
            t_lines[index] = f"code{bit + 5}"
    dac_ports = " ".join(t_lines + [f"code{bit}" for bit in range(5)])
    level = vdd / 2

    lines = ["* dco bench", f".include {header}", f".include {netlist}", ".options method=trap", "",
             ".subckt bench_inv a y vdd vss",
             "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88",
             ".ends bench_inv", "",
             "* SUPPLIES",
             f"vdco vdco 0 {vdd}", f"vdac vdac 0 {vdd}", f"vbias vbias 0 {vdd}", f"vlogic vlogic 0 {vdd}", "",
             "* BIAS",
             f"vfast fast_n 0 {vdd}", "xfast fast_n fast vlogic 0 bench_inv",
             "xbias fast nbias pbias nbias_dco nbias_dac vbias 0 bias",
             "cnbias nbias 0 10f $ wire estimate, line to the detector",
             "cpbias pbias 0 10f $ wire estimate, line to the detector", "",
             "* BAND AND CODE LINES FROM DC LEVELS"]
    for bit in range(4):
        lines += [f"vband{bit} band{bit}_n 0 {vdd}", f"xband{bit} band{bit}_n band{bit} vlogic 0 bench_inv"]
    for bit in range(11):
        lines += [f"vcode{bit} code{bit}_n 0 {vdd}", f"xcode{bit} code{bit}_n code{bit} vlogic 0 bench_inv"]
    lines += ["", "* DAC AND DCO",
              f"xdac {dac_ports} itune_dac nbias_dac vdac 0 dac",
              "vitune itune itune_dac 0",
              "cw_itune itune 0 30f $ wire estimate, DAC array to ring mirror",
              "xdco itune band3 band2 band1 band0 nbias_dco out vdco 0 dco",
              "cw_out out 0 10f $ wire estimate, ring buffer to divider and driver",
              ".ic v(xdco.n1)=0", "",
              "* LOADS",
              "xdiv2 out q qb vlogic 0 div2",
              "cq q 0 50f $ div789 clock tree",
              "cqb qb 0 2f $ one gate",
              "xdrv out clk_out vlogic 0 clkdrv",
              "cload clk_out 0 200f $ ADC clock load", ""]

    def settings(band, code):
        found = []
        for bit, value in enumerate(band_levels(band)):
            found.append(f"alter vband{bit} dc={0 if value else vdd}")
        for bit, value in enumerate(code_levels(code)):
            found.append(f"alter vcode{bit} dc={0 if value else vdd}")
        return found

    # Periods are kept in control variables, because a vector made by let belongs to the plot of the
    # last analysis. Each plot is destroyed once written, as the session slows down while they pile up.
    edge = f"trig v(out) val={level:.4g} rise=2 targ v(out) val={level:.4g} rise=4"
    length = SKIP + CYCLES + 2
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "save v(out) i(vdco) i(vdac) i(vitune) v(itune)"]
    control += settings(*runs[0])
    control += [f"tran {PROBE_STEP:.4g} {PROBE_STOP:.4g} 0 {PROBE_STEP:.4g}",
                f"meas tran twice {edge}", "let period = twice/2", "set period_probe = $&period"]
    for index, ((band, code), (step, ratio)) in enumerate(zip(runs, timing(runs))):
        source = "probe" if step is None else str(step)
        if ratio is None:
            stop = f"$period_{source}*{length * STOP_MARGIN:.4g}"
        else:
            stop = f"$period_{source}*$period_{ratio[0]}/$period_{ratio[1]}*{length * RATIO_MARGIN:.4g}"
        control += [""] + settings(band, code)
        control += [f"let step = $period_{source}/{STEP_DIVIDER}", f"let stop = {stop}",
                    "tran $&step $&stop 0 $&step",
                    f"wrdata run{index}.txt v(out) i(vdco) i(vdac) i(vitune) v(itune)",
                    f"meas tran twice {edge}", "let period = twice/2", f"set period_{index} = $&period",
                    "destroy all"]
    for code in checks:
        control += [""] + settings(runs[-1][0], code) + ["op", f"let idac_{code} = i(vitune)", f"print idac_{code}"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def simulate(folder, header, netlist, runs, vdd=None, checks=(), name="dco"):
    """Frequency and currents of each (band, code) run from one ngspice session, and the DAC current at
    each code of checks, at the last run's band."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = vdd_of(vdd)
    printed = spice.run(deck(header, netlist, vdd, runs, checks), folder, name)

    results = []
    for index, (band, code) in enumerate(runs):
        table = spice.read_table(folder / f"run{index}.txt")
        time = table["time"]
        edges = measured_edges(time, table["v(out)"], vdd / 2, SKIP, CYCLES)
        steps = steps_per_cycle(time, edges)
        if steps < STEPS:
            raise MeasurementError(f"band {band} code {code}: {steps:.1f} time steps a cycle")
        start, stop = edges[0], edges[-1]
        results.append({
            "band": band, "code": code,
            "f": (edges.size - 1) / (stop - start),
            "i_dco": -mean_over(time, table["i(vdco)"], start, stop),
            "i_dac": -mean_over(time, table["i(vdac)"], start, stop),
            "i_itune": mean_over(time, table["i(vitune)"], start, stop),
            "v_itune": mean_over(time, table["v(itune)"], start, stop),
            "steps": steps})
    currents = {}
    for code in checks:
        if f"idac_{code}" not in printed:
            raise MeasurementError(f"no DAC current printed for code {code}")
        currents[code] = printed[f"idac_{code}"]
    return results, currents


# FUNCTIONS FOR THE LOCK RUN

def preset(folder, header, netlist, f_target_hz=TARGET_HZ, vdd=None):
    """Band nearest the target at mid-code, the code interpolated between two codes, and a check at that code.

    ring_current_a is the DCO's whole supply current (mirror, ring and output stage) at that code.
    """
    folder = pathlib.Path(folder)

    def mid_frequency(band):
        return simulate(folder, header, netlist, [(band, MID_CODE)], vdd, name=f"band{band}")[0][0]["f"]

    band = nearest_band(mid_frequency, f_target_hz)
    low, high = PRESET_CODES
    pair, _ = simulate(folder, header, netlist, [(band, high), (band, low)], vdd, name="codes")
    kdco = (pair[0]["f"] - pair[1]["f"]) / (high - low)
    if kdco <= 0:
        raise MeasurementError(f"band {band}: frequency falls with the code")
    code = int(np.clip(round(low + (f_target_hz - pair[1]["f"]) / kdco), 0, FULL_CODE))
    check = simulate(folder, header, netlist, [(band, code)], vdd, name="check")[0][0]
    return {"band": band, "code": code, "kdco_hz_per_lsb": kdco, "f_at_code": check["f"],
            "ring_current_a": check["i_dco"], "itune_current_a": check["i_itune"]}


def fit(folder, header, netlist, band, vdd=None):
    """(code, itune current, frequency) at nine codes in one band, with a square-law fit of the itune pin.

    The itune current is the DAC's, out of the DCO's itune pin, so vth and beta describe that pin as the
    DAC sees it.
    """
    runs = [(band, code) for code in sorted(FIT_CODES, reverse=True)]
    results, _ = simulate(folder, header, netlist, runs, vdd, name="fit")
    results.sort(key=lambda run: run["code"])
    table = [(run["code"], run["i_itune"], run["f"]) for run in results]
    vth, beta = square_law([vdd_of(vdd) - run["v_itune"] for run in results[1:]],
                           [run["i_itune"] for run in results[1:]])
    return {"band": band, "table": table, "points": [(current, f) for _, current, f in table],
            "vth": vth, "beta": beta}


def vdd_of(vdd):
    return spice.corner()["vdd"] if vdd is None else vdd


# BENCH

def sweep_runs():
    """Every band at full, mid and zero code, fastest first."""
    return [(band, code) for band in range(BANDS) for code in (FULL_CODE, MID_CODE, 0)]


def dac_codes():
    return sorted({0, FULL_CODE} | set(DAC_STEPS) | {code + 1 for code in DAC_STEPS})


def dac_figures(currents):
    missing = [code for code in dac_codes() if code not in currents]
    if missing:
        raise MeasurementError(f"no DAC current for codes {missing}")
    lsb = (currents[FULL_CODE] - currents[0]) / FULL_CODE
    if lsb <= 0:
        raise MeasurementError("DAC current does not rise with the code")
    steps = [(currents[code + 1] - currents[code]) / lsb for code in DAC_STEPS]
    return {"dac_lsb_na": lsb * 1e9, "dac_min_step_lsb": min(steps), "dac_max_step_lsb": max(steps)}


def figures(results, vdd):
    table = {(run["band"], run["code"]): run for run in results}
    low = [table[band, 0]["f"] for band in range(BANDS)]
    high = [table[band, FULL_CODE]["f"] for band in range(BANDS)]
    mid = [table[band, MID_CODE]["f"] for band in range(BANDS)]
    chosen = nearest(mid, TARGET_HZ)
    gain = slope_at([0, MID_CODE, FULL_CODE], [low[chosen], mid[chosen], high[chosen]], MID_CODE)
    at_target = table[chosen, MID_CODE]
    return {"f_low_mhz": low[-1] / 1e6,
            "f_high_mhz": high[0] / 1e6,
            "overlap_pct": 100 * band_overlap(low, high),
            "kdco_khz": gain / 1e3,
            "power_mw": 1e3 * vdd * (at_target["i_dco"] + at_target["i_dac"]),
            "band_800": chosen,
            "fine_pct": 100 * (high[chosen] - low[chosen]) / mid[chosen],
            "span": mid[0] / mid[-1],
            "dco_supply_ua": 1e6 * at_target["i_dco"]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    corner = spice.corner(arguments.corner)
    folder = spice.workdir("dco", corner["name"])
    header = spice.header(folder, corner["name"])
    netlist = spice.netlist(folder, CELLS)

    results, currents = simulate(folder, header, netlist, sweep_runs(), corner["vdd"], dac_codes())

    with open(folder / "bands.csv", "w") as handle:
        handle.write("band,code,f_mhz,i_itune_ua,i_dco_ua,i_dac_ua,steps\n")
        for run in results:
            handle.write(f"{run['band']},{run['code']},{run['f'] / 1e6:.3f},{run['i_itune'] * 1e6:.3f},"
                         f"{run['i_dco'] * 1e6:.2f},{run['i_dac'] * 1e6:.2f},{run['steps']:.1f}\n")
    found = figures(results, corner["vdd"])
    found.update(dac_figures(currents))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
