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
SKIP = 4               # cycles left out while the ring starts; after three, bands 0 and 1 still ran 0.08 % fast at slow
CYCLES = 4             # cycles measured, even because div2 loads alternate cycles differently
RUN_LENGTH = SKIP + CYCLES + 1.5  # periods a run asks for, half a cycle over the last edge it needs
STEPS = 50             # least time steps a cycle
STEP_DIVIDER = 52      # steps a cycle asked of the simulator, above STEPS for the error of the period estimate
PROBE_MARGIN = 1.1     # length margin for the run that the probe times, from early cycles of the same run
# Band 0 at code 0 is timed from band 0 at full code alone. At ff, 1.89 V, 125 C with high resistors the
# degenerated ring's band 0 spans 1.47 to 1, more than a margin of 1.35 held.
STOP_MARGIN = 1.6      # length margin for a run timed from a faster run alone
RATIO_MARGIN = 1.03    # length margin for a run timed from a faster run and a known ratio
ESTIMATE_MARGIN = 1.05  # length margin for a run timed from a period predicted from the end bands
MID_MARGIN = 1.04      # step margin for the mid-code period read off the straight line between the band's ends
SETTLED_STOP = 60e-9   # length of the settled run at the 800 MHz band
TAIL_SHARE = 0.2       # the settled run's last fifth against the fifth from 40 to 60 % of the run
DRIFT_TEMPS = (-40, 125)
REFERENCE_TEMP = 27
TEMPERATURE_MARGIN = 1.2  # step and length margin for a ring up to a fifth faster or slower at another temperature
PRESET_GUARD_PCT = 0.8  # preset count error in the drift budget
BUDGET_GUARD_PCT = 1.0
TARGETS_HZ = (700e6, 800e6, 900e6)
WINDOW = (400, 1650)    # codes that band search may leave a target at
PROBE_STOP = 15e-9     # four rising edges down to 300 MHz
PROBE_STEP = 40e-12    # 15 steps a cycle at 1.7 GHz, enough to time the runs
TOP_PROBE_STOP = 5e-9  # band 0 at full code or the window's top: down to 800 MHz, far below its own limit
TOP_PROBE_STEP = 20e-12
HEADROOM_PROBES = ("v(xdco.n1)", "v(xdco.sn1)", "v(xdco.sp1)")  # saved in the reach's band 0 runs
EDGE_LEVELS = (0.2, 0.8)  # share of the supply between which a ring node's edge is timed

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


def code_at(codes, values, target):
    """Code at which the parabola through three measured codes meets the target, held to the measured range."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.shape != (3,) or values.shape != (3,) or len(set(codes)) != 3 or not np.all(np.isfinite(values)):
        raise MeasurementError("the crossing needs three distinct codes")
    coefficients = np.polyfit(codes, values, 2)
    coefficients[-1] -= target
    roots = [root.real for root in np.roots(coefficients) if abs(root.imag) < 1e-9 * max(1.0, abs(root.real))]
    inside = [root for root in roots if codes.min() <= root <= codes.max()]
    if inside:
        return float(min(inside, key=lambda root: abs(root - np.median(codes))))
    return float(codes[np.argmin(np.abs(values - target))])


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


def opening_edges(edges, skip=SKIP, cycles=CYCLES):
    """The rising edges that a short run would measure: cycles periods after the first skip edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < skip + cycles + 1:
        raise MeasurementError(f"{edges.size} rising edges, need {skip + cycles + 1}")
    return edges[skip:skip + cycles + 1]


