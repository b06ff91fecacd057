import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bench import spice  # noqa: E402

MODULI = {7: "00", 8: "01", 9: "10"}  # div789 modulus: n1 n0
LATER = {7: "10", 8: "00", 9: "01"}   # n1 n0 written while running, which must not take
TOP_MHZ = {"ff": 2400, "tt": 2000, "ss": 1500}
SWEEP_MHZ = [800]      # with the top; 500 MHz passed wherever these two did and changed no answer
LOCK_MHZ = 800
LOCK_MODULUS = 8
LOW_DECADES = 4
LOW_REFINEMENTS = 2
HOT_C = 85
LOW_START_MHZ = 500    # simulated at the hot corner alone, where the low-frequency search starts from it
RELEASE_CYCLES = 4
PERIODS = 4
RESET_CYCLES = 6
STEPS = 50


class MeasurementError(ValueError):
    pass


# EDGES AND COUNTS

def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError(f"waveform of {values.shape} samples against {time.shape} times")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, values


def rising_edges(time, values, level):
    """Times at which values rise through level, interpolated between samples."""
    time, values = _checked(time, values)
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def cycle_counts(clock_edges, fb_edges):
    """Input clock edges in each interval (fb[k], fb[k+1]]."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if np.any(np.diff(clock_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise MeasurementError("edge times do not increase")
    after = np.searchsorted(clock_edges, fb_edges, side="right")
    return [int(count) for count in np.diff(after)]


def count_errors(counts, modulus, periods=PERIODS):
    """Periods whose input cycle count is wrong, with every missing period of the least number counted too."""
    wrong = sum(1 for count in counts[:periods] if count != modulus)
    return wrong + max(0, periods - len(counts))


def release_cycles(release_time, divider_edges, fb_edges):
    """div2 cycles from the first edge that sees rst_n high to the first fb rising edge, or None."""
    divider_edges = np.asarray(divider_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    seen = divider_edges[divider_edges > release_time]
    if seen.size == 0:
        raise MeasurementError("no div2 edge after the release")
    first_fb = fb_edges[fb_edges > seen[0]]
    if first_fb.size == 0:
        return None
    return int(np.count_nonzero((seen > seen[0]) & (seen < first_fb[0])))


def fb_delay(clock_edges, divider_edges, fb_edges):
    """Mean delay from the input clock edge through div2 and div789 to each fb rising edge."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    delays = []
    for edge in np.asarray(fb_edges, dtype=float):
        divider = divider_edges[divider_edges < edge]
        if divider.size == 0:
            raise MeasurementError("fb edge with no div2 edge before it")
        clock = clock_edges[clock_edges < divider[-1]]
        if clock.size == 0:
            raise MeasurementError("div2 edge with no clock edge before it")
        delays.append(edge - clock[-1])
    if not delays:
        raise MeasurementError("no fb edge to time")
    return float(np.mean(delays))


def mean_power(time, current, vdd, start, stop):
    """Power drawn from a supply source over [start, stop]; ngspice gives a delivered current as negative."""
    time, current = _checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"power window {start:g} to {stop:g} outside the run")
    inside = (time > start) & (time < stop)
    span = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(span))
    return -vdd * charge / (stop - start)


def highest_passing(verdicts):
    """Highest frequency below which every tested frequency passed; None if the lowest failed."""
    best = None
    for frequency in sorted(verdicts):
        if not verdicts[frequency]:
            break
        best = frequency
    return best


def lowest_frequency(passes, start, decades=LOW_DECADES, refinements=LOW_REFINEMENTS):
    """Lowest passing frequency below start (which passed): decade steps down to the first failure, then halving
    the bracket in log scale. None when no failure shows within the decades."""
    passing = start
    for _ in range(decades):
        trial = passing / 10
        if not passes(trial):
            failing = trial
            break
        passing = trial
    else:
        return None
    for _ in range(refinements):
        trial = float(np.sqrt(passing * failing))
        if passes(trial):
            passing = trial
        else:
            failing = trial
    return passing


# DECK

