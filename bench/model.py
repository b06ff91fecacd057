#!/usr/bin/env python3
import argparse
from concurrent.futures import ThreadPoolExecutor
import contextlib
import datetime
import math
import pathlib
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import model_measure as measure, spice  # noqa: E402

CELLS = ["bias", "refrx", "pfd", "gm", "integ", "fbdac", "comp", "retime", "dco", "dac", "div2", "div789", "clkdrv"]
WORKERS = 2

# LOOP
T_REF = 20e-9
F_REF = 1 / T_REF
N_JITTER = 16
N_COLD = (14, 16, 18)
TARGET_HZ = N_JITTER * F_REF
LOGIC_DELAY_CYCLES = 1     # edges from the bit's decision to the DAC lines, set by the logic

# BAND TABLE
BANDS = 16
DAC_CODES = (0, 512, 1024, 1536, 2047)
MID_CODE = 1024
STEPS = 50                 # least time steps a ring cycle for frequency
SPEEDUP = 1.35             # full code against code 0 at most, for the step taken from the code-0 probe
START_CYCLES = 3           # left out after the start, which the .ic makes a settled one
SETTLE_CYCLES = 2          # left out after each step of the DAC current
CYCLES = 4                 # measured at each setting, even because div2 loads alternate cycles differently
SPARE_CYCLES = 1.5         # at the end of each later band segment, for the probe's error
START_SPARE = 3            # the first segment's, as the ring's first edge comes up to two periods late at slow
PROBE_STEP = 40e-12         # the probe sets lengths and steps with margins of a cycle and 35 %
PROBE_STOP = 20e-9         # five rising edges down to 300 MHz
CURRENT_EDGE = 100e-12

# TEMPERATURE AND OSCILLATOR GAIN
DRIFT_TEMPS = (-40.0, 27.0, 125.0)
INJECTION = 2e-6           # test current into itune and into nstarve

# IMPULSE SENSITIVITY
JITTER_STEPS = 200
KICKS = 30
KICK_START = 8             # cycles before the first kick
KICK_SPACING = 4           # cycles from kick to kick
KICK_CHARGE = 1e-15        # about 2 % of a node's charge swing
KICK_WIDTH = 10e-12
GOLDEN = (math.sqrt(5) - 1) / 2
RING_NODES = 3
NOISE_PHASES = 24

# NOISE SWEEPS
NOISE_SWEEP = "dec 5 1e3 1e8 1"
EDGE_SWEEP = "dec 5 1e3 1e10 1"
HOLD_CAPACITANCE = 1.0     # shorts a node above 1 kHz and leaves its operating point free

# DETECTOR
# The PFD's reset pulse is the time each gm cell drives the integrator in lock. 150 ps is the plan's
# value; the PFD bench holds it above 100 ps.
RESET_PULSE = 150e-12
# The comparator's noise is averaged over the time its input pair integrates, which the comparator bench
# measures in its transient. 50 ps is shorter than that, so the figure errs high.
COMP_WINDOW = 50e-12
REF_EDGE = 200e-12
DETECTOR_CYCLES = 12       # each transfer run, whose first cycles the detector bench leaves out

# NOISE GROUPS
# Each device of a block goes to the first group whose pattern its name within the block matches (as x<pattern>
# or, for its degeneration resistor, xr<pattern>), or else to the block's last group. The DCO's devices reach
# the ring twice: as FM through the held mirror lines (mirror_*) and straight into the ring's nodes through
# its impulse sensitivity (ring_*). The bench's own inverters, which drive the band and code lines and the
# bias block's fast input, are left out.
DCO_ROLES = (("base", r"base\d*"), ("pdiode", r"diode\d*"), ("pcopy", r"pcopy\d*"), ("ndiode", r"ndiode\d*"),
             ("pstarve", r"ps\d+"), ("nstarve", r"ns\d+"), ("inverter", r"[pn]\d+"), ("other", None))
GROUPS_FM = {
    "xbias": (("bias", None),),
    "xdco": tuple((f"mirror_{role}", pattern) for role, pattern in DCO_ROLES),
    "xdac": (("dac_reference", r"(?:ref|pd|pc|nd)\d+"), ("dac_cells", r"[td]\d+"), ("dac_dump", r"dump\w*"),
             ("dac_other", None)),
}
GROUPS_RING = {
    "xbias": (("ring_bias", None),),
    "xdco": tuple((f"ring_{role}", pattern) for role, pattern in DCO_ROLES),
}
BENCH_DRIVERS = {"xfast"} | {f"xband{bit}" for bit in range(4)} | {f"xcode{bit}" for bit in range(11)}

INVERTER = """.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends bench_inv
"""

# Code bits 0 to 4 drive d0 to d4. Bits 5 to 10 each drive a group of 1, 2, 4, 8, 16 and 32 unary cells.
UNARY_GROUPS = [range(0, 1), range(1, 3), range(3, 7), range(7, 15), range(15, 31), range(31, 63)]


COSTS = []                 # (run, CPU seconds) of every ngspice run but the divider's


def simulate(text, folder, name):
    usage = []
    printed = spice.run(text, folder, name, usage)
    COSTS.append((f"{pathlib.Path(folder).name}/{name}", usage[0][0]))
    return printed


# DECK PARTS

def levels(value, bits):
    if int(value) != value or not 0 <= value < 2 ** bits:
        raise measure.MeasurementError(f"{value} does not fit in {bits} bits")
    return [int(value) >> bit & 1 for bit in range(bits)]


def driven(name, level, vdd):
    """A static logic line through a bench inverter."""
    return [f"v{name} {name}_n 0 {0 if level else vdd}", f"x{name} {name}_n {name} vlogic 0 bench_inv"]


def head(title, header, netlist, vdd):
    return [f"* model bench, {title}", f".include {header}", f".include {netlist}", "", INVERTER,
            "* SUPPLIES", f"vdco vdco 0 {vdd} ac 1", f"vbias vbias 0 {vdd}", f"vlogic vlogic 0 {vdd}",
            f"vdac vdac 0 {vdd}", ""]