def window_frequency(edges, start, stop):
    """Frequency over the rising edges that fall between start and stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasurementError(f"{inside.size} rising edges between {start:.4g} and {stop:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def settling_tail(edges, stop, share=TAIL_SHARE):
    """Frequency over the last share of a run, and its change from the share that ends at 60 % of the run."""
    late = window_frequency(edges, (1 - share) * stop, stop)
    earlier = window_frequency(edges, (0.6 - share) * stop, 0.6 * stop)
    return late, late - earlier


def drift_pct(reference, colder, hotter):
    """Worst one-way drift of the two temperature ends against the reference, in percent."""
    values = np.array([reference, colder, hotter], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("drift needs three positive frequencies")
    return float(100 * max(abs(colder / reference - 1), abs(hotter / reference - 1)))


def bands_in_use(low, high, lowest=min(TARGETS_HZ), highest=max(TARGETS_HZ)):
    """Bands whose fine range meets the targets."""
    return [band for band, (f_low, f_high) in enumerate(zip(low, high)) if f_low <= highest and f_high >= lowest]


def largest_step_pct(mid, bands):
    """Largest step between adjacent bands in use, mid-code against mid-code, as a share of the slower one."""
    pairs = [(band, band + 1) for band in bands if band + 1 in bands]
    if not pairs:
        raise MeasurementError("no two adjacent bands in use")
    return float(max(100 * (mid[fast] / mid[slow] - 1) for fast, slow in pairs))


def budget_margin_pct(fine_pct, drift, step_pct):
    """F/2 - D - S/2 - preset error - guard."""
    return fine_pct / 2 - drift - step_pct / 2 - PRESET_GUARD_PCT - BUDGET_GUARD_PCT


def reach_margin_pct(target, f_low_code, f_high_code):
    """Least margin of a target inside a band's window, in percent of the target; negative outside."""
    if not (np.isfinite(f_low_code) and np.isfinite(f_high_code)) or f_high_code <= f_low_code:
        raise MeasurementError("a band's window must rise with the code")
    return float(100 * min(f_high_code - target, target - f_low_code) / target)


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


def edge_times(time, value, vdd, start, stop, levels=EDGE_LEVELS):
    """Mean rise and fall times of a node between two shares of the supply, over the edges that start and
    end between start and stop."""
    time, value = _waveform(time, value)
    low, high = (share * vdd for share in levels)
    if not 0 < low < high < vdd:
        raise MeasurementError(f"edge levels {low:.4g} and {high:.4g} V against a {vdd:.4g} V supply")

    def timed(first, second, rising):
        sign = 1 if rising else -1
        starts = crossings(time, sign * value, sign * first)
        ends = crossings(time, sign * value, sign * second)
        found = []
        for begin in starts[(starts >= start) & (starts <= stop)]:
            later = ends[ends > begin]
            if later.size and later[0] <= stop:
                found.append(later[0] - begin)
        if len(found) < 2:
            raise MeasurementError(f"{len(found)} whole {'rising' if rising else 'falling'} edges in the window")
        return float(np.mean(found))

    return timed(low, high, True), timed(high, low, False)


def cycle_extremes(time, value, edges, pick):
    """Mean over the cycles between adjacent edges of each cycle's extreme, np.max or np.min."""
    time, value = _waveform(time, value)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("cycle extremes need three or more rising edges in order")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("edges outside the waveform")
    found = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = value[(time >= begin) & (time < end)]
        if inside.size < 3:
            raise MeasurementError("fewer than three samples in a cycle")
        found.append(pick(inside))
    return float(np.mean(found))


def headroom(run, vdd):
    """Starving nodes' levels and the balance of a ring node's edges over a run's measured cycles.

    sn_peak_mv is the n-side starving node at its highest in each cycle, when the inverter nfet above it
    conducts; sp_dip_mv is how far the p-side node falls below the supply. rise_fall_pct is the rise time
    over the fall time of ring node n1, less one.
    """
    time, edges = run["time"], run["edges"]
    rise, fall = edge_times(time, run["v(xdco.n1)"], vdd, edges[0], edges[-1])
    return {"sn_peak_mv": 1e3 * cycle_extremes(time, run["v(xdco.sn1)"], edges, np.max),
            "sp_dip_mv": 1e3 * (vdd - cycle_extremes(time, run["v(xdco.sp1)"], edges, np.min)),
            "rise_fall_pct": 100 * (rise / fall - 1)}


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