def _driver(name, source, node):
    return (f"xp{name} {node} {source} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            f"xn{name} {node} {source} 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88\n")


def _level_source(name, first, later, change, vdd):
    # The driver inverts, so a pin held high needs the source low.
    start = 0.0 if first == "1" else vdd
    end = 0.0 if later == "1" else vdd
    return f"v{name} {name}_src 0 pwl(0 {start} {change:.6e} {start} {change + 100e-12:.6e} {end})\n"


def deck(header, cells, frequency_mhz, moduli, vdd):
    period = 1e-6 / frequency_mhz
    release = RESET_CYCLES * period
    change = release + 2 * period * (RELEASE_CYCLES + 2)
    stop = release + 2 * period * (RELEASE_CYCLES + 1 + PERIODS * max(moduli)) + 2 * period
    lines = [f"* div2 and div789 at {frequency_mhz:g} MHz",
             f".include {header}", f".include {cells}",
             ".options method=trap klu",
             f"vdd vdd 0 {vdd}",
             f"vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})",
             f"vrst rst_src 0 pwl(0 {vdd} {release:.6e} {vdd} {release + 100e-12:.6e} 0)"]
    names = []
    for modulus in moduli:
        tag = str(modulus)
        first, later = MODULI[modulus], LATER[modulus]
        lines += [f"vdiv{tag} vdiv{tag} 0 {vdd}",
                  _level_source(f"nh{tag}", first[0], later[0], change, vdd),
                  _level_source(f"nl{tag}", first[1], later[1], change, vdd),
                  "* DCO output stage, kit inverter 2/1 um",
                  f"xpc{tag} clk{tag} clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"xnc{tag} clk{tag} clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  _driver(f"r{tag}", "rst_src", f"rst{tag}") + _driver(f"h{tag}", f"nh{tag}_src", f"n1_{tag}")
                  + _driver(f"l{tag}", f"nl{tag}_src", f"n0_{tag}"),
                  f"xdiv2_{tag} clk{tag} q{tag} qb{tag} vdiv{tag} 0 div2",
                  f"xdiv789_{tag} q{tag} n1_{tag} n0_{tag} rst{tag} fb{tag} vdiv{tag} 0 div789",
                  "* qb: one gate",
                  f"xpb{tag} qbl{tag} qb{tag} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
                  f"xnb{tag} qbl{tag} qb{tag} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
                  "* fb: pfd mux gate of about 10 fF, 20 fF of wire, frequency counter input",
                  f"xpm{tag} mux{tag} fb{tag} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                  f"xnm{tag} mux{tag} fb{tag} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"cfb{tag} fb{tag} 0 20f",
                  _driver(f"f{tag}", f"fb{tag}", f"count{tag}").rstrip()]
        names += [f"v(clk{tag})", f"v(q{tag})", f"v(fb{tag})", f"v(rst{tag})", f"i(vdiv{tag})"]
    step = period / STEPS
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
              "wrdata waves.txt " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines)


# CHECKS

def evaluate(table, modulus, vdd, power_window=False):
    tag = str(modulus)
    try:
        time = table["time"]
        clock, divider, fb, reset, current = (table[f"v(clk{tag})"], table[f"v(q{tag})"], table[f"v(fb{tag})"],
                                              table[f"v(rst{tag})"], table[f"i(vdiv{tag})"])
    except KeyError as missing:
        raise MeasurementError(f"waveform {missing} missing") from None
    level = vdd / 2
    clock_edges = rising_edges(time, clock, level)
    divider_edges = rising_edges(time, divider, level)
    fb_edges = rising_edges(time, fb, level)
    reset_edges = rising_edges(time, reset, level)
    if reset_edges.size != 1:
        raise MeasurementError(f"{reset_edges.size} rst_n edges")
    seen = divider_edges[divider_edges > reset_edges[0]]
    if divider_edges.size < 2 or seen.size == 0:
        raise MeasurementError("div2 did not run")

    held = (time > divider_edges[1]) & (time < seen[0])
    fb_held_low = bool(np.all(fb[held] < level))
    running = fb_edges[fb_edges > seen[0]]
    counts = cycle_counts(clock_edges, running)
    case = {"counts": counts[:PERIODS],
            "count_errors": count_errors(counts, 2 * modulus),
            "release": release_cycles(reset_edges[0], divider_edges, fb_edges),
            "fb_held_low": fb_held_low}
    case["ok"] = case["count_errors"] == 0 and case["release"] == RELEASE_CYCLES and fb_held_low
    if case["ok"]:
        case["fb_delay"] = fb_delay(clock_edges, divider_edges, running[:PERIODS + 1])
        if power_window:
            case["power"] = mean_power(time, current, vdd, running[0], running[PERIODS])
    return case


