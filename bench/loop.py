#!/usr/bin/env python3

import argparse
import json
import os
import pathlib
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import measure, spice  # noqa: E402

CELLS = ["bias", "refrx", "pfd", "gm", "integ", "fbdac", "comp", "retime", "dco", "dac", "div2", "div789", "clkdrv"]
BEHAVIOURAL = ["bias", "refrx", "pfd", "gm", "integ", "fbdac", "comp", "retime", "dac"]
DETECTOR = ["pfd", "gm", "integ", "fbdac", "comp", "retime"]

T_REF = 20e-9
N_DIV = 16
F_OUT = N_DIV / T_REF
PHASE_START = 40e-12          # reference early, so the feedback edge is late
SIGN_STEP = 40e-12            # the second slice's reference moved this much earlier
LOCK_LIMIT = 30e-12
SETTLE_CYCLES = 110           # lock by cycle 32 to 36, 64 held cycles and 10 to spare
SETTLE_STEP = 400e-12         # largest step of the settling run, from the run at half of it
SLICE_CYCLES = 10
SLICE_STEPS = 200             # time steps a DCO cycle, for jitter
SIGN_STEPS = 50               # time steps a DCO cycle, for frequency
DCO_STEPS = 50
# The ring's operating point holds one node high with its floating band plates at vss, so those plates
# start about 0.9 vdd below their level and were still 0.35 V short after 200 ns. A first run finds the
# level from the plates of the other nodes, which start settled, and a second run from the levelled
# plates gives the preset.
DCO_START = 100e-9
DCO_SETTLE = 100e-9
PLATES = "abcd"               # plate of band bit 0 to 3 on every ring node
PLATE_CYCLES = 8              # ring cycles over which a plate's level is taken
PLATE_AGREEMENT = 10e-3       # settled twins closer than this
RING_MOVES = 1                # ring runs at codes moved onto 800 MHz
DCO_RELEASE = 2e-9
# The ring run's frequency sets the slices' preset, and at reltol 1e-3 it read 429 ppm below a ring at the
# slices' own 1e-4, which drifted 8.6 ps a reference cycle out of lock.
DCO_RELTOL = 1e-4
T_RELEASE = 4e-9
PROBE_EDGE = 1e-9             # the settling probe's one reference edge, while the PFD is held
REF_EDGE = 200e-12
# The package's ringing after every edge doubles the settling run's time points at reltol 1e-4. Its
# oscillator is behavioural and feels no supply, so the settling run takes ideal pins, and the slices,
# where spur, TIE and power are judged, take the package.
SETTLING_PACKAGE = False
IDEAL_PINS = False            # every deck on ideal pins, to compare with the package
# ngspice drops trtol to 1 in a deck with an XSPICE device. The lock decks on the transistor detector take
# the default of 7 back, as the detector bench does.
TRTOL = 7
SLICE_RELEASE = 1e-9          # hold and logic reset in a slice
SLICE_FIRST_FB = 15e-9        # first fb edge of a slice, so that it starts mid-way in a reference cycle
PROBE_TAIL = 2e-9

# The logic's power comes from its synthesised netlist once that generator lands. Until then the figure
# of the plan's power budget stands in, drawn as a pulse after every reference edge.
LOGIC_POWER_STAND_IN = 1.5e-3
LOGIC_PULSE = {"delay": 0.3e-9, "rise": 0.5e-9, "width": 1e-9, "fall": 1.5e-9}

SUPPLIES = [("vdda", "vssa"), ("vddo", "vsso"), ("vddc", "vssc"), ("vddd", "vssd")]
ANALOG_SUPPLIES = ["vdda", "vddo", "vddc"]
CONTROLS = ["band3", "band2", "band1", "band0", "r1", "r0", "cal", "hold", "fast", "n1", "n0"]
DAC_LINES = [f"t{k}" for k in range(63)] + [f"d{k}" for k in range(5)]


class Usage:
    """CPU time of the ngspice runs, from the children's resource usage."""

    def __init__(self):
        self.start = resource.getrusage(resource.RUSAGE_CHILDREN)

    def cpu_s(self):
        now = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (now.ru_utime + now.ru_stime) - (self.start.ru_utime + self.start.ru_stime)


# NETLISTS

def top_text(oscillator):
    """The top level as drawn, with the fitted oscillator in place of the DCO, dividers and clock driver
    ("fit"), or without the detector ("dco")."""
    lines = spice.logical_lines((ROOT / "analog" / "ligclk.spice").read_text())
    dropped = {"fit": ("xdco", "xdiv2", "xdiv", "xdrv", "cw_dco"), "dco": ("xdet",)}.get(oscillator, ())
    lines = [line for line in lines if not line.split() or line.split()[0] not in dropped]
    if oscillator == "fit":
        # The stand-in integrates its phase on nodes against ground, where a mV of bounce would be ps.
        lines.insert(lines.index(".ends ligclk"), "xosc itune div_rst_n fb vddo 0 osc_fit")
    return "\n".join(lines)


def swap_text(text, behavioural):
    """Replaces the named leaf blocks by their stand-ins, for the behavioural loop and its swaps."""
    lines = []
    for line in spice.logical_lines(text):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in behavioural:
            line = line.rstrip() + "_behav"
        lines.append(line)
    return "\n".join(lines)


def subcircuits(text):
    """Ports, instances and nets of every subcircuit in a netlist."""
    found = {}
    current = None
    for line in spice.logical_lines(text.lower()):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = found[words[1]] = {"ports": ports, "instances": [], "nets": set()}
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            if words[0].startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                current["instances"].append((words[0], nodes[:-1], nodes[-1]))
                current["nets"].update(nodes[:-1])
            elif words[0][0] in "crlvib":
                current["nets"].update(words[1:3])
    return found


def inner_nodes(library, cell, path):
    """Every net inside an instance of cell, by its full ngspice name, down through the project's own cells."""
    entry = library[cell]
    nodes = [f"{path}.{net}" for net in sorted(entry["nets"] - set(entry["ports"]) - {"0"})]
    for name, _, child in entry["instances"]:
        if child in library:
            nodes += inner_nodes(library, child, f"{path}.{name}")
    return nodes


def state_nodes(cells, part):
    """Nets whose state a slice takes over: the detector from the settling run, or the ring, dividers and
    clock driver from the DCO run. The DAC and the bias start from their operating point."""
    text = "\n".join([pathlib.Path(cells).read_text(), (ROOT / "analog" / "detector.spice").read_text(),
                      (ROOT / "analog" / "ligclk.spice").read_text()])
    library = subcircuits(text)
    top = {name: (nodes, child) for name, nodes, child in library["ligclk"]["instances"]}
    ports = library["ligclk"]["ports"]

    def outside(net):
        return net if net in ports else f"xtop.{net}"

    if part == "detector":
        return inner_nodes(library, "detector", "xtop.xdet") + [outside("b"), outside("bb")]
    nodes = []
    for name in ("xdco", "xdiv2", "xdiv", "xdrv"):
        nodes += inner_nodes(library, top[name][1], f"xtop.{name}")
    return nodes + [outside(net) for net in ("itune", "dco_out", "div2_q", "div2_qb", "fb")]