def bias_lines(vdd, dac_load=True):
    lines = ["* BIAS"] + driven("fast", 0, vdd) + [
        "xbias fast nbias pbias nbias_dco nbias_dac vbias 0 0 bias",
        "cnbias nbias 0 10f $ wire estimate, line to the detector",
        "cpbias pbias 0 10f $ wire estimate, line to the detector"]
    if dac_load:
        lines.append("cdacgates nbias_dac 0 3p $ gates of the DAC's mirrors, whose DAC is not in this deck")
    return lines


def band_lines(band, vdd):
    lines = ["* BAND"]
    for bit, level in enumerate(levels(band, 4)):
        lines += driven(f"band{bit}", level, vdd)
    return lines


def code_lines(code, vdd):
    lines = ["* CODE"]
    for bit, level in enumerate(levels(code, 11)):
        lines += driven(f"code{bit}", level, vdd)
    ports = [""] * 63
    for bit, group in enumerate(UNARY_GROUPS):
        for index in group:
            ports[index] = f"code{bit + 5}"
    ports += [f"code{bit}" for bit in range(5)]
    return lines, " ".join(ports)


def ring_circuit(title, header, netlist, vdd, band, sources):
    """The ring with its bias and loads, with the DAC's operating-point current from sources."""
    lines = head(title, header, netlist, vdd) + bias_lines(vdd) + band_lines(band, vdd)
    lines += ["* DAC CURRENT"] + sources + [
        "cw_itune itune 0 30f $ wire estimate, DAC array to ring mirror",
        "cdacout itune 0 20f $ drains of the DAC's output switches",
        "* RING",
        "xdco itune band3 band2 band1 band0 nbias_dco out vdco 0 dco",
        "cw_out out 0 10f $ wire estimate, ring buffer to divider and driver",
        "* LOADS",
        "xdiv2 out q qb vlogic 0 div2",
        "cq q 0 50f $ div789 clock tree",
        "cqb qb 0 2f $ one gate",
        "xdrv out clk_out vlogic 0 clkdrv",
        "cload clk_out 0 200f $ ADC clock load",
        "",
        # Every ring node starts low, so that each band plate starts with the charge it holds once settled.
        ".ic v(xdco.n1)=0 v(xdco.n2)=0 v(xdco.n3)=0",
        ".options method=trap klu noopiter", ""]
    return lines


def control_start():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii"]


def deck(lines, control):
    return "\n".join(lines + control + [".endc", ".end", ""])


def probed_run(name, vdd, length, settings, saved, sources):
    """A probe of the period at the first setting, then the run timed from it.

    sources maps each PWL source to its (values, bounds); the probe holds each at its first value.
    """
    # the first two cycles from the all-low start are short
    edge = f"trig v(out) val={vdd / 2:.4g} rise=3 targ v(out) val={vdd / 2:.4g} rise=5"
    held = [held_pwl(source, values[0]) for source, (values, _) in sources.items()]
    return (settings + held
            + [f"tran {PROBE_STEP:.4g} {PROBE_STOP:.4g} 0 {PROBE_STEP:.4g}", f"meas tran twice {edge}",
               "let period = twice/2", f"set unit_{name} = $&period", f"echo unit_{name} = $unit_{name}",
               "destroy all"]
            + timed_run(name, length, saved, sources))


def timed_run(name, length, saved, sources):
    """The run of a setting whose period is already in the control variable unit_NAME."""
    unit = f"$unit_{name}"
    timed = [line for source, (values, bounds) in sources.items() for line in timed_pwl(source, values, bounds, unit)]
    return timed + [f"let step = {unit}/{STEPS * SPEEDUP:.4g}", f"let stop = {unit}*{length}",
                    "tran $&step $&stop 0 $&step", f"wrdata {name}.txt {' '.join(saved)}", "destroy all"]


def segments(first, later, count):
    """Start and stop of each segment, in periods of the first setting."""
    bounds, start = [], 0
    for index in range(count):
        length = first if index == 0 else later
        bounds.append((start, start + length))
        start += length
    return bounds


def held_pwl(source, value):
    """A PWL source's points while it holds one value; the netlist line takes the same points."""
    return f"alter @{source}[pwl] = [ 0 {value:.6e} 1 {value:.6e} ]"


def timed_pwl(source, values, bounds, unit):
    """Control lines that set a PWL source to hold each value over its segment, in periods of unit.

    Changing the points with alter, rather than a parameter with alterparam, saves the reset and its new
    parse of the whole netlist before each run.
    """
    lines, points = [], [f"0 {values[0]:.6e}"]
    for index, (previous, value, (start, _)) in enumerate(zip(values, values[1:], bounds[1:])):
        lines += [f"let {source}_{index} = {unit}*{start}",
                  f"let {source}_{index}_edge = {unit}*{start}+{CURRENT_EDGE:.4g}"]
        points += [f"$&{source}_{index} {previous:.6e}", f"$&{source}_{index}_edge {value:.6e}"]
    return lines + [f"alter @{source}[pwl] = [ {' '.join(points)} ]"]


def unit_of(printed, name):
    if f"unit_{name}" not in printed:
        raise spice.SimulationError(f"{name}: the probe printed no period")
    return measure._positive(printed[f"unit_{name}"], f"{name} probe period")


def segment_frequencies(table, vdd, unit, bounds, name):
    time_axis = table["time"]
    edges = measure.rising_edges(time_axis, table["v(out)"], vdd / 2)
    found = []
    for index, (start, stop) in enumerate(bounds):
        skip = START_CYCLES if index == 0 else SETTLE_CYCLES
        frequency = measure.segment_frequency(edges, start * unit + CURRENT_EDGE, stop * unit, skip, CYCLES)
        steps = measure.steps_per_cycle(time_axis, frequency, start * unit, stop * unit)
        if steps < STEPS:
            raise measure.MeasurementError(f"{name}, segment {index}: {steps:.1f} time steps a cycle")
        found.append(frequency)
    return found


# DAC