def run_frequency(folder, header, cells, frequency_mhz, moduli, vdd):
    # One deck for each modulus, because chains in one deck share every time step and run slower together.
    cases = {}
    for modulus in moduli:
        run_folder = folder / f"f{frequency_mhz:g}_n{2 * modulus}".replace(".", "p")
        run_folder.mkdir(parents=True, exist_ok=True)
        spice.run(deck(header, cells, frequency_mhz, [modulus], vdd), run_folder, "deck")
        table = spice.read_table(run_folder / "waves.txt")
        cases[modulus] = evaluate(table, modulus, vdd, power_window=True)
    return cases


def describe(frequency_mhz, modulus, case):
    counts = " ".join(str(count) for count in case["counts"]) or "none"
    verdict = "ok" if case["ok"] else "FAIL"
    return (f"  {frequency_mhz:g} MHz, N {2 * modulus}: counts {counts}, release {case['release']}, "
            f"fb low in reset {'yes' if case['fb_held_low'] else 'no'}: {verdict}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    corner_name = parser.parse_args().corner
    entry = spice.corner(corner_name)
    vdd, process = float(entry["vdd"]), entry["process"]
    if process not in TOP_MHZ:
        raise MeasurementError(f"no top frequency for process {process}")
    top = TOP_MHZ[process]
    folder = spice.workdir("divider", entry["name"])
    header = spice.header(folder, entry["name"]).resolve()
    cells = spice.netlist(folder, ["div2", "div789"]).resolve()
    moduli = sorted(MODULI)

    sweep = {frequency for frequency in SWEEP_MHZ if frequency < top} | {top, LOCK_MHZ}
    if float(entry["temp"]) >= HOT_C:
        sweep.add(LOW_START_MHZ)
    sweep = sorted(sweep)
    results = {}
    print(f"divider at {entry['name']}: {process}, {vdd:g} V, {entry['temp']:g} C, top {top} MHz")
    for frequency in sweep:
        results[frequency] = run_frequency(folder, header, cells, frequency, moduli, vdd)
        for modulus in moduli:
            print(describe(frequency, modulus, results[frequency][modulus]), flush=True)

    verdicts = {frequency: all(case["ok"] for case in cases.values()) for frequency, cases in results.items()}
    cases = [case for by_modulus in results.values() for case in by_modulus.values()]
    lock, top_case = results[LOCK_MHZ][LOCK_MODULUS], results[top][LOCK_MODULUS]
    print(f"f_max_ok_mhz = {highest_passing(verdicts) or 0:g}")
    print(f"count_errors = {sum(case['count_errors'] for case in cases)}")
    print(f"release_errors = {sum(1 for case in cases if case['release'] != RELEASE_CYCLES or not case['fb_held_low'])}")
    if lock["release"] is not None:
        print(f"release_cycles = {lock['release']}")
    if lock["ok"]:
        print(f"power_mw = {lock['power'] * 1e3:.4f}")
        print(f"fb_delay_ps = {lock['fb_delay'] * 1e12:.1f}")
    if top_case["ok"]:
        print(f"power_top_mw = {top_case['power'] * 1e3:.4f}")

    # Leakage on the dynamic nodes sets the lowest frequency, so it is searched at the hot corner only, on the
    # N 16 chain alone because every flop holds its state for half of its own clock period whatever the modulus.
    if float(entry["temp"]) < HOT_C:
        print(f"lowest frequency searched only at {HOT_C} C and above")
    elif not verdicts[min(sweep)]:
        print(f"lowest frequency not searched, the divider fails at {min(sweep)} MHz")
    else:
        def passes(frequency):
            case = run_frequency(folder, header, cells, frequency, [LOCK_MODULUS], vdd)[LOCK_MODULUS]
            print(describe(frequency, LOCK_MODULUS, case), flush=True)
            return case["ok"]

        found = lowest_frequency(passes, min(sweep))
        if found is None:
            print(f"lowest frequency below {min(sweep) / 10 ** LOW_DECADES:g} MHz, not bracketed")
        else:
            print(f"f_min_mhz = {found:.3g}")

    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
