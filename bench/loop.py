#!/usr/bin/env python3
"""Closed-loop lock run of ligclk at one corner, in the two-run form of the specification.

Run A (settling) has every block on transistors except the DCO and the dividers, which are the behavioural
oscillator fitted to the DCO and divider benches at this corner; it runs 140 reference cycles from preset codes
with the reference 40 ps early. Run B (slice) has every block on transistors and runs ten reference cycles
started in lock.
"""

import argparse
import json
from concurrent.futures import ThreadPoolExecutor
import pathlib
import resource
import sys
import time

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
LOCK_LIMIT = 30e-12
SETTLE_CYCLES = 140
SLICE_CYCLES = 10
SLICE_MEASURED = 8            # the slice's last cycles, for TIE, spur and power
T_RELEASE = 4e-9
PROBE_EDGE = 1e-9             # the probe run's one reference edge, while the PFD is held
REF_EDGE = 200e-12

CONTROLS = ["band3", "band2", "band1", "band0", "r1", "r0", "cal", "hold", "fast", "n1", "n0"]
DAC_LINES = [f"t{k}" for k in range(63)] + [f"d{k}" for k in range(5)]


class Usage:
    """CPU time and peak memory of the ngspice runs, from the children's resource usage."""

    def __init__(self):
        self.start = resource.getrusage(resource.RUSAGE_CHILDREN)

    def cpu_s(self):
        now = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (now.ru_utime + now.ru_stime) - (self.start.ru_utime + self.start.ru_stime)

    @staticmethod
    def peak_mb():
        return resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024


# NETLISTS

def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def top_text(oscillator):
    """The top level as drawn, or with the DCO, dividers and clock driver replaced by the fitted oscillator."""
    lines = logical_lines((ROOT / "analog" / "ligclk.spice").read_text())
    if oscillator == "fit":
        lines = [line for line in lines
                 if not line.split() or line.split()[0] not in ("xdco", "xdiv2", "xdiv", "xdrv", "cw_dco")]
        lines.insert(lines.index(".ends ligclk"), "xosc itune div_rst_n fb vddc vssc osc_fit")
    return "\n".join(lines)


def swap_text(text, behavioural):
    """Replaces the named leaf blocks by their stand-ins, for the behavioural loop and its swaps."""
    lines = []
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in behavioural:
            line = line.rstrip() + "_behav"
        lines.append(line)
    return "\n".join(lines)


def oscillator_model(fit, divider_delay):
    """osc_behav with its table and input fitted at this corner, or with its own table."""
    if fit is None:
        return (".subckt osc_fit itune rst_n fb vdd vss\nxosc itune rst_n fb vdd vss osc_behav "
                f"n={N_DIV} tdiv={divider_delay:.4g}\n.ends osc_fit\n")
    points = fit["points"]
    params = [f"n={N_DIV}", f"tdiv={divider_delay:.4g}", f"vth={fit['vth']:.5g}", f"beta={fit['beta']:.5g}", "ibase=0"]
    for index, (current, frequency) in enumerate(points):
        params.append(f"i{index}={current:.6g} f{index}={frequency:.7g}")
    return ".subckt osc_fit itune rst_n fb vdd vss\nxosc itune rst_n fb vdd vss osc_behav " + " ".join(params) + \
        "\n.ends osc_fit\n"


def driven(name, level, vdd):
    """A static logic line through a real inverter from the logic supply."""
    return [f"v_{name} {name}_n 0 {0 if level else vdd}", f"x_{name} {name}_n {name} vddd 0 drvinv"]