def deck(header, netlist, vdd, runs, checks=(), probe_stop=PROBE_STOP, estimates=None, probes=()):
    """One session: a probe of the first run, every run timed from earlier ones, then DAC operating points.

    estimates maps the index of a run to a predicted period, which times that run instead; with one for the
    first run the probe is left out. probes are further vectors written with every run.
    """
    estimates = estimates or {}
    written = " ".join(("v(out)", "i(vdco)", "i(vdac)", "i(vitune)", "v(itune)") + tuple(probes))
    t_lines = [""] * 63
    for bit, group in enumerate(UNARY_GROUPS):
        for index in group:
            t_lines[index] = f"code{bit + 5}"
    dac_ports = " ".join(t_lines + [f"code{bit}" for bit in range(5)])
    level = vdd / 2

    lines = ["* dco bench", f".include {header}", f".include {netlist}", ".options method=trap klu noopiter", "",
             ".subckt bench_inv a y vdd vss",
             "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88",
             ".ends bench_inv", "",
             "* SUPPLIES",
             f"vdco vdco 0 {vdd}", f"vdac vdac 0 {vdd}", f"vbias vbias 0 {vdd}", f"vlogic vlogic 0 {vdd}", "",
             "* BIAS",
             f"vfast fast_n 0 {vdd}", "xfast fast_n fast vlogic 0 bench_inv",
             "xbias fast nbias pbias nbias_dco nbias_dac vbias 0 0 bias",
             "cnbias nbias 0 10f $ wire estimate, line to the detector",
             "cpbias pbias 0 10f $ wire estimate, line to the detector", "",
             "* BAND AND CODE LINES FROM DC LEVELS"]
    for bit in range(4):
        lines += [f"vband{bit} band{bit}_n 0 {vdd}", f"xband{bit} band{bit}_n band{bit} vlogic 0 bench_inv"]
    for bit in range(11):
        lines += [f"vcode{bit} code{bit}_n 0 {vdd}", f"xcode{bit} code{bit}_n code{bit} vlogic 0 bench_inv"]
    lines += ["", "* DAC AND DCO",
              f"xdac {dac_ports} itune_dac nbias_dac fast vdac 0 dac",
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
    # A run takes its step from the faster run before it and only its length from the ratio, because the
    # band table moves by up to 0.05 % when the step follows each run's own period.
    edge = f"trig v(out) val={level:.4g} rise=2 targ v(out) val={level:.4g} rise=4"
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"save {written}"]
    if 0 not in estimates:
        probe_step = TOP_PROBE_STEP if probe_stop <= TOP_PROBE_STOP else PROBE_STEP
        control += settings(*runs[0])
        control += [f"tran {probe_step:.4g} {probe_stop:.4g} 0 {probe_step:.4g}",
                    f"meas tran twice {edge}", "let period = twice/2", "set period_probe = $&period"]
    for index, ((band, code), (step, ratio)) in enumerate(zip(runs, timing(runs))):
        source = "$period_probe" if step is None else f"$period_{step}"
        length, margin = source, PROBE_MARGIN if index == 0 else STOP_MARGIN
        if index in estimates:
            source = length = f"{estimates[index]:.6g}"
            margin = ESTIMATE_MARGIN
        elif ratio is not None:
            length = f"{source}*$period_{ratio[0]}/$period_{ratio[1]}"
            margin = RATIO_MARGIN
        control += [""] + settings(band, code)
        control += [f"let step = {source}/{STEP_DIVIDER}", f"let stop = {length}*{RUN_LENGTH * margin:.4g}",
                    "tran $&step $&stop 0 $&step",
                    f"wrdata run{index}.txt {written}",
                    f"meas tran twice {edge}", "let period = twice/2", f"set period_{index} = $&period",
                    "destroy all"]
    for code in checks:
        control += [""] + settings(runs[-1][0], code) + ["op", f"let idac_{code} = i(vitune)", f"print idac_{code}"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def target_deck(header, netlist, vdd, band, corner_temp, period, stop=SETTLED_STOP):
    """One session at the chosen band and mid-code: the long run at the corner, whose first cycles give the
    mid-code frequency, then short runs at the other temperatures.

    period is an estimate of the mid-code period at the corner.
    """
    netlist_part = deck(header, netlist, vdd, [(band, MID_CODE)]).split(".control")[0]
    level = vdd / 2
    edge = f"trig v(out) val={level:.4g} rise=2 targ v(out) val={level:.4g} rise=4"
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "save v(out) i(vdco) i(vdac)"]
    control += [f"alter vband{bit} dc={0 if value else vdd}" for bit, value in enumerate(band_levels(band))]
    control += [f"alter vcode{bit} dc={0 if value else vdd}" for bit, value in enumerate(code_levels(MID_CODE))]
    step = period / (STEP_DIVIDER * MID_MARGIN)
    control += [f"tran {step:.6g} {stop:.4g} 0 {step:.6g}", "wrdata settled.txt v(out) i(vdco) i(vdac)",
                f"meas tran twice {edge}", "let period = twice/2", "set period_mid = $&period", "destroy all"]
    # The kit's 1.8 V devices and resistors take the temperature in their own models, so an option
    # change between analyses moves them as a header's .temp would.
    # The ring may run faster or slower at another temperature than at the corner, so those runs take a
    # finer step and a longer run.
    for temp in temperatures(corner_temp):
        control += ["", f"option temp={temp:g}",
                    f"let step = $period_mid/{STEP_DIVIDER * TEMPERATURE_MARGIN:.4g}",
                    f"let stop = $period_mid*{RUN_LENGTH * TEMPERATURE_MARGIN:.4g}",
                    "tran $&step $&stop 0 $&step", f"wrdata temp_{temp:g}.txt v(out)", "destroy all"]
    control += [".endc", ".end"]
    return netlist_part + "\n".join(control) + "\n"