def dac_deck(header, netlist, vdd, codes, temps, drift_code):
    """Operating points of the DAC on the ring's mirror at each code, then at drift_code at each temperature."""
    lines = head("dac", header, netlist, vdd) + bias_lines(vdd, dac_load=False) + band_lines(0, vdd)
    code_part, ports = code_lines(codes[0], vdd)
    lines += code_part + ["* DAC AND RING",
                          f"xdac {ports} itune_dac nbias_dac fast vdac 0 dac",
                          "vitune itune itune_dac 0",
                          "cw_itune itune 0 30f $ wire estimate, DAC array to ring mirror",
                          "xdco itune band3 band2 band1 band0 nbias_dco out vdco 0 dco",
                          ".options klu noopiter", ""]
    control = control_start()

    def setting(value):
        return [f"alter vcode{bit} dc={0 if level else vdd}" for bit, level in enumerate(levels(value, 11))]

    for index, value in enumerate(codes):
        control += setting(value) + ["op", f"let idac_{index} = i(vitune)", f"print idac_{index}"]
    control += setting(drift_code)
    for index, temp in enumerate(temps):
        control += [f"option temp={temp}", "op", f"let idac_t{index} = i(vitune)", f"print idac_t{index}"]
    return deck(lines, control)


def dac_currents(folder, header, netlist, vdd, codes, temps, drift_code):
    printed = simulate(dac_deck(header, netlist, vdd, codes, temps, drift_code), folder, "dac")
    try:
        by_code = np.array([printed[f"idac_{index}"] for index in range(len(codes))])
        by_temp = np.array([printed[f"idac_t{index}"] for index in range(len(temps))])
    except KeyError as missing:
        raise spice.SimulationError(f"the DAC run printed no {missing}") from None
    if np.any(np.diff(by_code) <= 0):
        raise measure.MeasurementError(f"the DAC current does not rise with the code: {by_code}")
    return by_code, by_temp


# BAND TABLE

def chain_control(vdd, bands, length, sources):
    control = []
    for index, band in enumerate(bands):
        name = f"band{band}"
        settings = [f"alter vband{bit} dc={0 if level else vdd}" for bit, level in enumerate(levels(band, 4))]
        if index < 2:
            control += probed_run(name, vdd, length, settings, ["v(out)"], sources)
        else:
            before, earlier = f"$unit_band{bands[index - 1]}", f"$unit_band{bands[index - 2]}"
            control += settings + [f"let estimate = 2*{before} - {earlier}", f"set unit_{name} = $&estimate",
                                   f"echo unit_{name} = $unit_{name}"]
            control += timed_run(name, length, ["v(out)"], sources)
    return control


def band_chain(folder, header, netlist, vdd, bands, currents):
    """Frequencies of consecutive bands, each at every DAC current, lowest first, from one session.

    The first two bands are probed. Each later band is timed from the two before it, with the period at
    code 0 straight in the band, which the ring's capacitance is; this saves a probe and a parse of the
    netlist for each band.
    """
    bounds = segments(START_CYCLES + CYCLES + START_SPARE, SETTLE_CYCLES + CYCLES + SPARE_CYCLES, len(currents))
    sources = {"idac": (list(currents), bounds)}
    lines = ring_circuit(f"bands {bands[0]} to {bands[-1]}", header, netlist, vdd, bands[0],
                         [f"idac itune 0 pwl(0 {currents[0]:.6e} 1 {currents[0]:.6e})"])
    control = control_start() + chain_control(vdd, bands, bounds[-1][1], sources)
    printed = simulate(deck(lines, control), folder, f"bands{bands[0]}")
    rows = []
    for band in bands:
        name = f"band{band}"
        table = spice.read_table(folder / f"{name}.txt")
        rows.append(segment_frequencies(table, vdd, unit_of(printed, name), bounds, name))
    return rows


# DRIFT AND GAIN

def drift_run(folder, header, netlist, vdd, band, temps, currents):
    """At each temperature the ring at a fixed band and code, then with a test current out of itune, then
    into nstarve."""
    bounds = segments(START_CYCLES + CYCLES + 3, SETTLE_CYCLES + CYCLES + 2, 3)
    injections = {"iinjit": ([0, INJECTION, 0], bounds), "iinjns": ([0, 0, INJECTION], bounds)}
    lines = ring_circuit("drift", header, netlist, vdd, band,
                         [f"idac itune 0 dc {currents[0]:.6e}", "iinjit itune 0 pwl(0 0 1 0)",
                          "iinjns 0 xdco.nstarve pwl(0 0 1 0)"])
    control = control_start()
    for index, (temp, current) in enumerate(zip(temps, currents)):
        settings = [f"option temp={temp}", f"alter idac dc={current:.6e}"]
        control += probed_run(f"drift{index}", vdd, bounds[-1][1], settings, ["v(out)"], injections)
    printed = simulate(deck(lines, control), folder, "drift")
    found = []
    for index in range(len(temps)):
        table = spice.read_table(folder / f"drift{index}.txt")
        found.append(segment_frequencies(table, vdd, unit_of(printed, f"drift{index}"), bounds, f"drift{index}"))
    return found


# IMPULSE SENSITIVITY

def kick_times(period):
    """Kicks spread over the cycle by the golden ratio, on the three nodes in turn."""
    times, nodes = [], []
    for index in range(KICKS):
        share = (index * GOLDEN) % 1.0
        times.append((KICK_START + KICK_SPACING * index + share) * period)
        nodes.append(index % RING_NODES + 1)
    return np.array(times), nodes