def oscillator_model(fit, divider_delay, scale=1.0):
    """osc_behav with its table and input fitted at this corner, or with its own table."""
    if fit is None:
        return (".subckt osc_fit itune rst_n fb vdd vss\nxosc itune rst_n fb vdd vss osc_behav "
                f"n={N_DIV} tdiv={divider_delay:.4g}\n.ends osc_fit\n")
    params = [f"n={N_DIV}", f"tdiv={divider_delay:.4g}", f"vth={fit['vth']:.5g}", f"beta={fit['beta']:.5g}", "ibase=0"]
    for index, (current, frequency) in enumerate(fit["points"]):
        params.append(f"i{index}={current:.6g} f{index}={frequency * scale:.7g}")
    return ".subckt osc_fit itune rst_n fb vdd vss\nxosc itune rst_n fb vdd vss osc_behav " + " ".join(params) + \
        "\n.ends osc_fit\n"


# DECKS

def driven(name, level, vdd):
    """A static logic line through a real inverter from the logic supply."""
    return [f"v_{name} {name}_n 0 {0 if level else vdd}", f"x_{name} {name}_n {name} vddd vssd drvinv"]


def supply_lines(vdd, package=True):
    if not package:
        lines = ["* SUPPLIES, IDEAL AT THE PINS"]
        for power, ground in SUPPLIES:
            lines += [f"vsup_{power} {power} 0 {vdd}", f"vsup_{ground} {ground} 0 0"]
        return lines + [""]
    lines = ["* SUPPLIES THROUGH THE PACKAGE",
             "* Each pair has its own pins. The pairs share the p-substrate on the die, which the deck does",
             "* not model, as every nfet body sits at its own pair's ground."]
    for power, ground in SUPPLIES:
        lines += [f"vsup_{power} {power}_board 0 {vdd}",
                  f"xpkg_{power} {power}_board {power} package",
                  f"xpkg_{ground} 0 {ground} package"]
    return lines + [""]


def logic_pulse_lines(first_edge, vdd, logic_power, single=False):
    """The logic's supply current, a trapezoid after every reference edge with the charge of logic_power."""
    charge = logic_power / vdd * T_REF
    shape = LOGIC_PULSE
    peak = charge / (shape["rise"] / 2 + shape["width"] + shape["fall"] / 2)
    period = 1.0 if single else T_REF
    return ["* LOGIC SUPPLY CURRENT",
            f"ilogic vddd vssd PULSE(0 {peak:.5g} {first_edge + shape['delay']:.6g} {shape['rise']:.4g} "
            f"{shape['fall']:.4g} {shape['width']:.4g} {period:.6g})", ""]


def reference_lines(vdd, rise, start_high=False, single=False, static=False):
    """50 MHz reference behind 50 ohm and the pad, its mid-swing rising edges at rise + k*T_REF."""
    if static:
        source = "0"
    elif start_high:
        source = (f"PULSE({vdd} 0 {rise - T_REF / 2 - REF_EDGE / 2:.6g} {REF_EDGE:.4g} {REF_EDGE:.4g} "
                  f"{T_REF / 2 - REF_EDGE:.6g} {T_REF:.6g})")
    else:
        source = (f"PULSE(0 {vdd} {rise - REF_EDGE / 2:.6g} {REF_EDGE:.4g} {REF_EDGE:.4g} "
                  f"{T_REF / 2 - REF_EDGE:.6g} {1.0 if single else T_REF:.6g})")
    return ["* REFERENCE, 50 OHM AND PAD", f"vref ref_src 0 {source}", "rref ref_src ref_pad 50",
            "cpad ref_pad 0 1p", ""]


def release_lines(vdd, divider_release, hold_release, logic_release):
    """Divider reset, PFD hold and logic reset, each through a kit inverter; None keeps a line released."""
    edge = 100e-12
    lines = ["* RELEASE OF DIVIDER, PFD AND LOGIC"]
    for source, node, at in (("rel_n", "div_rst_n", divider_release), ("hold_n", "hold", hold_release),
                             ("lrst_n", "logic_rst_n", logic_release)):
        high_first = node != "hold"
        if at is None:
            lines.append(f"v_{source} {source} 0 {0 if high_first else vdd}")
        elif high_first:
            lines.append(f"v_{source} {source} 0 PWL(0 {vdd} {at:.6g} {vdd} {at + edge:.6g} 0)")
        else:
            lines.append(f"v_{source} {source} 0 PWL(0 0 {at:.6g} 0 {at + edge:.6g} {vdd})")
        lines.append(f"x_{source} {source} {node} vddd vssd drvinv")
    return lines + [""]


def dac_levels(code):
    unary = code >> 5
    levels = {f"t{k}": int(k < unary) for k in range(63)}
    levels.update({f"d{k}": code >> k & 1 for k in range(5)})
    return levels


def dac_initial_lines(code, vdd):
    """The DAC's lines and their drivers' inputs at code in the operating point. The logic's bridges hold
    code 0 there, and the step to the logic's own code within the first nanosecond moved the tails of every
    unary cell, which coupled 0.27 mV onto the filtered unary line, 4.6 LSB that its 15 us kept through the run."""
    values = {}
    for line, level in dac_levels(code).items():
        values[line] = vdd if level else 0.0
        values[f"{line}_n"] = 0.0 if level else vdd
    return initial_lines(values)


def initial_lines(values):
    lines = []
    items = sorted(values.items())
    for start in range(0, len(items), 4):
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in items[start:start + 4]))
    return lines