def temperatures(corner_temp):
    """Temperatures of the drift runs other than the corner's own."""
    return [temp for temp in (REFERENCE_TEMP,) + DRIFT_TEMPS if float(temp) != float(corner_temp)]


def short_run(path, vdd):
    table = spice.read_table(path)
    time = table["time"]
    edges = measured_edges(time, table["v(out)"], vdd / 2, SKIP, CYCLES)
    steps = steps_per_cycle(time, edges)
    if steps < STEPS:
        raise MeasurementError(f"{path.name}: {steps:.1f} time steps a cycle")
    return table, edges


def target_runs(folder, header, netlist, band, corner, estimate_hz, stop=SETTLED_STOP):
    """Mid-code run at the corner, frequencies at 27 C and both temperature ends, and the settled frequency.

    The mid-code figures come from the first cycles of the long run, which start as a short run would.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    spice.run(target_deck(header, netlist, vdd, band, corner["temp"], 1 / estimate_hz, stop), folder, "target")

    table = spice.read_table(folder / "settled.txt")
    time = table["time"]
    edges = crossings(time, table["v(out)"], vdd / 2)
    opening = opening_edges(edges)
    start, end = opening[0], opening[-1]
    steps = steps_per_cycle(time, opening)
    if steps < STEPS:
        raise MeasurementError(f"settled run: {steps:.1f} time steps a cycle")
    mid = {"band": band, "code": MID_CODE, "f": CYCLES / (end - start),
           "i_dco": -mean_over(time, table["i(vdco)"], start, end),
           "i_dac": -mean_over(time, table["i(vdac)"], start, end)}
    frequencies = {float(corner["temp"]): mid["f"]}
    for temp in temperatures(corner["temp"]):
        _, edges_at = short_run(folder / f"temp_{temp:g}.txt", vdd)
        frequencies[float(temp)] = (edges_at.size - 1) / (edges_at[-1] - edges_at[0])

    late, tail = settling_tail(edges, stop)
    steps = steps_per_cycle(time, edges[edges >= (1 - TAIL_SHARE) * stop])
    if steps < STEPS:
        raise MeasurementError(f"settled run: {steps:.1f} time steps a cycle")
    return mid, frequencies, late, tail


def simulate(folder, header, netlist, runs, vdd=None, checks=(), name="dco", probe_stop=PROBE_STOP,
             estimates=None, probes=()):
    """Frequency and currents of each (band, code) run from one ngspice session, and the DAC current at
    each code of checks, at the last run's band. With probes, each run also keeps its time, measured edges
    and those vectors."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = vdd_of(vdd)
    printed = spice.run(deck(header, netlist, vdd, runs, checks, probe_stop, estimates, probes), folder, name)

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
        if probes:
            missing = [probe for probe in probes if probe not in table]
            if missing:
                raise MeasurementError(f"run {index} lacks {', '.join(missing)}")
            results[-1].update({"time": time, "edges": edges, **{probe: table[probe] for probe in probes}})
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
    """Every band at full and zero code, fastest first."""
    return [(band, code) for band in range(BANDS) for code in (FULL_CODE, 0)]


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