def deck(run, presets, corner, header, cells, cosim_lines, behavioural, t_ref0, t_stop, t_max, single=False):
    vdd = corner["vdd"]
    band = presets["band"]
    levels = {"band3": band >> 3 & 1, "band2": band >> 2 & 1, "band1": band >> 1 & 1, "band0": band & 1,
              "r1": 0, "r0": 0, "cal": 0, "fast": 0, "n1": 0, "n0": 1}
    ports = (["ref_pad", "clk_out", "ref_clk", "fb", "b"] + DAC_LINES + CONTROLS + ["div_rst_n"]
             + ["vdda", "0", "vddc", "0"])
    oscillator = "transistor" if run == "slice" else "fit"

    lines = [f"ligclk lock run, {run}, {corner['name']}",
             f".include {header}", f".include {cells}",
             f".include {ROOT / 'bench' / 'drivers.spice'}",
             f".include {ROOT / 'bench' / 'behav' / 'osc.spice'}"]
    for name in sorted(set(behavioural)):
        lines.append(f".include {ROOT / 'bench' / 'behav' / (name + '.spice')}")
    detector = (ROOT / "analog" / "detector.spice").read_text()
    top = top_text(oscillator)
    lines += ["", swap_text(detector, behavioural), "", swap_text(top, behavioural), ""]
    if oscillator == "fit":
        lines.append(oscillator_model(presets["fit"], presets["divider_delay"]))

    lines += ["* SUPPLIES", f"vdda vdda 0 {vdd}", f"vddc vddc 0 {vdd}", f"vddd vddd 0 {vdd}", ""]
    lines += ["* REFERENCE, 50 OHM AND PAD",
              f"vref ref_src 0 PULSE(0 {vdd} {t_ref0:.6g} {REF_EDGE:.4g} {REF_EDGE:.4g} "
              + (f"{T_REF / 2 - REF_EDGE:.6g} 1)" if single else f"{T_REF / 2 - REF_EDGE:.6g} {T_REF:.6g})"),
              "rref ref_src ref_pad 50", "cpad ref_pad 0 1p", ""]
    lines.append("* STATIC LINES")
    for name, level in levels.items():
        lines += driven(name, level, vdd)
    edge = 100e-12
    lines += ["* RELEASE OF DIVIDER, PFD AND LOGIC",
              f"v_rel rel_n 0 PWL(0 {vdd} {T_RELEASE:.6g} {vdd} {T_RELEASE + edge:.6g} 0)",
              "x_rel rel_n div_rst_n vddd 0 drvinv",
              f"v_hold hold_n 0 PWL(0 0 {T_RELEASE:.6g} 0 {T_RELEASE + edge:.6g} {vdd})",
              "x_hold hold_n hold vddd 0 drvinv",
              "x_rst rel_n logic_rst_n vddd 0 drvinv", ""]
    lines += ["* LOGIC"] + cosim_lines + [""]
    lines += ["* LOADS", "cl_clk clk_out 0 200f", "cl_lock lock 0 5f"]
    if oscillator == "fit":
        lines.append("r_clk clk_out 0 1meg")
    lines.append("")
    lines += ["* IP", "xtop " + " ".join(ports) + " ligclk", ""]

    initial = presets["trim"]
    lines += [f".ic v(xtop.xdet.intp)={initial['intp']:.5g} v(xtop.xdet.intn)={initial['intn']:.5g}"]
    lines += [".options method=trap reltol=1e-4", ""]

    saved = ["v(ref_clk)", "v(fb)", "v(b)", "v(lock)", "i(vdda)", "i(vddc)"]
    saved += [f"v({name})" for name in DAC_LINES]
    if oscillator == "transistor":
        saved += ["v(xtop.dco_out)", "v(clk_out)"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saved),
              f"tran {t_max:.4g} {t_stop:.6g} 0 {t_max:.4g}",
              "wrdata waves.txt " + " ".join(saved),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# MEASUREMENTS

def codes_at(table, times, vdd):
    """DAC code from the DAC lines at the given times."""
    time_axis = table["time"]
    codes = []
    for moment in times:
        index = np.searchsorted(time_axis, moment)
        if index >= len(time_axis):
            raise measure.MeasurementError(f"code asked at {moment:.3e} s, after the run's end")
        bits = {name: table[f"v({name})"][index] > vdd / 2 for name in DAC_LINES}
        unary = sum(bits[f"t{k}"] for k in range(63))
        codes.append(32 * unary + sum(bits[f"d{k}"] << k for k in range(5)))
    return np.array(codes)


def loop_figures(table, vdd):
    time_axis = table["time"]
    ref_edges = measure.crossings(time_axis, table["v(ref_clk)"], vdd / 2)
    fb_edges = measure.crossings(time_axis, table["v(fb)"], vdd / 2)
    errors = measure.phase_errors(ref_edges, fb_edges, T_REF)
    locked = measure.lock_flag(time_axis, table["v(lock)"], time_axis[-1], vdd)
    edges = ref_edges[:len(errors)]
    codes = codes_at(table, edges[edges + 15e-9 < time_axis[-1]] + 15e-9, vdd)
    codes = np.concatenate([codes, np.full(len(edges) - len(codes), codes[-1])])
    flags = np.interp(edges, time_axis, table["v(lock)"]) > vdd / 2
    return edges, errors, bool(locked), codes, flags