def deck(kind, corner, header, cells, presets, body, saved, t_stop, t_max, behavioural=(), raw="run.raw",
         reltol=1e-4):
    """One lock deck: kind is "settling" (fitted oscillator), "dco" (DCO, dividers and driver alone) or
    "slice" (every block on transistors). body holds the reference, release, logic and initial lines."""
    vdd = corner["vdd"]
    band = presets["band"]
    levels = {"band3": band >> 3 & 1, "band2": band >> 2 & 1, "band1": band >> 1 & 1, "band0": band & 1,
              "r1": 0, "r0": 0, "cal": 0, "fast": 0, "n1": 0, "n0": 1}
    ports = (["ref_pad", "clk_out", "ref_clk", "fb", "b"] + DAC_LINES + CONTROLS + ["div_rst_n"]
             + [net for pair in SUPPLIES for net in pair])
    oscillator = {"settling": "fit", "dco": "dco", "slice": "transistor"}[kind]

    lines = [f"ligclk lock run, {kind}, {corner['name']}",
             f".include {header}", f".include {cells}",
             f".include {ROOT / 'bench' / 'drivers.spice'}",
             f".include {ROOT / 'bench' / 'behav' / 'osc.spice'}"]
    for name in sorted(set(behavioural)):
        lines.append(f".include {ROOT / 'bench' / 'behav' / (name + '.spice')}")
    detector = (ROOT / "analog" / "detector.spice").read_text()
    lines += ["", swap_text(detector, behavioural), "", swap_text(top_text(oscillator), behavioural), ""]
    if oscillator == "fit":
        lines.append(oscillator_model(presets["fit"], presets["divider_delay"], presets.get("fit_scale", 1.0)))

    lines += supply_lines(vdd, package=(kind != "settling" or SETTLING_PACKAGE) and not IDEAL_PINS)
    lines += body
    lines.append("* STATIC LINES")
    for name, level in levels.items():
        lines += driven(name, level, vdd)
    lines += ["", "* LOADS", "cl_clk clk_out 0 200f", "cl_lock lock 0 5f"]
    if oscillator == "fit":
        lines.append("r_clk clk_out 0 1meg")
    if oscillator == "dco":
        lines += ["r_b b 0 1meg", "r_lock lock 0 1meg"]
    lines += ["", "* IP", "xtop " + " ".join(ports) + " ligclk", ""]
    # No deck bypasses devices. Bypassed charges stall the ring's floating band plates, and with the fitted
    # oscillator and one binary cell toggling every reference cycle, bypassed unary sinks pumped the DAC's
    # filtered unary line by 0.1 mV a microsecond, where without bypass it held within 1 uV.
    lines += [f".options method=trap reltol={reltol:g}", ""]

    # stand-ins of the detector keep the trtol of 1 that their charge needs
    trtol = [f"set xtrtol={TRTOL:g}"] if kind != "dco" and not set(behavioural) & set(DETECTOR) else []
    lines += [".control", "set num_threads=1", *trtol, "set filetype=binary",
              "save " + " ".join(saved),
              f"tran {t_max:.4g} {t_stop:.6g} 0 {t_max:.4g}",
              f"write {raw}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_raw(path):
    """Columns of an ngspice binary raw file of real data, by variable name without v()."""
    path = pathlib.Path(path)
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise spice.SimulationError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":")[0]: line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        first = header.index("Variables:") + 1
        names = [entry.split()[1] for entry in header[first:first + count]]
    except (KeyError, ValueError, IndexError) as error:
        raise spice.SimulationError(f"{path}: garbled header ({error})") from error
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise spice.SimulationError(f"{path}: garbled header")
    size = count * points * 8
    start = marker + len(b"Binary:\n")
    if len(data) - start != size:
        raise spice.SimulationError(f"{path}: {len(data) - start} bytes of data for {points} points of {count}")
    values = np.frombuffer(data, dtype="<f8", count=count * points, offset=start)
    table = values.reshape(points, count)
    # XSPICE events can repeat a time point; the later sample is the settled one
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise spice.SimulationError(f"{path}: time runs backwards")
    table = table[np.append(np.diff(time) > 0, True)]
    columns = {}
    for index, name in enumerate(names):
        key = name.lower()
        match = re.fullmatch(r"v\((.*)\)", key)
        columns[match.group(1) if match else key] = table[:, index]
    return columns


def snapshot(table, nodes, moment):
    missing = [node for node in nodes if node not in table]
    if missing:
        raise spice.SimulationError(f"no saved data for {', '.join(missing[:5])}")
    time = table["time"]
    if not time[0] <= moment <= time[-1]:
        raise measure.MeasurementError(f"snapshot at {moment:.6g} s is outside the run")
    return {node: float(np.interp(moment, time, table[node])) for node in nodes}


# MEASUREMENTS

def cycle_codes(rows, edges):
    """The filter's code after each reference edge, from the logic's state lines at the falling edges."""
    times = np.array([row["time"] for row in rows])
    codes = []
    for edge in edges:
        inside = np.flatnonzero((times > edge) & (times < edge + T_REF))
        if inside.size != 1:
            raise measure.MeasurementError(f"{inside.size} logic state lines in the cycle after {edge:.6g} s")
        codes.append(rows[inside[0]]["code"])
    return np.array(codes)


def cycle_figures(table, rows, vdd):
    time_axis = table["time"]
    ref_edges = measure.crossings(time_axis, table["ref_clk"], vdd / 2)
    fb_edges = measure.crossings(time_axis, table["fb"], vdd / 2)
    errors = measure.phase_errors(ref_edges, fb_edges, T_REF)
    edges = ref_edges[:len(errors)]
    edges = edges[edges + T_REF / 2 < time_axis[-1]]
    errors = errors[:len(edges)]
    flags = measure.lock_flags(time_axis, table["lock"], edges + T_REF / 2, vdd)
    return edges, errors, flags, cycle_codes(rows, edges)


def mean_power_mw(table, supply, start, stop, vdd):
    current = -table[f"i(vsup_{supply})"] if f"i(vsup_{supply})" in table else -table[f"vsup_{supply}#branch"]
    return measure.power_mw(table["time"], np.full_like(table["time"], vdd), current, start, stop)


# PRESETS