def kick_run(folder, header, netlist, vdd, band, current, period):
    times, nodes = kick_times(period)
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    sources = [f"idac itune 0 dc {current:.6e}"]
    for node in range(1, RING_NODES + 1):
        points = ["0 0"]
        for moment, kicked in zip(times, nodes):
            if kicked == node:
                points += [f"{moment - KICK_WIDTH / 2:.6e} 0", f"{moment:.6e} {peak:.6e}",
                           f"{moment + KICK_WIDTH / 2:.6e} 0"]
        sources.append(f"ikick{node} 0 xdco.n{node} pwl({' '.join(points)})")
    lines = ring_circuit("kicks", header, netlist, vdd, band, sources)
    stop = (KICK_START + KICK_SPACING * KICKS + 2) * period
    step = period / JITTER_STEPS
    saved = ["v(out)", "v(xdco.n1)", "v(xdco.n2)", "v(xdco.n3)"]
    control = control_start() + [f"tran {step:.4g} {stop:.6e} 0 {step:.4g}", f"wrdata kicks.txt {' '.join(saved)}"]
    simulate(deck(lines, control), folder, "kicks")
    table = spice.read_table(folder / "kicks.txt")

    time_axis = table["time"]
    level = vdd / 2
    edges = measure.rising_edges(time_axis, table["v(out)"], level)
    node_edges = {node: measure.rising_edges(time_axis, table[f"v(xdco.n{node})"], level)
                  for node in range(1, RING_NODES + 1)}
    phases, shifts = measure.kick_response(edges, times, [node_edges[node] for node in nodes])
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    steps = measure.steps_per_cycle(time_axis, frequency, times[0], times[-1])
    if steps < JITTER_STEPS:
        raise measure.MeasurementError(f"kick run: {steps:.1f} time steps a cycle")

    # bias points of node 1's last whole cycle before the first kick
    rising = node_edges[1][node_edges[1] < times[0] - KICK_WIDTH]
    if rising.size < 2:
        raise measure.MeasurementError("no whole cycle before the first kick")
    start, stop = rising[-2], rising[-1]
    grid = (np.arange(NOISE_PHASES) + 0.5) / NOISE_PHASES
    moments = start + grid * (stop - start)
    snapshot = {node: np.interp(moments, time_axis, table[f"v(xdco.n{node})"]) for node in range(1, RING_NODES + 1)}
    unkicked = measure.segment_frequency(edges, 0, times[0] - KICK_WIDTH, 2, 4)
    return {"phases": phases, "isf": shifts / KICK_CHARGE, "nodes": np.array(nodes),
            "noise_phases": grid, "snapshot": snapshot, "frequency": unkicked}