# PRESETS

def presets_at(folder, header, cells, corner, behavioural):
    """Band, code, oscillator fit, trim and divider delay from the block benches at this corner.

    A stand-in DAC takes the stand-in oscillator's own table, and stand-in detector blocks start from a
    balanced integrator with no offset.
    """
    from bench import dco, detector, divider
    for name in ("dco", "fit", "trim", "divider"):
        (folder / name).mkdir(exist_ok=True)
    vdd = corner["vdd"]
    detector_blocks = set(DETECTOR) & set(behavioural)

    def oscillator():
        if "dac" in behavioural:
            return {"band": 7, "code": 1024, "kdco": 78e3, "fit": None}
        chosen = dco.preset(folder / "dco", header, cells, f_target_hz=F_OUT, vdd=vdd)
        fit = dco.fit(folder / "fit", header, cells, chosen["band"], vdd=vdd)
        # one more step of the interpolation, from the frequency checked at the first code
        code = round(chosen["code"] + (F_OUT - chosen["f_at_code"]) / chosen["kdco_hz_per_lsb"])
        return {"band": chosen["band"], "code": int(np.clip(code, 0, 2047)), "kdco": chosen["kdco_hz_per_lsb"],
                "fit": fit}

    def divider_delay():
        if "dac" in behavioural:
            return 400e-12
        case = divider.run_frequency(folder / "divider", header, cells, F_OUT / 1e6, [N_DIV // 2], vdd)
        if not case[N_DIV // 2]["ok"]:
            raise spice.SimulationError(f"divider miscounts at {F_OUT / 1e6:g} MHz: {case}")
        return case[N_DIV // 2]["fb_delay"]

    def trim():
        if detector_blocks:
            return {"offset_density": 0.5, "intp": vdd / 2, "intn": vdd / 2}
        return detector.trim(folder / "trim", header, cells, corner["name"])

    # the three preset benches are independent, so they run side by side
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(oscillator), pool.submit(divider_delay), pool.submit(trim)]
        presets = jobs[0].result()
        presets["divider_delay"] = jobs[1].result()
        presets["trim"] = jobs[2].result()
    presets["offset"] = int(round((2 * presets["trim"]["offset_density"] - 1) * 256))
    return presets


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--behavioural", default="", help="comma-separated blocks run as stand-ins (run A)")
    parser.add_argument("--runs", default="settling,slice")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES)
    parser.add_argument("--name", default="loop", help="run folder under build/run/CORNER")
    parser.add_argument("--presets", help="presets.json of an earlier run at the same corner, instead of the benches")
    arguments = parser.parse_args()

    from bench.cosim import build as cosim

    corner = spice.corner(arguments.corner)
    folder = spice.workdir(arguments.name, corner["name"])
    header = spice.header(folder, corner["name"])
    cells = spice.netlist(folder, CELLS)
    vdd = corner["vdd"]
    runs = arguments.runs.split(",")
    behavioural = [name for name in arguments.behavioural.split(",") if name]
    if behavioural == ["all"]:
        behavioural = BEHAVIOURAL

    clock = Usage()
    if arguments.presets:
        presets = json.loads(pathlib.Path(arguments.presets).read_text())
    else:
        presets = presets_at(folder, header, cells, corner, behavioural)
    print(f"preset_band = {presets['band']}")
    print(f"preset_code = {presets['code']}")
    print(f"kdco_khz = {presets['kdco'] / 1e3:.2f}")
    print(f"preset_offset = {presets['offset']}")
    print(f"presets_cpu_s = {clock.cpu_s():.1f}")
    (folder / "presets.json").write_text(json.dumps(presets, indent=1, default=float))

    logic = cosim.build(folder / "logic", presets["code"], presets["offset"])
    cosim_lines = cosim.xspice_lines(logic, clk="ref_clk", b="b", rst_n="logic_rst_n", vdd=vdd)
    cosim_lines += [f"x_{name} {name}_n {name} vddd 0 drvinv" for name in cosim.OUTPUTS]

    def simulate(run):
        cycles = arguments.cycles if run == "settling" else SLICE_CYCLES
        t_max = 100e-12 if run == "settling" else 1 / F_OUT / 200
        stand_ins = behavioural if run == "settling" else []
        run_folder = folder / run
        run_folder.mkdir(exist_ok=True)

        # a short run finds the first feedback edge after release and the reference's delay to the PFD
        probe = deck(run, presets, corner, header, cells, cosim_lines, stand_ins,
                     PROBE_EDGE, T_RELEASE + 1.2 * T_REF, t_max, single=True)
        spice.run(probe.replace("wrdata waves.txt", "wrdata probe.txt"), run_folder, "probe", usage)
        table = spice.read_table(run_folder / "probe.txt")
        first_fb = measure.crossings(table["time"], table["v(fb)"], vdd / 2)
        ref_clk = measure.crossings(table["time"], table["v(ref_clk)"], vdd / 2)
        if len(first_fb) == 0 or len(ref_clk) != 1:
            raise spice.SimulationError(f"{run}: {len(first_fb)} feedback and {len(ref_clk)} reference edges "
                                        "in the probe run")
        delay = ref_clk[0] - (PROBE_EDGE + REF_EDGE / 2)
        t_ref0 = first_fb[0] - PHASE_START - delay - REF_EDGE / 2

        text = deck(run, presets, corner, header, cells, cosim_lines, stand_ins,
                    t_ref0, t_ref0 + cycles * T_REF + 2e-9, t_max)
        cost = []
        spice.run(text, run_folder, "run", cost)
        usage.extend(cost)
        return spice.read_table(run_folder / "waves.txt"), cost[0][0]

    # the settling run and the slice need only the presets, so they run side by side
    usage = []
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = {run: pool.submit(simulate, run) for run in runs}
        results = {run: job.result() for run, job in jobs.items()}

    if "settling" in results:
        table, cpu = results["settling"]
        edges, errors, locked, codes, flags = loop_figures(table, vdd)
        held = measure.held_cycles(errors, LOCK_LIMIT, locked)
        np.savetxt(folder / "settling_cycles.txt", np.column_stack([edges, errors, codes, flags]),
                   header=f"{corner['name']} settling run: ref_edge_s phase_error_s dac_code lock")
        print(f"held_cycles = {held}")
        print(f"settling_lock_end = {int(locked)}")
        print(f"settling_error_end_ps = {errors[-1] * 1e12:.2f}")
        print(f"settling_cpu_s = {cpu:.1f}")

    if "slice" in results:
        table, cpu = results["slice"]
        edges, errors, locked, codes, flags = loop_figures(table, vdd)
        np.savetxt(folder / "slice_cycles.txt", np.column_stack([edges, errors, codes, flags]),
                   header=f"{corner['name']} slice run: ref_edge_s phase_error_s dac_code lock")
        time_axis = table["time"]
        dco_edges = measure.crossings(time_axis, table["v(xtop.dco_out)"], vdd / 2)
        fb_edges = measure.crossings(time_axis, table["v(fb)"], vdd / 2)
        counts = [int(np.sum((dco_edges > start) & (dco_edges <= stop))) for start, stop in zip(fb_edges, fb_edges[1:])]
        # the last whole reference cycles of the run
        first = edges[-SLICE_MEASURED - 1]
        stop = first + SLICE_MEASURED * T_REF
        clock = measure.crossings(time_axis, table["v(clk_out)"], vdd / 2)
        clock = clock[(clock >= first)][:SLICE_MEASURED * N_DIV]
        power = (measure.power_mw(time_axis, np.full_like(time_axis, vdd), -table["i(vdda)"], first, stop)
                 + measure.power_mw(time_axis, np.full_like(time_axis, vdd), -table["i(vddc)"], first, stop))
        print(f"slice_count_min = {min(counts)}")
        print(f"slice_count_max = {max(counts)}")
        print(f"slice_code_step = {int(codes[-1]) - presets['code']}")
        print(f"slice_error_first_ps = {errors[0] * 1e12:.2f}")
        print(f"slice_error_last_ps = {errors[-1] * 1e12:.2f}")
        print(f"tie_pp_ps = {measure.tie_pp(clock) * 1e12:.2f}")
        print(f"spur_dbc = {measure.spur_dbc(clock, F_OUT):.2f}")
        print(f"power_analog_mw = {power:.3f}")
        print(f"slice_cpu_s = {cpu:.1f}")
        steps_full = 76 * N_DIV * 50 + 64 * N_DIV * 200
        print(f"full_run_estimate_min = {cpu * steps_full / (SLICE_CYCLES * N_DIV * 200) / 60:.1f}")
    print(f"peak_memory_mb = {max(memory for _, memory in usage):.0f}")


if __name__ == "__main__":
    main()