def band_ends(results):
    table = {(run["band"], run["code"]): run["f"] for run in results}
    missing = [band for band in range(BANDS) if (band, 0) not in table or (band, FULL_CODE) not in table]
    if missing:
        raise MeasurementError(f"bands {missing} lack a run at code 0 or full code")
    low = [table[band, 0] for band in range(BANDS)]
    high = [table[band, FULL_CODE] for band in range(BANDS)]
    return low, high


def interpolated_mid(low, high):
    """Mid-code frequency of every band, on the straight line between its ends."""
    return [f_low + (f_high - f_low) * MID_CODE / FULL_CODE for f_low, f_high in zip(low, high)]


def chosen_band(results):
    low, high = band_ends(results)
    return nearest(interpolated_mid(low, high), TARGET_HZ)


def figures(results, vdd, mid_run):
    """Range, overlap and span from the band ends; gain, fine range and power from the measured mid-code run."""
    low, high = band_ends(results)
    chosen = mid_run["band"]
    mid = interpolated_mid(low, high)
    points = ([0, MID_CODE, FULL_CODE], [low[chosen], mid_run["f"], high[chosen]])
    gain = slope_at(*points, code_at(*points, TARGET_HZ))
    return {"f_low_mhz": low[-1] / 1e6,
            "f_high_mhz": high[0] / 1e6,
            "overlap_pct": 100 * band_overlap(low, high),
            "kdco_khz": gain / 1e3,
            "power_mw": 1e3 * vdd * (mid_run["i_dco"] + mid_run["i_dac"]),
            "band_800": chosen,
            "fine_pct": 100 * (high[chosen] - low[chosen]) / mid_run["f"],
            "span": mid[0] / mid[-1],
            "dco_supply_ua": 1e6 * mid_run["i_dco"]}


def band_frequency(ends, band):
    """Frequency of a band predicted from the two end bands, with 1/f linear in the band.

    ends maps band 0 and the last band to their frequencies at one code.
    """
    last = BANDS - 1
    if not all(np.isfinite(ends[end]) and ends[end] > 0 for end in (0, last)):
        raise MeasurementError("window ends must be positive frequencies")
    return 1 / (1 / ends[0] + (1 / ends[last] - 1 / ends[0]) * band / last)


def window_band(low, high, target):
    """Band whose window, predicted from the two end bands, centres nearest the target.

    low and high map band 0 and the last band to their frequencies at the window's ends.
    """
    bands = np.arange(BANDS)
    centre = 0.5 * (band_frequency(low, bands) + band_frequency(high, bands))
    return int(np.argmin(np.abs(centre - target)))


def reach(folder, header, netlist, vdd):
    """The end bands at the window's ends, and the window of the band that holds the middle target."""
    low_code, high_code = WINDOW
    last = BANDS - 1
    measured = {}

    def band_window(band):
        if band not in measured:
            estimates = None
            if 0 in measured and last in measured:
                # bands between the ends are timed from the ends, without a probe
                ends = [{end: measured[end][side] for end in (0, last)} for side in (1, 0)]
                estimates = {index: 1 / band_frequency(ends[index], band) for index in (0, 1)}
            runs, _ = simulate(folder / f"band{band}", header, netlist, [(band, high_code), (band, low_code)], vdd,
                               name="reach", probe_stop=TOP_PROBE_STOP if band == 0 else PROBE_STOP,
                               estimates=estimates, probes=HEADROOM_PROBES if band == 0 else ())
            measured[band] = (runs[1]["f"], runs[0]["f"])
            if band == 0:
                top.update(headroom(runs[0], vdd))
        return measured[band]

    # HEADROOM
    # Band 0 at the window's top is where the ring is least starved, so the starving nodes and the
    # edge balance are read there.
    top = {}

    fastest, slowest = band_window(0), band_window(last)
    low_target, middle_target, high_target = sorted(TARGETS_HZ)
    found = {"reach_900_pct": 100 * (fastest[1] / high_target - 1),
             "reach_700_pct": 100 * (1 - slowest[0] / low_target)}

    band = window_band({0: fastest[0], last: slowest[0]}, {0: fastest[1], last: slowest[1]}, middle_target)
    for _ in range(3):
        low, high = band_window(band)
        if low > middle_target and band < last:
            band += 1
        elif high < middle_target and band > 0:
            band -= 1
        else:
            break
    best = max(measured, key=lambda item: reach_margin_pct(middle_target, *measured[item]))
    found["reach_800_pct"] = reach_margin_pct(middle_target, *measured[best])
    found["reach_800_band"] = best
    found["reach_runs"] = 2 * len(measured)
    found.update(top)
    return found