def presets_at(folder, header, cells, corner, behavioural, slots, ring_length=DCO_SETTLE):
    """Band, code, oscillator fit, trim and divider delay from the block benches at this corner.

    A stand-in DAC takes the stand-in oscillator's own table, and stand-in detector blocks start from a
    balanced integrator with no offset.
    """
    from bench import dco, detector, divider
    for name in ("dco", "fit", "trim", "divider"):
        (folder / name).mkdir(exist_ok=True)
    vdd = corner["vdd"]
    detector_blocks = set(DETECTOR) & set(behavioural)
    chosen = {}
    chosen_ready = threading.Event()

    def oscillator():
        try:
            if "dac" in behavioural:
                return {"band": 7, "code": 1024, "kdco": 78e3, "fit": None}
            with slots:
                chosen.update(dco.preset(folder / "dco", header, cells, f_target_hz=F_OUT, vdd=vdd))
        finally:
            chosen_ready.set()
        with slots:
            fit = dco.fit(folder / "fit", header, cells, chosen["band"], vdd=vdd)
        # one more step of the interpolation, from the frequency checked at the first code
        return {"band": chosen["band"], "code": refined_code(chosen), "kdco": chosen["kdco_hz_per_lsb"], "fit": fit}

    def divider_delay():
        if "dac" in behavioural:
            return 400e-12
        with slots:
            case = divider.run_frequency(folder / "divider", header, cells, F_OUT / 1e6, [N_DIV // 2], vdd)
        if not case[N_DIV // 2]["ok"]:
            raise spice.SimulationError(f"divider miscounts at {F_OUT / 1e6:g} MHz: {case}")
        return case[N_DIV // 2]["fb_delay"]

    def trim():
        if detector_blocks:
            return {"offset": 0, "offset_density": 0.5, "intp": vdd / 2, "intn": vdd / 2}
        with slots:
            return detector.trim(folder / "trim", header, cells, corner["name"])

    def ring():
        chosen_ready.wait()
        if "dac" in behavioural or not chosen:
            return None
        with slots:
            return settle_ring(folder / "ring", corner, header, cells, chosen["band"], refined_code(chosen),
                               chosen["kdco_hz_per_lsb"], ring_length)

    with ThreadPoolExecutor(max_workers=4) as pool:
        jobs = [pool.submit(job) for job in (oscillator, divider_delay, trim, ring)]
        presets = jobs[0].result()
        presets["divider_delay"] = jobs[1].result()
        presets["trim"] = jobs[2].result()
        presets["ring"] = jobs[3].result()
    presets["offset"] = presets["trim"]["offset"]
    if presets["ring"]:
        settle_preset(presets)
    return presets


def refined_code(chosen):
    code = round(chosen["code"] + (F_OUT - chosen["f_at_code"]) / chosen["kdco_hz_per_lsb"])
    return int(np.clip(code, 0, 2047))


def settle_preset(presets):
    """Scales the fitted table to the settled ring and moves the preset code onto 800 MHz with it."""
    fit = presets["fit"]
    ring = presets["ring"]
    table = np.array(fit["table"], dtype=float)
    codes, currents, frequencies = table[:, 0], table[:, 1], table[:, 2]
    current = np.interp(ring["code"], codes, currents)
    scale = ring["f_settled"] / np.interp(current, currents, frequencies)
    above = int(np.clip(np.searchsorted(codes, ring["code"]), 1, len(codes) - 1))
    slope = scale * (frequencies[above] - frequencies[above - 1]) / (codes[above] - codes[above - 1])
    if slope <= 0:
        raise measure.MeasurementError("the fitted table falls with the code")
    presets["fit_scale"] = float(scale)
    presets["kdco"] = float(slope)
    presets["code"] = int(np.clip(round(ring["code"] + (F_OUT - ring["f_settled"]) / slope), 0, 2047))


def preset_error_hz(presets):
    """The fitted oscillator's frequency at the preset code less 800 MHz."""
    table = np.array(presets["fit"]["table"], dtype=float)
    current = np.interp(presets["code"], table[:, 0], table[:, 1])
    return float(np.interp(current, table[:, 1], table[:, 2]) * presets.get("fit_scale", 1.0) - F_OUT)


def level_plates(table, state, band, vdd, moment, cycles=PLATE_CYCLES):
    """The ring state at moment with the floating band plates of every node that was high in the operating
    point moved onto the level of their twins on the nodes that were low, and the shift of each plate.

    A plate follows its node as plate = k * node + q, and q holds while no junction conducts. The nodes low
    in the operating point start with the plates at vss and q already settled.
    """
    time = table["time"]
    stages = [f"xtop.xdco.n{stage}" for stage in (1, 2, 3)]
    off = [PLATES[bit] for bit in range(4) if not band >> bit & 1]
    wanted = stages + ["xtop.dco_out"] + [f"xtop.xdco.b{stage}{plate}" for stage in (1, 2, 3) for plate in off]
    missing = [node for node in wanted if node not in table]
    if missing:
        raise spice.SimulationError(f"no saved data for {', '.join(missing)}")
    edges = measure.crossings(time, table["xtop.dco_out"], vdd / 2)
    edges = edges[edges <= moment]
    if edges.size < cycles + 1:
        raise measure.MeasurementError(f"{edges.size} ring edges before {moment:.6g} s, need {cycles + 1}")
    inside = (time >= edges[-cycles - 1]) & (time <= edges[-1])

    def level(node):
        return np.trapezoid(table[node][inside], time[inside]) / (time[inside][-1] - time[inside][0])

    low = [index for index, node in enumerate(stages) if table[node][0] < vdd / 2]
    if not low:
        raise measure.MeasurementError("no ring node was low in the operating point")
    levelled = dict(state)
    shifts = {}
    for plate in off:
        gains, offsets = [], []
        for index in low:
            node, twin = stages[index], f"xtop.xdco.b{index + 1}{plate}"
            gain = np.polyfit(table[node][inside], table[twin][inside], 1)[0]
            gains.append(gain)
            offsets.append(level(twin) - gain * level(node))
        if np.ptp(offsets) > PLATE_AGREEMENT:
            raise measure.MeasurementError(f"plates {plate} of the low nodes differ by {np.ptp(offsets) * 1e3:.1f} mV")
        gain, offset = np.mean(gains), np.mean(offsets)
        for index in set(range(3)) - set(low):
            name = f"xtop.xdco.b{index + 1}{plate}"
            shifts[name] = float(offset + gain * level(stages[index]) - level(name))
            levelled[name] = state[name] + shifts[name]
    return levelled, shifts


def fb_cycle_frequencies(table, vdd):
    """The ring's frequency over each whole fb cycle after the first, which holds the start's transient.
    Windows of whole fb cycles see the dividers' load alike and agree within a few ppm."""
    fb_edges = measure.crossings(table["time"], table["fb"], vdd / 2)
    if fb_edges.size < 4:
        raise measure.MeasurementError(f"{fb_edges.size} fb edges in the ring run, need 4")
    dco_edges = measure.crossings(table["time"], table["xtop.dco_out"], vdd / 2)
    counts = measure.cycle_counts(dco_edges, fb_edges)
    if np.any(counts != N_DIV):
        raise measure.MeasurementError(f"{counts.tolist()} ring edges in the fb cycles, not {N_DIV}")
    return (N_DIV / np.diff(fb_edges))[1:]


def ring_run(folder, name, corner, header, cells, band, code, length, state=None):
    """The DCO, dividers and clock driver alone at a fixed code, from the operating point or from a state,
    as a table of the nodes that a slice takes over, and the run's CPU time."""
    vdd = corner["vdd"]
    nodes = state_nodes(cells, "ring")
    saved = [f"v({node})" for node in nodes] + ["v(xtop.dco_out)", "v(fb)"]
    body = reference_lines(vdd, 0, static=True)
    if state is None:
        # The divider is held through the operating point, which finds no state of a free-running TSPC,
        # and the operating point finds no ring state of its own, as in the DCO bench.
        body += release_lines(vdd, DCO_RELEASE, None, None)
        initial = [".ic v(xtop.xdco.n1)=0"]
    else:
        body += release_lines(vdd, None, None, None)
        initial = initial_lines(state)
    body.append("* DAC CODE")
    for line, level in dac_levels(code).items():
        body += driven(line, level, vdd)
    body += [""] + initial + [""]
    text = deck("dco", corner, header, cells, {"band": band}, body, saved, length, 1 / F_OUT / DCO_STEPS,
                raw=f"{name}.raw", reltol=DCO_RELTOL)
    usage = []
    spice.run(text, folder, name, usage)
    return read_raw(folder / f"{name}.raw"), usage[0][0]


def ring_state(table, cells, vdd):
    """The moment SLICE_FIRST_FB before the run's last fb edge, and every node's state there."""
    fb_edges = measure.crossings(table["time"], table["fb"], vdd / 2)
    moment = fb_edges[-1] - SLICE_FIRST_FB
    return moment, snapshot(table, state_nodes(cells, "ring"), moment)


def settle_ring(folder, corner, header, cells, band, code, slope, length=DCO_SETTLE, start_length=DCO_START):
    """The ring at 800 MHz with its band plates settled: a run from the operating point, a run from the
    levelled plates at the given code, and a run at the code moved onto 800 MHz by slope in Hz per LSB.
    Gives the ring's frequency in each fb cycle of the last run, the step measured between the two codes,
    and the state of every node at the last run's last fb edge less SLICE_FIRST_FB."""
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]

    # START FROM THE OPERATING POINT
    table, cpu = ring_run(folder, "start", corner, header, cells, band, code, start_length)
    moment, state = ring_state(table, cells, vdd)
    state, shifts = level_plates(table, state, band, vdd, moment)

    # LEVELLED PLATES AT THE GIVEN CODE
    table, used = ring_run(folder, "levelled", corner, header, cells, band, code, length, state)
    ring = move_ring(folder, corner, header, cells, band, code, table, slope, length)
    ring.update(plate_shifts=shifts, cpu_s=ring["cpu_s"] + cpu + used)
    return ring


def move_ring(folder, corner, header, cells, band, code, table, slope, length=DCO_SETTLE):
    """From a settled ring run at code, up to RING_MOVES runs at codes moved onto 800 MHz."""
    vdd = corner["vdd"]
    windows = fb_cycle_frequencies(table, vdd)
    moment, state = ring_state(table, cells, vdd)
    codes, frequencies = [code], [float(windows.mean())]
    cpu = 0.0
    # The levelled ring at slow needs 79 LSB less than the code it was run at, and an error of 2 % in the
    # fitted table's step would leave it 3 ps a reference cycle off, so the ring runs again at the moved code.
    for move in range(RING_MOVES):
        target = int(np.clip(round(codes[-1] + (F_OUT - frequencies[-1]) / slope), 0, 2047))
        if target == codes[-1]:
            break
        table, used = ring_run(folder, f"moved{move + 1}", corner, header, cells, band, target, length, state)
        cpu += used
        windows = fb_cycle_frequencies(table, vdd)
        moment, state = ring_state(table, cells, vdd)
        codes.append(target)
        frequencies.append(float(windows.mean()))
        slope = (frequencies[-1] - frequencies[-2]) / (codes[-1] - codes[-2])
        if slope <= 0:
            raise measure.MeasurementError(f"the ring falls from {frequencies[-2]:.6g} to {frequencies[-1]:.6g} Hz "
                                           f"between codes {codes[-2]} and {codes[-1]}")
    return {"code": codes[-1], "f_settled": frequencies[-1], "f_windows": windows.tolist(), "codes": codes,
            "frequencies": frequencies, "kdco_measured": slope if len(codes) > 1 else None, "moment": moment,
            "state": state, "cpu_s": cpu}


# RUNS

class Runner:
    def __init__(self, folder, corner, header, cells, presets, slots, behavioural, logic_power):
        self.folder = folder
        self.corner = corner
        self.header = header
        self.cells = cells
        self.presets = presets
        self.slots = slots
        self.behavioural = behavioural
        self.vdd = corner["vdd"]
        self.logic_power = logic_power

    def run(self, text, folder, name):
        usage = []
        with self.slots:
            spice.run(text, folder, name, usage)
        return usage[0][0]

    def settling(self, name, cycles, t_max):
        """From preset codes with the reference 40 ps early, the logic through d_cosim from its reset."""
        from bench.cosim import build as cosim
        vdd = self.vdd
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        logic = cosim.build(folder / "logic", self.presets["code"], self.presets["offset"])
        logic_lines = cosim.deck_lines(logic, inputs=("ref_clk", "b", "logic_rst_n"), vdd=vdd, supply="vddd",
                                       ground="vssd")
        detector_nodes = state_nodes(self.cells, "detector")
        saved = ["v(ref_clk)", "v(fb)", "v(b)", "v(lock)"] + [f"i(vsup_{supply})" for supply, _ in SUPPLIES]
        if not set(DETECTOR) & set(self.behavioural):
            saved += [f"v({node})" for node in detector_nodes]
        trim = self.presets["trim"]
        initial = ([f".ic v(xtop.xdet.intp)={trim['intp']:.5g} v(xtop.xdet.intn)={trim['intn']:.5g}"]
                   + dac_initial_lines(self.presets["code"], vdd) + [""])

        def body(rise, single):
            return (reference_lines(vdd, rise, single=single) + release_lines(vdd, T_RELEASE, T_RELEASE, T_RELEASE)
                    + logic_pulse_lines(rise, vdd, self.logic_power, single) + ["* LOGIC"] + logic_lines + [""] + initial)

        # a short run finds the first feedback edge after release and the reference's delay to the PFD
        probe = deck("settling", self.corner, self.header, self.cells, self.presets, body(PROBE_EDGE, True), saved,
                     T_RELEASE + 1.2 * T_REF, t_max, self.behavioural, raw="probe.raw")
        cpu = self.run(probe, folder, "probe")
        table = read_raw(folder / "probe.raw")
        first_fb = measure.crossings(table["time"], table["fb"], vdd / 2)
        ref_clk = measure.crossings(table["time"], table["ref_clk"], vdd / 2)
        if len(first_fb) == 0 or len(ref_clk) != 1:
            raise spice.SimulationError(f"{name}: {len(first_fb)} feedback and {len(ref_clk)} reference edges "
                                        "in the probe run")
        delay = ref_clk[0] - PROBE_EDGE
        rise = first_fb[0] - PHASE_START - delay

        text = deck("settling", self.corner, self.header, self.cells, self.presets, body(rise, False), saved,
                    rise + cycles * T_REF + 2e-9, t_max, self.behavioural)
        cpu += self.run(text, folder, "run")
        table = read_raw(folder / "run.raw")
        rows = cosim.read_state(folder / "logic_state.txt")
        return {"table": table, "rows": rows, "delay": delay, "cpu_s": cpu, "nodes": detector_nodes}

    def cut(self, settled):
        """The slices' start: the state at the settling run's last reference edge, SLICE_FIRST_FB before it."""
        edges, errors, flags, codes = cycle_figures(settled["table"], settled["rows"], self.vdd)
        last = len(edges) - 1
        times = np.array([row["time"] for row in settled["rows"]])
        before = np.flatnonzero((times > edges[last - 1]) & (times < edges[last]))
        if before.size != 1:
            raise measure.MeasurementError(f"{before.size} logic state lines before the last reference edge")
        row = settled["rows"][before[0]]
        return {"edge": float(edges[last]), "error": float(errors[last]), "flag": bool(flags[last - 1]),
                "delay": settled["delay"], "logic": row}

    def slice_text(self, folder, start, steps, shift, settled_table, detector_nodes):
        """The slice deck as a function of the first reference edge, the stop time and the raw file's name."""
        from bench.cosim import build as cosim
        vdd = self.vdd
        folder.mkdir(exist_ok=True)
        row = start["logic"]
        state = {key: row[key] for key in ("dac_code", "integral", "residue", "last_bit", "last_valid", "history",
                                           "lock")}
        logic = cosim.build(folder / "logic", row["code"], self.presets["offset"], state=state)
        logic_lines = cosim.deck_lines(logic, inputs=("ref_clk", "b", "logic_rst_n"), vdd=vdd, supply="vddd",
                                       ground="vssd")
        ring = self.presets["ring"]["state"]
        saved = (["v(ref_clk)", "v(fb)", "v(b)", "v(lock)", "v(xtop.dco_out)", "v(clk_out)"]
                 + [f"i(vsup_{supply})" for supply, _ in SUPPLIES])
        t_max = 1 / F_OUT / steps

        def text(rise, stop, raw):
            # slice time 0 is the settling run's time start["edge"] - rise
            detector = snapshot(settled_table, detector_nodes, start["edge"] - (rise + shift))
            source = rise - start["delay"]
            body = (reference_lines(vdd, source, start_high=True)
                    + release_lines(vdd, None, SLICE_RELEASE, SLICE_RELEASE)
                    + logic_pulse_lines(source, vdd, self.logic_power) + ["* LOGIC"] + logic_lines + [""]
                    + ["* STATE FROM THE SETTLING RUN AND THE SETTLED RING"] + initial_lines({**detector, **ring})
                    + dac_initial_lines(row["dac_code"], vdd) + [""])
            return deck("slice", self.corner, self.header, self.cells, self.presets, body, saved, stop, t_max, raw=raw)

        return text

    def probe(self, name, start, steps, settled_table, detector_nodes):
        """The first fb edge of a slice deck whose reference is placed for the settling run's last error."""
        folder = self.folder / name
        text = self.slice_text(folder, start, steps, 0.0, settled_table, detector_nodes)
        cpu = self.run(text(SLICE_FIRST_FB - start["error"], SLICE_FIRST_FB + PROBE_TAIL, "probe.raw"), folder, "probe")
        table = read_raw(folder / "probe.raw")
        first_fb = measure.crossings(table["time"], table["fb"], self.vdd / 2)
        if first_fb.size != 1:
            raise spice.SimulationError(f"{name}: {first_fb.size} feedback edges in the probe run")
        return float(first_fb[0]), cpu

    def slice(self, name, start, steps, shift, settled_table, detector_nodes, cycles=SLICE_CYCLES, probe=None):
        """Ten reference cycles on transistors from the settling run's state, the reference moved earlier by
        shift. A probe of the same deck, or the given one (first fb edge, CPU time), places the first
        reference edge against the first fb edge."""
        from bench.cosim import build as cosim
        folder = self.folder / name
        first_fb, cpu = probe or self.probe(name, start, steps, settled_table, detector_nodes)
        text = self.slice_text(folder, start, steps, shift, settled_table, detector_nodes)
        rise = first_fb - start["error"] - shift
        cpu += self.run(text(rise, rise + cycles * T_REF + PROBE_TAIL, "run.raw"), folder, "run")
        table = read_raw(folder / "run.raw")
        rows = cosim.read_state(folder / "logic_state.txt")
        return {"table": table, "rows": rows, "rise": rise, "cpu_s": cpu, "cycles": cycles}


# FIGURES

def settling_figures(folder, corner, settled, label):
    edges, errors, flags, codes = cycle_figures(settled["table"], settled["rows"], corner["vdd"])
    np.savetxt(folder / f"{label}_cycles.txt", np.column_stack([edges, errors, codes, flags]),
               header=f"{corner['name']} {label} run: ref_edge_s phase_error_s dac_code lock")
    first = measure.lock_cycle(flags)
    return {"held_cycles": measure.held_cycles(errors, flags, LOCK_LIMIT),
            "lock_cycle": -1 if first is None else first,
            "error_end_ps": errors[-1] * 1e12,
            "errors": errors, "flags": flags}


def slice_figures(result, vdd):
    table = result["table"]
    time_axis = table["time"]
    rise = result["rise"]
    stop = rise + result["cycles"] * T_REF
    ref_edges = measure.crossings(time_axis, table["ref_clk"], vdd / 2)
    fb_edges = measure.crossings(time_axis, table["fb"], vdd / 2)
    ref_edges = ref_edges[ref_edges < stop - T_REF / 2]
    errors = measure.phase_errors(ref_edges, fb_edges, T_REF)
    fb_edges = fb_edges[(fb_edges > rise - T_REF / 2) & (fb_edges < stop + T_REF / 2)]
    dco_edges = measure.crossings(time_axis, table["xtop.dco_out"], vdd / 2)
    clock = measure.crossings(time_axis, table["clk_out"], vdd / 2)
    clock = clock[(clock >= rise) & (clock < stop)]
    flags = measure.lock_flags(time_axis, table["lock"], ref_edges + T_REF / 2, vdd)
    codes = cycle_codes(result["rows"], ref_edges)
    power = {supply: mean_power_mw(table, supply, rise, stop, vdd) for supply, _ in SUPPLIES}
    return {"counts": measure.cycle_counts(dco_edges, fb_edges), "errors": errors, "clock": clock,
            "flags": flags, "codes": codes, "power": power}


def step_parameters(folder, header, cells, corner, presets, slots):
    """The model's parameters at this corner from the model bench's runs, and their CPU seconds."""
    from bench import model as model_bench
    from model import params as model_params
    start = len(model_bench.COSTS)
    parameters = model_bench.step_parameters(corner, folder, header, cells, presets["divider_delay"], slots)
    model_params.save(parameters, folder / "params.json")
    return parameters, sum(cpu for _, cpu in model_bench.COSTS[start:])


def locked_code(rows, least=32):
    """The code at which the oscillator runs at 800 MHz: the filter's integral, in LSB, averaged over the
    cycles in which the logic reports lock."""
    try:
        integrals = [row["integral"] / 64 for row in rows if row["lock"]]
    except (KeyError, TypeError) as error:
        raise measure.MeasurementError(f"a logic state line without {error}") from None
    if len(integrals) < least:
        raise measure.MeasurementError(f"{len(integrals)} cycles in lock, need {least} for the code at 800 MHz")
    return float(np.mean(integrals))


def step_figures(folder, parameters, presets, errors, code_at_target):
    """The model's response from the settling run's start (band, preset code, trimmed offset, first phase
    error and the oscillator's frequency error at the preset code) against the settling run's, and the
    model's gain figures at that start.

    The presets' frequency error comes from the fitted table, which misses the DAC's own current at the
    code by about an LSB, so the model starts from the error that the settling run's lock shows instead:
    the code at 800 MHz less the preset code, at the model's gain.
    """
    from bench.cosim import build as cosim
    from model import logic, params as model_params, step
    registers = cosim.parameters(presets["code"], presets["offset"])
    gains = logic.gains(parameters, "tracking")
    if (registers["KP"], registers["KI"]) != tuple(gains):
        raise measure.MeasurementError(f"the settling run's logic runs at Kp, Ki codes {registers['KP']}, "
                                       f"{registers['KI']} and the model at {gains[0]}, {gains[1]}")
    kdco = model_params.kdco(parameters, presets["band"], presets["code"])
    frequency_error = (presets["code"] - code_at_target) * kdco
    response = step.response(parameters, errors[0], frequency_error, presets["code"], presets["offset"],
                             len(errors), band=presets["band"])
    np.savetxt(folder / "step.txt", np.column_stack([errors, response]),
               header="phase error at each reference edge, s: settling run, model")
    return {"model_t_lsb_ps": parameters["t_lsb_s"] * 1e12,
            "model_offset_ps": parameters["offset_s"] * 1e12,
            "model_kdco_khz": kdco / 1e3,
            "step_code_at_800_lsb": code_at_target,
            "step_freq_error_khz": frequency_error / 1e3,
            "step_error_pct": step.error_pct(response, errors)}


def main():
    global TRTOL
    parser = argparse.ArgumentParser(description="Lock run of ligclk at one corner: settling run and slices")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--behavioural", default="", help="comma-separated blocks run as stand-ins (settling run)")
    parser.add_argument("--runs", default="settling,slice", help="settling, slice, or both")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES)
    parser.add_argument("--step", type=float, default=SETTLE_STEP, help="largest step of the settling run, s")
    parser.add_argument("--step-check", action="store_true", help="also run the settling run at half the step")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--slots", default=os.environ.get("LOOP_SLOTS"),
                        help="folder of lock files that bounds the ngspice runs of every lock run sharing it")
    parser.add_argument("--name", default="loop", help="run folder under build/run/CORNER")
    parser.add_argument("--presets", help="presets.json of an earlier run at the same corner, instead of the benches")
    parser.add_argument("--logic-power", choices=["stand-in", "netlist", "routed"], default="stand-in",
                        help="the logic's power: the plan's 1.5 mW, the synthesised netlist's (bench/rtl/power.py), or the routed record (flow/routed.txt)")
    parser.add_argument("--model-params", help="the model's parameters at this corner, for step_error_pct")
    parser.add_argument("--ring-ns", type=float, default=DCO_SETTLE * 1e9, help=argparse.SUPPRESS)
    parser.add_argument("--slice-cycles", type=int, default=SLICE_CYCLES, help=argparse.SUPPRESS)
    parser.add_argument("--slice-steps", type=int, default=SLICE_STEPS, help=argparse.SUPPRESS)
    parser.add_argument("--ideal-pins", action="store_true", help=argparse.SUPPRESS)
    parser.add_argument("--trtol", type=float, default=TRTOL, help=argparse.SUPPRESS)
    arguments = parser.parse_args()

    corner = spice.corner(arguments.corner)
    TRTOL = arguments.trtol
    print(f"# trtol {TRTOL:g} in the decks with XSPICE devices")
    if arguments.ideal_pins:
        global IDEAL_PINS
        IDEAL_PINS = True
        print("# every deck on ideal pins")
    folder = spice.workdir(arguments.name, corner["name"])
    header = spice.header(folder, corner["name"])
    cells = spice.netlist(folder, CELLS)
    vdd = corner["vdd"]
    runs = arguments.runs.split(",")
    if not set(runs) <= {"settling", "slice"} or not runs:
        parser.error(f"--runs takes settling and slice, got {arguments.runs}")
    behavioural = [name for name in arguments.behavioural.split(",") if name]
    if behavioural == ["all"]:
        behavioural = BEHAVIOURAL
    slots = spice.Slots(arguments.jobs, arguments.slots)

    # PRESETS
    clock = Usage()
    if arguments.presets:
        presets = json.loads(pathlib.Path(arguments.presets).read_text())
        if "slice" in runs and not presets.get("ring"):
            presets["ring"] = settle_ring(folder / "ring", corner, header, cells, presets["band"], presets["code"],
                                          presets["kdco"], arguments.ring_ns * 1e-9)
            settle_preset(presets)
        (folder / "presets.json").write_text(json.dumps(presets, indent=1, default=float))
    else:
        presets = presets_at(folder, header, cells, corner, behavioural, slots, arguments.ring_ns * 1e-9)
        (folder / "presets.json").write_text(json.dumps(presets, indent=1, default=float))
    ring = presets.get("ring")
    print(f"preset_band = {presets['band']}")
    print(f"preset_code = {presets['code']}")
    print(f"kdco_khz = {presets['kdco'] / 1e3:.2f}")
    print(f"preset_offset = {presets['offset']}")
    if ring:
        windows = ring["f_windows"]
        print(f"ring_settled_mhz = {ring['f_settled'] / 1e6:.4f}")
        print(f"ring_tail_ppm = {(windows[-1] / windows[-2] - 1) * 1e6:.1f}")
        print(f"ring_tail_before_ppm = {(windows[-2] / windows[-3] - 1) * 1e6:.1f}")
        print(f"fit_scale_ppm = {(presets['fit_scale'] - 1) * 1e6:.0f}")
        print(f"ring_cpu_s = {ring['cpu_s']:.1f}")
        shifts = ring.get("plate_shifts", {})
        print(f"# band plates of {', '.join(sorted(shifts)) or 'no node'} levelled by up to "
              f"{max((abs(value) for value in shifts.values()), default=0) * 1e3:.0f} mV before the ring run")
        if ring.get("kdco_measured"):
            print("# ring runs at codes " + ", ".join(f"{code} ({frequency / 1e6:.4f} MHz)" for code, frequency
                                                    in zip(ring["codes"], ring["frequencies"]))
                  + f", {ring['kdco_measured'] / 1e3:.2f} kHz a code between the last two")
    if presets.get("fit"):
        print(f"preset_error_khz = {preset_error_hz(presets) / 1e3:.1f}")
    print(f"presets_cpu_s = {clock.cpu_s():.1f}")

    # MODEL PARAMETERS
    # The model's parameters of this corner come from the model bench's DAC, band and detector runs, made here
    # beside the settling run, and the divider's delay from the presets.
    model_pool = ThreadPoolExecutor(max_workers=1)
    model_job = None
    if "settling" in runs and not arguments.model_params and presets.get("fit"):
        model_job = model_pool.submit(step_parameters, folder / "model", header, cells, corner, presets, slots)
    if arguments.logic_power == "routed":
        from flow import report as flow_report
        logic_power = flow_report.read_record()["logic_power_mw"] * 1e-3
        logic_source = f"the routed logic's record ({flow_report.RECORD.relative_to(ROOT)}, make flow)"
    elif arguments.logic_power == "netlist":
        from bench.rtl import power as logic_power_run
        logic_figures = logic_power_run.measure(folder / "logic_power")
        logic_power = logic_figures["logic_power_mw"] * 1e-3
        logic_source = f"the synthesised netlist's tracking run ({folder / 'logic_power'})"
    else:
        logic_power = LOGIC_POWER_STAND_IN
        logic_source = f"the stand-in figure of {LOGIC_POWER_STAND_IN * 1e3:g} mW"
    print(f"# logic power from {logic_source}")
    runner = Runner(folder, corner, header, cells, presets, slots, behavioural, logic_power)

    # SETTLING RUN
    start_path = folder / "start.json"
    detector_nodes = state_nodes(cells, "detector")
    if "settling" in runs:
        names = {"settling": arguments.step}
        if arguments.step_check:
            names["settling_half"] = arguments.step / 2
        with ThreadPoolExecutor(max_workers=len(names)) as pool:
            jobs = {name: pool.submit(runner.settling, name, arguments.cycles, step) for name, step in names.items()}
            settled = {name: job.result() for name, job in jobs.items()}
        figures = settling_figures(folder, corner, settled["settling"], "settling")
        print(f"settling_step_ps = {arguments.step * 1e12:.0f}")
        print(f"held_cycles = {figures['held_cycles']}")
        print(f"lock_cycle = {figures['lock_cycle']}")
        print(f"settling_error_end_ps = {figures['error_end_ps']:.2f}")
        print(f"settling_cpu_s = {settled['settling']['cpu_s']:.1f}")
        if model_job or arguments.model_params:
            # A failed comparison leaves step_error_pct out, which fails its row, and the lock run goes on to
            # the slices' rows.
            from model import params as model_params
            try:
                if model_job:
                    parameters, model_cpu = model_job.result()
                    print(f"model_params_cpu_s = {model_cpu:.1f}")
                else:
                    parameters = model_params.load(arguments.model_params)
                code_at_target = locked_code(settled["settling"]["rows"])
                comparison = step_figures(folder, parameters, presets, figures["errors"], code_at_target)
            except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
                print(f"# step_error_pct not measured: {error}")
                print(f"loop: step comparison: {error}", file=sys.stderr)
            else:
                for name, value in comparison.items():
                    print(f"{name} = {value:.2f}")
        else:
            print("# step_error_pct needs the fitted oscillator and the model's parameters at this corner")
        if arguments.step_check:
            half = settling_figures(folder, corner, settled["settling_half"], "settling_half")
            count = min(len(half["errors"]), len(figures["errors"]))
            difference = np.abs(half["errors"][:count] - figures["errors"][:count])
            print(f"half_step_held_cycles = {half['held_cycles']}")
            print(f"half_step_lock_cycle = {half['lock_cycle']}")
            print(f"half_step_error_diff_max_ps = {difference.max() * 1e12:.2f}")
            print(f"half_step_error_diff_rms_ps = {np.sqrt(np.mean(difference ** 2)) * 1e12:.2f}")
            print(f"half_step_cpu_s = {settled['settling_half']['cpu_s']:.1f}")
        start = runner.cut(settled["settling"])
        settled_table = {key: settled["settling"]["table"][key] for key in ["time"] + detector_nodes}
        np.savez(folder / "start_state.npz", **settled_table)
        start_path.write_text(json.dumps(start, indent=1))
    elif "slice" in runs:
        start = json.loads(start_path.read_text())
        archive = np.load(folder / "start_state.npz")
        settled_table = {key: archive[key] for key in archive.files}

    # SLICES
    if "slice" in runs:
        if not ring:
            raise spice.SimulationError("the slices need the settled ring of the presets")
        if not start["flag"] or not start["logic"]["lock"]:
            print("# the settling run ends without lock, so the slices do not start in lock")
        # The fb edge comes before the first reference edge can move the code, so one probe serves both
        # slices when their steps agree. Its CPU time is counted in the first slice's.
        probe = None
        if arguments.slice_steps == SIGN_STEPS:
            probe = runner.probe("slice", start, SIGN_STEPS, settled_table, detector_nodes)
        with ThreadPoolExecutor(max_workers=2) as pool:
            main_job = pool.submit(runner.slice, "slice", start, arguments.slice_steps, 0.0, settled_table, detector_nodes,
                                   arguments.slice_cycles, probe)
            sign_job = pool.submit(runner.slice, "sign", start, SIGN_STEPS, SIGN_STEP, settled_table, detector_nodes,
                                   arguments.slice_cycles, probe and (probe[0], 0.0))
            main, sign = main_job.result(), sign_job.result()
        figures = slice_figures(main, vdd)
        stepped = slice_figures(sign, vdd)
        np.savetxt(folder / "slice_cycles.txt",
                   np.column_stack([figures["errors"], figures["codes"], figures["flags"], stepped["errors"],
                                    stepped["codes"]]),
                   header=f"{corner['name']} slices: phase_error_s dac_code lock, then with the reference "
                          f"{SIGN_STEP * 1e12:.0f} ps early")
        power = figures["power"]
        analog = sum(power[supply] for supply in ANALOG_SUPPLIES)
        logic = logic_power * 1e3
        print(f"slice_start_error_ps = {start['error'] * 1e12:.2f}")
        print(f"slice_count_min = {figures['counts'].min()}")
        print(f"slice_count_max = {figures['counts'].max()}")
        print(f"slice_lock_cycles = {int(figures['flags'].sum())}")
        print(f"slice_error_first_ps = {figures['errors'][0] * 1e12:.2f}")
        print(f"slice_error_last_ps = {figures['errors'][-1] * 1e12:.2f}")
        print(f"slice_error_pp_ps = {np.ptp(figures['errors']) * 1e12:.2f}")
        print(f"slice_code_min = {figures['codes'].min()}")
        print(f"slice_code_max = {figures['codes'].max()}")
        print(f"tie_pp_ps = {measure.tie_pp(figures['clock'], 1 / F_OUT) * 1e12:.2f}")
        print(f"spur_dbc = {measure.spur_dbc(figures['clock'], F_OUT):.2f}")
        print(f"sign_error_first_ps = {stepped['errors'][0] * 1e12:.2f}")
        print(f"sign_code_shift_max = {int((stepped['codes'] - figures['codes']).max())}")
        print(f"correction_sign = {measure.correction_sign(figures['codes'], stepped['codes'], SIGN_STEP, presets['kdco'])}")
        for supply, _ in SUPPLIES:
            print(f"power_{supply}_mw = {power[supply]:.3f}")
        print(f"power_analog_mw = {analog:.3f}")
        print(f"power_logic_mw = {logic:.3f}")
        print(f"power_mw = {analog + logic:.3f}")
        print(f"# power_mw is the analog pairs of the transistor slice ({folder / 'slice' / 'run.sp'}) plus the "
              f"logic's {logic:.3f} mW at 50 MHz from {logic_source}; power_vddd_mw is that logic's current pulse "
              "and the bench's line drivers, drawn in the same slice")
        print(f"slice_steps = {arguments.slice_steps}")
        print(f"slice_cpu_s = {main['cpu_s']:.1f}")
        print(f"sign_cpu_s = {sign['cpu_s']:.1f}")
    model_pool.shutdown()
    print(f"total_cpu_s = {clock.cpu_s():.1f}")


if __name__ == "__main__":
    main()