def ring_noise_deck(header, netlist, vdd, band, current, snapshot):
    lines = head("ring noise", header, netlist, vdd) + bias_lines(vdd) + band_lines(band, vdd) + [
        "* DAC CURRENT", f"idac itune 0 dc {current:.6e}",
        "cw_itune itune 0 30f $ wire estimate, DAC array to ring mirror",
        "xdco itune band3 band2 band1 band0 nbias_dco out vdco 0 dco",
        "* HELD NODES",
        # The mirror lines are held for noise only. Their noise reaches the three stages alike, so it is
        # counted once, as FM.
        "vhit hit 0 0", f"chit itune hit {HOLD_CAPACITANCE}",
        "vhns hns 0 0", f"chns xdco.nstarve hns {HOLD_CAPACITANCE}"]
    for node in range(1, RING_NODES + 1):
        lines.append(f"vh{node} xdco.n{node} 0 dc {snapshot[node][0]:.6f}")
    lines += ["hsense sense 0 vh1 1", ".options sparse", ""]
    control = control_start()
    for index in range(len(snapshot[1])):
        control += [f"alter vh{node} dc={snapshot[node][index]:.6f}" for node in range(1, RING_NODES + 1)]
        control += [f"noise v(sense) vdco {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                    f"write ring{index}.raw all"]
    return deck(lines, control)


def ring_noise(folder, header, netlist, vdd, band, current, kicks):
    """Timing PSD of the ring from each group of its devices' noise at the cycle's bias points and the kicks'
    ISF."""
    snapshot = kicks["snapshot"]
    simulate(ring_noise_deck(header, netlist, vdd, band, current, snapshot), folder, "ring_noise")
    white, flicker, frequencies = {}, {}, None
    for index in range(len(snapshot[1])):
        vectors = measure.read_raw(folder / f"ring{index}.raw")
        if frequencies is None:
            frequencies = vectors["frequency"]
        elif not np.allclose(vectors["frequency"], frequencies):
            raise measure.MeasurementError(f"ring noise {index}: another frequency sweep")
        for device, (w, f) in measure.device_noise(vectors).items():
            white.setdefault(device, []).append(w)
            flicker.setdefault(device, []).append(f)
    timing = {}
    for group, devices in measure.members(white, GROUPS_RING, BENCH_DRIVERS).items():
        if not devices:
            raise measure.MeasurementError(f"no device in {group}")
        timing[group] = measure.ring_time_noise(
            frequencies, kicks["phases"], kicks["isf"], kicks["noise_phases"],
            {device: np.array(white[device]) for device in devices},
            {device: np.array(flicker[device]) for device in devices}, RING_NODES)
    return frequencies, timing


# DAC IN THE TRANSIENT

def dac_check(folder, header, netlist, vdd, band, code, period):
    """The ring at one code with the whole DAC in the transient, against the DAC's current from a source."""
    lines = head("dac check", header, netlist, vdd) + bias_lines(vdd, dac_load=False) + band_lines(band, vdd)
    code_part, ports = code_lines(code, vdd)
    lines += code_part + [
        "* DAC AND RING",
        f"xdac {ports} itune nbias_dac fast vdac 0 dac",
        "cw_itune itune 0 30f $ wire estimate, DAC array to ring mirror",
        "xdco itune band3 band2 band1 band0 nbias_dco out vdco 0 dco",
        "cw_out out 0 10f $ wire estimate, ring buffer to divider and driver",
        "* LOADS",
        "xdiv2 out q qb vlogic 0 div2", "cq q 0 50f $ div789 clock tree", "cqb qb 0 2f $ one gate",
        "xdrv out clk_out vlogic 0 clkdrv", "cload clk_out 0 200f $ ADC clock load", "",
        ".ic v(xdco.n1)=0 v(xdco.n2)=0 v(xdco.n3)=0", ".options method=trap klu noopiter", ""]
    step = period / (STEPS * 1.1)
    stop = period * (START_CYCLES + CYCLES + 3)
    control = control_start() + [f"tran {step:.4g} {stop:.6e} 0 {step:.4g}", "wrdata dac_check.txt v(out)"]
    simulate(deck(lines, control), folder, "dac_check")
    table = spice.read_table(folder / "dac_check.txt")
    edges = measure.rising_edges(table["time"], table["v(out)"], vdd / 2)
    frequency = measure.segment_frequency(edges, 0, stop, START_CYCLES, CYCLES)
    if measure.steps_per_cycle(table["time"], frequency, edges[START_CYCLES], stop) < STEPS:
        raise measure.MeasurementError("DAC check: too few time steps a cycle")
    return frequency


# FM FROM THE MIRROR LINES

def fm_deck(header, netlist, vdd, band, code):
    lines = head("fm", header, netlist, vdd) + bias_lines(vdd, dac_load=False) + band_lines(band, vdd)
    code_part, ports = code_lines(code, vdd)
    lines += code_part + ["* DAC AND RING",
                          f"xdac {ports} itune nbias_dac fast vdac 0 dac",
                          "cw_itune itune 0 30f $ wire estimate, DAC array to ring mirror",
                          "xdco itune band3 band2 band1 band0 nbias_dco out vdco 0 dco",
                          "* HELD FOR NOISE",
                          "vhit hit 0 0", f"chit itune hit {HOLD_CAPACITANCE}", "hsit sit 0 vhit 1",
                          "vhns hns 0 0", f"chns xdco.nstarve hns {HOLD_CAPACITANCE}", "hsns sns 0 vhns 1",
                          ".options sparse", ""]
    control = control_start() + [f"noise v(sit) vdco {NOISE_SWEEP}", "setplot noise1", "write fm_itune.raw all",
                                 f"noise v(sns) vdco {NOISE_SWEEP}", "setplot noise3", "write fm_nstarve.raw all"]
    return deck(lines, control)


def fm_noise(folder, header, netlist, vdd, band, code, gain_itune, gain_nstarve, carrier):
    """Fractional-frequency PSD from each group of the mirror lines' sources, from their short-circuit
    currents into itune and nstarve and the ring's gain to a current at each."""
    simulate(fm_deck(header, netlist, vdd, band, code), folder, "fm")
    itune = measure.read_raw(folder / "fm_itune.raw")
    nstarve = measure.read_raw(folder / "fm_nstarve.raw")
    if not np.allclose(itune["frequency"], nstarve["frequency"]):
        raise measure.MeasurementError("the two FM sweeps differ")
    by_itune = measure.partition_noise(measure.device_noise(itune), GROUPS_FM, BENCH_DRIVERS)
    by_nstarve = measure.partition_noise(measure.device_noise(nstarve), GROUPS_FM, BENCH_DRIVERS)
    found = {group: (gain_itune / carrier) ** 2 * by_itune[group] + (gain_nstarve / carrier) ** 2 * by_nstarve[group]
             for group in by_itune}
    return itune["frequency"], found


# DETECTOR

def detector_line(folder, header, netlist, vdd):
    """t_lsb, the untrimmed offset and the LSB step from the detector bench's runs, without its trim."""
    from bench import detector
    runs = [("zero", 0.0, "pins"), ("late", detector.DT_STEP, "centre"), ("early", -detector.DT_STEP, "centre")]
    plan = [("start", detector.START_CYCLES, 0, None, "pins")] + [(name, DETECTOR_CYCLES, 0, dt, anchor)
                                                                   for name, dt, anchor in runs]
    simulate(detector.circuit(header, netlist, vdd) + detector.control(plan, vdd), folder, "detector")
    results = {name: detector.read_run(folder / f"{name}.dat", vdd, detector.RUN_DISCARD)[0] for name, _, _ in runs}
    line = detector.transfer_line([results[name]["skew"] for name, _, _ in runs],
                                  [results[name]["corrected"] for name, _, _ in runs])
    # The model adds offset_s to the phase error, and the detector reads zero at dt_half, so the offset is
    # its negative, which the trim's count also gives (o / 256 = -dt_half / t_lsb).
    return {"t_lsb": line["t_lsb"], "offset": -line["dt_half"], "v_lsb": results["zero"]["v_lsb"]}


def detector_noise_deck(header, netlist, vdd):
    lines = head("detector noise", header, netlist, vdd) + bias_lines(vdd, dac_load=False) + [
        "cdco nbias_dco 0 1p $ the ring's mirror", "cdac nbias_dac 0 3p $ the DAC's mirrors", "* CONTROLS"]
    for name, level in (("en", 0), ("enb", 1), ("r1", 0), ("r0", 0), ("s", 1), ("sb", 0)):
        lines += driven(name, level, vdd)
    lines += ["* ONE GM CELL, FEEDBACK AND INTEGRATOR",
              "xgm en enb r1 r0 intp intn cmfb nbias pbias vbias 0 gm",
              "xfb s sb intp intn nbias pbias vbias 0 fbdac",
              "xint intp intn cmfb vbias 0 integ",
              f"vhp intp 0 dc {vdd / 2}", f"vhn intn 0 dc {vdd / 2}",
              "hp sp 0 vhp 1", "hn sn 0 vhn 1", ".options sparse", ""]
    control = control_start()
    for index, enabled in enumerate((0, 1)):
        control += [f"alter ven dc={0 if enabled else vdd}", f"alter venb dc={vdd if enabled else 0}",
                    "op", f"let idiff_{index} = i(vhp) - i(vhn)", f"print idiff_{index}",
                    f"noise v(sp,sn) vdco {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                    f"write detector{index}.raw all"]
    return deck(lines, control)


def detector_noise(folder, header, netlist, vdd):
    """Time-error PSD at the input of one gm cell (while it drives, twice a cycle) and of the feedback
    source with the integrator and bias (all cycle)."""
    printed = simulate(detector_noise_deck(header, netlist, vdd), folder, "detector_noise")
    if "idiff_0" not in printed or "idiff_1" not in printed:
        raise spice.SimulationError("the detector noise run printed no current")
    gm_current = abs(printed["idiff_1"] - printed["idiff_0"]) / 2
    idle_vectors = measure.read_raw(folder / "detector0.raw")
    active_vectors = measure.read_raw(folder / "detector1.raw")
    idle = measure.device_noise(idle_vectors)
    active = measure.device_noise(active_vectors)
    continuous = measure.group_noise(idle, {"all": ["xfb", "xint", "xbias"]})["all"]

    # what the gm cell adds while it drives: its own noise and the bias and common-mode noise it carries
    white, flicker = measure.added_noise(idle, active)
    pulsed = 2 * measure.pulsed_current_to_time(white, flicker, RESET_PULSE, T_REF, gm_current)
    return idle_vectors["frequency"], {
        "transconductor": pulsed,
        "feedback": measure.continuous_current_to_time(continuous, T_REF, gm_current)}, gm_current


def comparator_noise(folder, header, vdd, frequencies, t_lsb, v_lsb):
    from bench import comp
    printed = simulate(comp.noise_deck(header, comp.pair_netlist(folder), vdd), folder, "comparator_noise")
    if "density" not in printed:
        raise spice.SimulationError("the comparator noise run printed no density")
    sigma = comp.integrated_noise(printed["density"], COMP_WINDOW)
    return measure.quantiser_noise_to_time(frequencies, sigma, v_lsb, t_lsb, T_REF), sigma


def receiver_deck(header, netlist, vdd):
    pulse = f"pulse(0 {vdd} 1n {REF_EDGE:.4g} {REF_EDGE:.4g} {T_REF / 2 - REF_EDGE:.4g} {T_REF:.4g})"
    lines = head("receiver", header, netlist, vdd) + [
        "* REFERENCE, 50 OHM AND PAD", f"vref src 0 dc 0 ac 1 {pulse}", "rsource src pad 50", "cpad pad 0 1p",
        "xrx pad ref_clk vlogic 0 refrx",
        "cwref ref_clk 0 20f $ wire estimate, receiver to detector and logic",
        "xload1 ref_clk load1 vlogic 0 bench_inv", "xload2 ref_clk load2 vlogic 0 bench_inv",
        ".options sparse", ""]
    control = control_start() + [
        f"dc vref 0 {vdd} 1m", f"meas dc trip when v(ref_clk)={vdd / 2} rise=1", "print trip",
        "let trip_level = trip", "alter vref dc = $&trip_level",
        f"noise v(ref_clk) vref {EDGE_SWEEP}", "setplot noise1", "write receiver.raw all",
        f"tran 2p {2e-9 + 2 * REF_EDGE:.4g}",
        f"meas tran low when v(ref_clk)={0.4 * vdd:.4g} rise=1",
        f"meas tran high when v(ref_clk)={0.6 * vdd:.4g} rise=1",
        f"let slew = {0.2 * vdd:.4g}/(high - low)", "print slew"]
    return deck(lines, control)


def receiver_noise(folder, header, netlist, vdd):
    """Time-error PSD of the reference edge from the 50 ohm source and the receiver, at its trip point."""
    printed = simulate(receiver_deck(header, netlist, vdd), folder, "receiver")
    if "slew" not in printed:
        raise spice.SimulationError("the receiver run printed no slew")
    vectors = measure.read_raw(folder / "receiver.raw")
    frequencies = vectors["frequency"]
    psd = vectors["onoise_spectrum"] ** 2
    return frequencies, measure.edge_noise_to_time(frequencies, psd, printed["slew"], T_REF), printed["slew"]


def divider_delay(folder, header, netlist, vdd):
    from bench import divider
    modulus = N_JITTER // 2
    case = divider.run_frequency(folder, header, netlist, TARGET_HZ / 1e6, [modulus], vdd)[modulus]
    if not case["ok"]:
        raise measure.MeasurementError(f"the divider miscounts at {TARGET_HZ / 1e6:g} MHz")
    return case["fb_delay"]


# MODEL

def run_model(params):
    """The model's figures at N = 16, with its cold start as the worst over N = 14, 16 and 18."""
    try:
        from model import run as model_run
    except ImportError as error:
        raise spice.SimulationError(f"the model can't be loaded: {error}") from None
    figures = model_run.figures(dict(params, n=N_JITTER), ns=N_COLD)
    for key in ("jitter_rms_ps", "tie_pp_ps"):
        if key not in figures or not np.isfinite(figures[key]):
            raise measure.MeasurementError(f"the model gave no {key}")
    if "cold_start_us" not in figures or np.isnan(figures["cold_start_us"]):
        raise measure.MeasurementError("the model gave no cold_start_us")
    return figures


def cold_start_figure(value, span_us):
    """The cold start to print. A start that never settled prints the model's whole run as a lower bound."""
    if value < 0:
        raise measure.MeasurementError(f"cold start of {value} us")
    if np.isfinite(value):
        return value, None
    return span_us, f"note: no cold start settled within the model's {span_us:g} us run, printed as that span"


def model_span_us():
    from model import sequencer
    import inspect
    return inspect.signature(sequencer.cold_start_us).parameters["cycles"].default * T_REF * 1e6


def entries(source, kind, frequencies, psd):
    """The model's noise entries of one source, one for each offset.

    A group with no device at all gives a PSD of zero throughout, which the model keeps as a silent source.
    """
    frequencies = measure._vector(frequencies, f"{source} offsets", 2)
    psd = measure._vector(psd, f"{source} PSD", 2)
    if frequencies.size != psd.size:
        raise measure.MeasurementError(f"{source}: {frequencies.size} offsets for {psd.size} values")
    if kind != "phase" and np.any(psd <= 0) and np.any(psd != 0):
        raise measure.MeasurementError(f"{source}: a PSD that is not positive")
    return [{"source": source, "kind": kind, "offset_hz": round_figure(f), "psd": round_figure(p)}
            for f, p in zip(frequencies, psd)]


def round_figure(value):
    """A float to six significant digits, far finer than any noise estimate, which keeps the record small."""
    return float(f"{value:.6g}")


def noise_list(sources):
    """The entries of every (source, kind, offsets, PSD), each source once."""
    noise, seen = [], set()
    for source, kind, frequencies, psd in sources:
        if source in seen:
            raise measure.MeasurementError(f"two noise sources named {source}")
        seen.add(source)
        noise += entries(source, kind, frequencies, psd)
    return noise


def jitter_figures(figures):
    """The total, the sums of the ring's, the mirror's and the DAC lines' groups and of each DCO device role
    over both paths, and each source's jitter, in ps."""
    sources = {key[len("jitter_"):-len("_ps")]: value for key, value in figures.items()
               if key.startswith("jitter_") and key.endswith("_ps") and key != "jitter_rms_ps"}
    sums = {"ring": [group for groups in GROUPS_RING.values() for group, _ in groups],
            "mirror": [group for group, _ in GROUPS_FM["xdco"]],
            "dac_lines": [group for group, _ in GROUPS_FM["xdac"]]}
    sums.update({f"dco_{role}": [f"mirror_{role}", f"ring_{role}"] for role, _ in DCO_ROLES})
    found = {"jitter_rms_ps": figures["jitter_rms_ps"]}
    for name, groups in sums.items():
        if name in sources or any(group not in sources for group in groups):
            raise measure.MeasurementError(f"the model's sources do not hold the groups of {name} apart")
        found[f"jitter_{name}_ps"] = math.sqrt(sum(sources[group] ** 2 for group in groups))
    found.update({f"jitter_{source}_ps": sources[source] for source in sorted(sources)})
    return found


def record_parameters(params, corner_name, path):
    """The parameters that the model takes, with the loop's gains and the run that measured them."""
    from model import params as model_params
    params.update({"kp_code": model_params.KP_CODE, "ki_code": model_params.KI_CODE,
                   "kp_acquire_code": model_params.KP_ACQUIRE_CODE,
                   "ki_acquire_code": model_params.KI_ACQUIRE_CODE,
                   "run": {"bench": "model", "corner": corner_name, "commit": commit_name(),
                           "time_utc": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")}})
    model_params.save(params, path)


def commit_name():
    """The commit the run was made from, marked when tracked files differ from it.

    A clone without git still runs the bench; its record then names no commit, which the phase-noise plot
    refuses.
    """
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + ("+changes" if changed else "")


def worst_drift(ratios):
    """The largest drift from the 27 C frequency, as a share, either way."""
    ratios = measure._vector(ratios, "frequency ratios", 2)
    return float(np.max(np.abs(ratios - 1)))


# BENCH

def measure_corner(corner, folder):
    vdd = corner["vdd"]
    temp = float(corner["temp"])
    header = spice.header(folder, corner["name"])
    netlist = spice.netlist(folder, CELLS)
    temps = sorted(set(DRIFT_TEMPS) | {temp})
    for name in ("dac", "bands", "drift", "kicks", "ring_noise", "fm", "detector", "detector_noise",
                 "comparator", "receiver", "divider", "dac_check"):
        (folder / name).mkdir(exist_ok=True)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        dac_job = pool.submit(dac_currents, folder / "dac", header, netlist, vdd, list(DAC_CODES), temps, MID_CODE)
        line_job = pool.submit(detector_line, folder / "detector", header, netlist, vdd)
        by_code, by_temp = dac_job.result()
        half = BANDS // 2
        band_jobs = [pool.submit(band_chain, folder / "bands", header, netlist, vdd, list(bands), by_code)
                     for bands in (range(half), range(half, BANDS))]
        divider_job = pool.submit(divider_delay, folder / "divider", header, netlist, vdd)
        receiver_job = pool.submit(receiver_noise, folder / "receiver", header, netlist, vdd)
        detector_job = pool.submit(detector_noise, folder / "detector_noise", header, netlist, vdd)
        table = np.array([row for job in band_jobs for row in job.result()])

        # the band nearest the target at mid-code, and the code that reaches it
        middle = DAC_CODES.index(MID_CODE)
        band = int(np.argmin(np.abs(table[:, middle] - TARGET_HZ)))
        code = int(round(measure.code_for(DAC_CODES, table[band], TARGET_HZ)))
        current = float(np.interp(code, DAC_CODES, by_code))

        drift_job = pool.submit(drift_run, folder / "drift", header, netlist, vdd, band, temps, by_temp)
        kick_job = pool.submit(kick_run, folder / "kicks", header, netlist, vdd, band, current, 1 / TARGET_HZ)
        line = line_job.result()
        comparator_job = pool.submit(comparator_noise, folder / "comparator", header, vdd,
                                     np.logspace(3, 8, 26), line["t_lsb"], line["v_lsb"])
        kicks = kick_job.result()
        ring_job = pool.submit(ring_noise, folder / "ring_noise", header, netlist, vdd, band, current, kicks)
        check_job = pool.submit(dac_check, folder / "dac_check", header, netlist, vdd, band, code,
                                1 / kicks["frequency"])
        drift = drift_job.result()
        base, with_itune, with_nstarve = drift[temps.index(temp)]
        gain_itune = (with_itune - base) / INJECTION
        gain_nstarve = (with_nstarve - base) / INJECTION
        fm_job = pool.submit(fm_noise, folder / "fm", header, netlist, vdd, band, code, gain_itune, gain_nstarve,
                             TARGET_HZ)
        frequencies, timing = ring_job.result()
        fm_frequencies, fm = fm_job.result()
        detector_frequencies, detector_parts, gm_current = detector_job.result()
        comparator_psd, comparator_sigma = comparator_job.result()
        edge_frequencies, receiver_psd, slew = receiver_job.result()
        delay = divider_job.result()
        with_dac = check_job.result()

    ring_phase = measure.timing_to_phase_noise(frequencies, sum(timing.values()), kicks["frequency"])
    sources = [(group, "phase", frequencies, measure.timing_to_phase_noise(frequencies, psd, kicks["frequency"]))
               for group, psd in timing.items()]
    sources += [(group, "fm", fm_frequencies, psd) for group, psd in fm.items()]
    sources += [(name, "input", detector_frequencies, psd) for name, psd in detector_parts.items()]
    sources += [("comparator", "input", np.logspace(3, 8, 26), comparator_psd),
                ("receiver", "input", edge_frequencies, receiver_psd)]
    noise = noise_list(sources)

    ratios = measure.drift_ratios(temps, [row[0] for row in drift])
    params = parameter_set(corner, table, line, delay, list(temps), ratios.tolist(), noise)
    extras = {"band": band, "code": code, "gain_itune": gain_itune, "gain_nstarve": gain_nstarve,
              "ring_l_1mhz": float(np.interp(6.0, np.log10(frequencies), ring_phase)), "gm_current": gm_current,
              "comparator_sigma": comparator_sigma, "slew": slew, "kicks": len(kicks["isf"]),
              "dac_check": with_dac / kicks["frequency"] - 1}
    return params, extras


def step_parameters(corner, folder, header, netlist, divider_delay_s, slots=contextlib.nullcontext()):
    """The model's parameters for a noiseless step at the corner's temperature, from this bench's DAC,
    band and detector runs: the drift table holds that temperature alone and the noise list is empty.

    slots bounds the ngspice runs, of which two at most run at once, so that a caller's own run beside them
    keeps a slot of three. The divider's delay comes from the caller's own run.
    """
    vdd = corner["vdd"]
    temp = float(corner["temp"])
    for name in ("dac", "bands", "detector"):
        (folder / name).mkdir(parents=True, exist_ok=True)

    def bounded(function, *arguments):
        with slots:
            return function(*arguments)

    with ThreadPoolExecutor(max_workers=2) as pool:
        line_job = pool.submit(bounded, detector_line, folder / "detector", header, netlist, vdd)
        by_code, _ = bounded(dac_currents, folder / "dac", header, netlist, vdd, list(DAC_CODES), [temp], MID_CODE)
        half = BANDS // 2
        band_jobs = [pool.submit(bounded, band_chain, folder / "bands", header, netlist, vdd, list(bands), by_code)
                     for bands in (range(half), range(half, BANDS))]
        table = np.array([row for job in band_jobs for row in job.result()])
        line = line_job.result()
    return parameter_set(corner, table, line, divider_delay_s, [temp], [1.0], [])


def parameter_set(corner, table, line, divider_delay_s, drift_temps, drift_ratios, noise):
    """The model's parameters of a corner, as model.params reads them."""
    return {"corner": corner["name"], "temp_c": float(corner["temp"]), "vdd": corner["vdd"], "f_ref_hz": F_REF,
            "n": N_JITTER, "dac_codes": list(DAC_CODES), "band_f_hz": table.tolist(),
            "t_lsb_s": line["t_lsb"], "offset_s": line["offset"], "divider_delay_s": divider_delay_s,
            "loop_delay_cycles": LOGIC_DELAY_CYCLES,
            "drift": {"temp_c": drift_temps, "f_ratio": drift_ratios},
            "noise": noise}


def temperature_name(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp):g}".replace(".", "p")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    arguments = parser.parse_args()
    corner = spice.corner(arguments.corner)
    folder = spice.workdir("model", corner["name"])
    wall = time.monotonic()

    params, extras = measure_corner(corner, folder)
    table = np.array(params["band_f_hz"])
    middle = DAC_CODES.index(MID_CODE)
    kdco = [measure.slope_at_middle(DAC_CODES[middle - 1:middle + 2], row[middle - 1:middle + 2]) for row in table]
    with open(folder / "bands.csv", "w") as handle:
        handle.write("band," + ",".join(f"f{code}_mhz" for code in DAC_CODES) + ",kdco_khz\n")
        for band, (row, gain) in enumerate(zip(table, kdco)):
            handle.write(f"{band}," + ",".join(f"{value / 1e6:.4f}" for value in row) + f",{gain / 1e3:.3f}\n")

    print(f"f_low_mhz = {table[-1][0] / 1e6:.2f}")
    print(f"f_high_mhz = {table[0][-1] / 1e6:.2f}")
    print(f"band_800 = {extras['band']}")
    print(f"code_800 = {extras['code']}")
    print(f"kdco_khz = {kdco[extras['band']] / 1e3:.2f}")
    print(f"kdco_min_khz = {min(kdco) / 1e3:.2f}")
    print(f"kdco_max_khz = {max(kdco) / 1e3:.2f}")
    print(f"t_lsb_ps = {params['t_lsb_s'] * 1e12:.2f}")
    print(f"offset_ps = {params['offset_s'] * 1e12:.2f}")
    print(f"divider_delay_ps = {params['divider_delay_s'] * 1e12:.1f}")
    print(f"loop_delay_cycles = {params['loop_delay_cycles']}")
    ratios = np.array(params["drift"]["f_ratio"])
    for temp, ratio in zip(params["drift"]["temp_c"], ratios):
        print(f"drift_{temperature_name(temp)}c_pct = {(ratio - 1) * 100:.2f}")
    print(f"drift_pct = {worst_drift(ratios) * 100:.2f}")
    print(f"ring_gain_itune_mhz_per_ua = {extras['gain_itune'] / 1e12:.4f}")
    print(f"ring_gain_nstarve_mhz_per_ua = {extras['gain_nstarve'] / 1e12:.4f}")
    print(f"ring_l_1mhz_dbc = {extras['ring_l_1mhz']:.1f}")
    print(f"isf_kicks = {extras['kicks']}")
    print(f"dac_in_transient_pct = {extras['dac_check'] * 100:.3f}")
    print(f"gm_current_ua = {extras['gm_current'] * 1e6:.1f}")
    print(f"comparator_sigma_uv = {extras['comparator_sigma'] * 1e6:.1f}")
    print(f"receiver_slew_v_per_ns = {extras['slew'] * 1e-9:.2f}")
    record_parameters(params, corner["name"], folder / "params.json")

    figures = run_model(params)
    print("note: the jitter figures are estimates from device noise (.noise at the ring's cycle bias points with "
          "its impulse sensitivity, and at the other blocks' operating points); every transient is noiseless")
    for key, value in jitter_figures(figures).items():
        print(f"{key} = {value:.3f}")
    for gear in ("tracking", "acquisition"):
        print(f"{gear}_crossover_mhz = {figures[f'{gear}_crossover_mhz']:.3f}")
        print(f"{gear}_phase_margin_deg = {figures[f'{gear}_phase_margin_deg']:.1f}")
    print(f"tie_pp_ps = {figures['tie_pp_ps']:.2f}")
    if "cold_start_n" in figures:
        print(f"cold_start_n = {figures['cold_start_n']}")
    cold_start, note = cold_start_figure(figures["cold_start_us"], model_span_us())
    if note:
        print(note)
    print(f"cold_start_us = {cold_start:.3f}")

    # TEMPERATURE RAMP IN LOCK
    from model import sequencer
    ramp = sequencer.temperature_ramp(params)
    print(f"ramp_lock_held = {int(ramp['lock_at_start'] and ramp['lock_held'])}")
    print(f"ramp_band_hops = {ramp['band_hops']}")
    print(f"ramp_restarts = {ramp['restarts']}")
    print(f"ramp_relock_req = {int(ramp['relock_req'])}")
    print(f"ramp_code_low = {ramp['code_range'][0]}")
    print(f"ramp_code_high = {ramp['code_range'][1]}")
    print(f"ramp_worst_error_ps = {ramp['worst_error_ps']:.1f}")

    for name, cpu in sorted(COSTS, key=lambda item: -item[1])[:8]:
        print(f"  {name}: {cpu:.1f} s of CPU")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"model_cpu_s = {children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    print(f"model_wall_s = {time.monotonic() - wall:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        for name, cpu in COSTS:
            print(f"  {name}: {cpu:.1f} s of CPU", file=sys.stderr)
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