def crossing(text):
    """Corner entry from PROCESS,VDD,TEMP,RESCAP, the resistor and capacitor corners taken together."""
    parts = text.split(",")
    if len(parts) != 4 or parts[0] not in ("tt", "ss", "ff", "sf", "fs") or parts[3] not in ("low", "high", "typical"):
        raise MeasurementError(f"crossing {text!r} is not PROCESS,VDD,TEMP,RESCAP")
    process, vdd, temp, rescap = parts[0], float(parts[1]), float(parts[2]), parts[3]
    return {"name": f"{process}_{vdd:g}_{temp:g}_{rescap}", "process": process, "vdd": vdd, "temp": temp,
            "res": rescap, "cap": rescap}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--reach", action="store_true", help="the window figures alone, at the corner's temperature")
    parser.add_argument("--cross", default=None, metavar="PROCESS,VDD,TEMP,RESCAP",
                        help="a crossing outside the limits file, for example ss,1.71,-40,low")
    arguments = parser.parse_args()
    if arguments.cross:
        entry = crossing(arguments.cross)
        named = spice.corners
        spice.corners = lambda: {**named(), entry["name"]: entry}
        arguments.corner = entry["name"]
    corner = spice.corner(arguments.corner)
    folder = spice.workdir("reach" if arguments.reach else "dco", corner["name"])
    header = spice.header(folder, corner["name"])
    netlist = spice.netlist(folder, CELLS)

    if arguments.reach:
        found = reach(folder, header, netlist, corner["vdd"])
    else:
        found = bench(folder, header, netlist, corner)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


def bench(folder, header, netlist, corner):
    results, currents = simulate(folder, header, netlist, sweep_runs(), corner["vdd"], dac_codes(),
                                 probe_stop=TOP_PROBE_STOP)
    with open(folder / "bands.csv", "w") as handle:
        handle.write("band,code,f_mhz,i_itune_ua,i_dco_ua,i_dac_ua,steps\n")
        for run in results:
            handle.write(f"{run['band']},{run['code']},{run['f'] / 1e6:.3f},{run['i_itune'] * 1e6:.3f},"
                         f"{run['i_dco'] * 1e6:.2f},{run['i_dac'] * 1e6:.2f},{run['steps']:.1f}\n")
    band = chosen_band(results)
    low, high = band_ends(results)
    mid_run, frequencies, late, tail = target_runs(folder / "target", header, netlist, band, corner,
                                                   interpolated_mid(low, high)[band])
    found = figures(results, corner["vdd"], mid_run)
    found.update(dac_figures(currents))

    # SETTLED RING
    lsb_hz = found["kdco_khz"] * 1e3
    found["f_mid_mhz"] = mid_run["f"] / 1e6
    found["f_settled_mhz"] = late / 1e6
    found["settle_tail_lsb"] = tail / lsb_hz
    found["settle_offset_lsb"] = (late - mid_run["f"]) / lsb_hz

    # TEMPERATURE
    cold, reference, hot = (frequencies[float(temp)] for temp in (DRIFT_TEMPS[0], REFERENCE_TEMP, DRIFT_TEMPS[1]))
    found["f_cold_mhz"] = cold / 1e6
    found["f_27_mhz"] = reference / 1e6
    found["f_hot_mhz"] = hot / 1e6
    found["drift_pct"] = drift_pct(reference, cold, hot)
    found["step_in_use_pct"] = largest_step_pct(interpolated_mid(low, high), bands_in_use(low, high))
    found["budget_margin_pct"] = budget_margin_pct(found["fine_pct"], found["drift_pct"], found["step_in_use_pct"])
    return found


if __name__ == "__main__":
    main()
