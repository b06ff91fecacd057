#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import resource
import shlex
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import measure, spice  # noqa: E402
from model import trim as trim_window  # noqa: E402

CELLS = ["bias", "refrx", "pfd", "gm", "integ", "fbdac", "comp", "retime"]
CONTEXT = ["bias", "refrx"]   # the detector's surroundings on the bench, not part of the drawn block
T_REF = 20e-9
T_FIRST = 2e-9             # first reference edge at the source
T_SAMPLE = 1e-9            # integrator and bits are read this long before each rising reference edge
T_MAX_STEP = 2e-9          # few points fall between the edges
RELTOL = 1e-4              # the integrator sums every Newton error, so the default 1e-3 drifts by ps a cycle
TRTOL = 7                  # the default; a looser step control bends the transfer
SOLVER = "klu"             # loads and factors faster than Sparse 1.3; the figures move only by round-off
TRIM_CYCLES = trim_window.CYCLES   # the logic's settling cycles and its window
LONG_TRIM_CYCLES = 256     # the plain count that a long trim run adds, at design time only
TRIM_BYPASS = 1            # device bypass in the trim run only: a third less CPU, counts within one step
FB_SLIP = 0.005            # fb runs this much slower than the reference during the trim
TRIM_FB = ("free", "synchronous", "still")   # fb during the trim; the logic's is free
RUN_CYCLES = 24            # each later run starts from the integrator state that the run before it left
START_CYCLES = 6           # the short start run that stands in for the trim with --no-trim
RUN_DISCARD = 4
DT_STEP = 25e-12           # the slope runs sit this far either side of the centre
T_LSB = 52.5e-12           # nominal, only to find the centre
LEAK_VD = 0.16             # two LSB, the swing in lock
MIN_SPREAD = 0.2           # least spread of the cycle bit averages to fit the LSB step
SAME_SAMPLE_V = 10e-6      # one sample's integrator in two sessions; the slow corner's samples differ by 2.9 mV or more


# MEASUREMENTS

def reference_edges(t, ref, vdd, period=T_REF):
    edges = measure.crossings(t, ref, vdd / 2)
    if edges.size < 3:
        raise measure.MeasurementError(f"{edges.size} rising reference edges, need at least 3")
    measure._regular(edges, period, "reference edges")
    return edges


def modulator_density(t, ref, b, vd, vdd, discard, v_lsb=None, period=T_REF):
    """Bit density of the modulator over the cycles after the first `discard`.

    raw is the share of cycles whose bit, read just before the rising reference edge, is 1.
    corrected adds the change of the integrator over the window in LSB steps to the time average
    of the bit, which leaves the density that the modulator tends to, without the quantisation
    error of a finite count. The LSB step is fitted from the cycles unless v_lsb is given.
    """
    t, ref = measure._waveform(t, ref, "ref")
    _, b = measure._waveform(t, b, "b")
    _, vd = measure._waveform(t, vd, "vd")
    vdd = measure._positive(vdd, "vdd")
    edges = reference_edges(t, ref, vdd, period)
    marks = edges - T_SAMPLE
    marks = marks[(marks >= t[0]) & (marks <= t[-1])]
    if discard < 0 or marks.size - discard < 3:
        raise measure.MeasurementError(f"{marks.size} cycles with {discard} discarded leave fewer than 2")
    marks = marks[discard:]

    bits = np.interp(marks, t, b)
    if np.any((bits > 0.3 * vdd) & (bits < 0.7 * vdd)):
        raise measure.MeasurementError("b is between logic levels at a sampling point")
    raw = float(np.mean(bits[:-1] > vdd / 2))

    # time average of 2b - 1 over each cycle, trapezoids with the marks as knots
    x = 2 * b / vdd - 1
    knots = np.union1d(t[(t > marks[0]) & (t < marks[-1])], marks)
    values = np.interp(knots, t, x)
    area = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(knots))])
    cumulative = np.interp(marks, knots, area)
    spans = np.diff(marks)
    average = np.diff(cumulative) / spans

    levels = np.interp(marks, t, vd)
    steps = np.diff(levels)
    if v_lsb is None:
        if np.ptp(average) < MIN_SPREAD:
            raise measure.MeasurementError("the bits hardly change, so the LSB step can't be fitted")
        basis = np.column_stack([np.ones_like(average), -average])
        (_, v_lsb), *_ = np.linalg.lstsq(basis, steps, rcond=None)
    v_lsb = float(v_lsb)
    if not np.isfinite(v_lsb) or v_lsb <= 0:
        raise measure.MeasurementError(f"LSB step of {v_lsb:.4g} V: feedback of the wrong sign or none")
    mean_x = float(np.sum(average * spans) / np.sum(spans) + (levels[-1] - levels[0]) / (spans.size * v_lsb))
    return {"raw": raw, "corrected": (1 + mean_x) / 2, "v_lsb": v_lsb, "cycles": int(spans.size)}


def mean_skew(t, ref, fb, vdd, discard, period=T_REF):
    """Mean t_fb - t_ref at mid-rail over the cycles after the first `discard`."""
    t, ref = measure._waveform(t, ref, "ref")
    _, fb = measure._waveform(t, fb, "fb")
    ref_edges = reference_edges(t, ref, vdd, period)[discard:]
    fb_edges = measure.crossings(t, fb, vdd / 2)
    inside = fb_edges[(fb_edges > ref_edges[0] - period / 2) & (fb_edges <= ref_edges[-1] + period / 2)]
    return float(np.mean(measure.phase_errors(ref_edges, inside, period)))


def transfer_line(dt, density):
    """Least-squares line through (dt, density); returns t_lsb and the dt of density one half."""
    dt = measure._vector(dt, "dt", 2)
    density = measure._vector(density, "density", 2)
    if dt.size != density.size:
        raise measure.MeasurementError(f"{dt.size} dt values for {density.size} densities")
    if np.ptp(dt) <= 0:
        raise measure.MeasurementError("all dt values are equal")
    slope, offset = np.polyfit(dt, 2 * density - 1, 1)
    if slope <= 0:
        raise measure.MeasurementError(f"density falls as dt rises (slope {slope:.4g} per s)")
    return {"t_lsb": float(1 / slope), "dt_half": float(-offset / slope)}


def trim_bits(t, ref, b, vdd, skip, count, period=T_REF):
    """The bits of `count` reference cycles after the first `skip`, as the logic's trim takes them.

    The bit of each cycle is read just before the next rising reference edge. The first reading holds
    the state from before any decision and is never taken.
    """
    t, ref = measure._waveform(t, ref, "ref")
    _, b = measure._waveform(t, b, "b")
    vdd = measure._positive(vdd, "vdd")
    if skip < 0 or count < 1:
        raise measure.MeasurementError(f"skip {skip} and count {count}")
    marks = reference_edges(t, ref, vdd, period) - T_SAMPLE
    marks = marks[(marks >= t[0]) & (marks <= t[-1])][1 + skip:]
    if marks.size < count:
        raise measure.MeasurementError(f"{marks.size} cycles after the first {skip}, need {count}")
    levels = np.interp(marks[:count], t, b)
    if np.any((levels > 0.3 * vdd) & (levels < 0.7 * vdd)):
        raise measure.MeasurementError("b is between logic levels at a sampling point")
    return (levels > vdd / 2).astype(int)


def trimmed_offset(t, ref, b, vdd, period=T_REF):
    """o in 1/256 units, the triangle window over the cycles after the logic's settling cycles."""
    bits = trim_bits(t, ref, b, vdd, trim_window.SETTLE_CYCLES, trim_window.WINDOW_CYCLES, period)
    return trim_window.offset(bits)


def offset_count(t, ref, b, vdd, skip, count, period=T_REF):
    """Sum of 2b - 1 over `count` cycles after the first `skip`."""
    bits = trim_bits(t, ref, b, vdd, skip, count, period)
    return int(np.sum(2 * bits - 1))


def unheld_offset(bits):
    """o of the window's 32 bits as the logic rounds it, before it is held within ±trim_window.LIMIT."""
    try:
        return trim_window.measured_from_sum(trim_window.weighted_ones(bits))
    except ValueError as error:
        raise measure.MeasurementError(str(error)) from None


def longest_run(bits):
    """Most equal bits in a row."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise measure.MeasurementError(f"{bits.size} bits in {bits.ndim} dimensions, need a row of at least one")
    if not np.all((bits == 0) | (bits == 1)):
        raise measure.MeasurementError("bits other than 0 and 1")
    bounds = np.r_[0, np.flatnonzero(np.diff(bits)) + 1, bits.size]
    return int(np.max(np.diff(bounds)))


def check_same_sample(first, second):
    """Raises unless two sessions read the same trim bits, the same o and the same integrator in their trim runs.

    A second ngspice session draws the mismatch again from the header's seed, so it sees the sample of the
    first only if this holds. Bits and o alone don't tell samples apart near o = 0, where two of the slow
    corner's ten give the same 38 bits, so the integrator's levels at the readings must agree as well.
    """
    bits = [np.asarray(session["bits"]) for session in (first, second)]
    levels = [np.asarray(session["levels"], dtype=float) for session in (first, second)]
    if bits[0].size == 0 or bits[0].shape != bits[1].shape or levels[0].shape != bits[0].shape \
            or levels[1].shape != bits[1].shape:
        raise measure.MeasurementError(f"trim runs of {bits[0].size} and {bits[1].size} bits, "
                                       f"{levels[0].size} and {levels[1].size} levels")
    differing = np.flatnonzero(bits[0] != bits[1])
    if differing.size:
        raise measure.MeasurementError(f"the sessions' trim bits differ in {differing.size} cycles, the first "
                                       f"cycle {differing[0]}, so the second session drew another sample")
    if first["offset"] != second["offset"]:
        raise measure.MeasurementError(f"o of {first['offset']} and {second['offset']} in the two sessions")
    gap = np.max(np.abs(levels[0] - levels[1]))
    if not gap <= SAME_SAMPLE_V:
        raise measure.MeasurementError(f"the sessions' integrators differ by {gap * 1e6:.4g} uV at a trim reading, "
                                       "so the second session drew another sample")


def settling_error(t_lsb, dt, density, offset):
    """dt at which the loop settles when it holds the mean of 2b - 1 at the trimmed offset.

    The reading (dt, density) should lie near the answer, so that t_lsb only scales a small correction.
    """
    if not np.isfinite(t_lsb) or t_lsb <= 0:
        raise measure.MeasurementError(f"t_lsb of {t_lsb:.4g} s")
    if not 0 <= density <= 1:
        raise measure.MeasurementError(f"density {density:.4g} is outside 0 to 1")
    if not -1 <= offset <= 1:
        raise measure.MeasurementError(f"offset {offset:.4g} is outside -1 to 1")
    return dt + (offset - (2 * density - 1)) * t_lsb


def placing_delay(delays, skews, target):
    """The delay of fb's source that gives the skew `target`, on the line through the two runs whose skews lie
    nearest to it."""
    delays = measure._vector(delays, "delays", 2)
    skews = measure._vector(skews, "skews", 2)
    if delays.size != skews.size:
        raise measure.MeasurementError(f"{delays.size} delays for {skews.size} skews")
    if not np.isfinite(target):
        raise measure.MeasurementError(f"target skew of {target}")
    nearest = np.argsort(np.abs(skews - target), kind="stable")[:2]
    (first, second), (first_skew, second_skew) = delays[nearest], skews[nearest]
    if first == second:
        raise measure.MeasurementError("the two runs nearest the target have the same delay")
    slope = (second_skew - first_skew) / (second - first)
    if not slope > 0:
        raise measure.MeasurementError(f"the skew moves {slope:.3g} ps a ps of delay")
    return float(first + (target - first_skew) / slope)


def larger_magnitude(first, second):
    values = np.array([first, second], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"leakage of {first} and {second} A")
    return float(np.max(np.abs(values)))


# DECK

VECTORS = "v(ref) v(fb) v(b) v(xdet.intp) v(xdet.intn) v(xdet.cmfb)"


def circuit(header, cells, vdd, fb_source=None):
    """Detector with its bias, the reference through the receiver and fb through a divider output stage.

    fb_source replaces the feedback clock's source; its edges must follow the parameter tdfb.
    """
    fb_source = fb_source or "PULSE(0 {vdd * fbrun} {tdfb} 100p 100p {tfb / 2 - 100p} {tfb})"
    return f"""* detector bench
.include {header}
.include {cells}
.include {ROOT / 'analog' / 'detector.spice'}
.options method=trap reltol={RELTOL} trtol={TRTOL} {SOLVER}
.param tdfb={T_FIRST} tfb={T_REF} fbrun=1 calv=0 r1v=0 r0v=0 icp={vdd / 2} icn={vdd / 2}

.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bench_inv

* SUPPLY AND BIAS
vdd vdd 0 {{vdd}}
xbias 0 nbias pbias nbias_dco nbias_dac vdd 0 0 bias
cdco nbias_dco 0 1p
cdac nbias_dac 0 3p

* REFERENCE, 50 OHM AND 1 PF PAD
vref refsrc 0 PULSE(0 {{vdd}} {T_FIRST} 100p 100p {T_REF / 2 - 100e-12} {T_REF})
rsource refsrc pad 50
cpad pad 0 1p
xrx pad ref vdd 0 refrx
cwref ref 0 20f
xlogic ref refload vdd 0 bench_inv

* FEEDBACK, THE DIVIDER'S OUTPUT STAGE
vfb fbsrc 0 {fb_source}
xfbin fbsrc fbmid vdd 0 bench_inv
xfbp1 fbo1 fbmid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfbn1 fbo1 fbmid 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbp2 fbo2 fbo1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
xfbn2 fbo2 fbo1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xfbp3 fb fbo2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xfbn3 fb fbo2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwfb fb 0 25f

* STATIC CONTROLS BEHIND 50 OHM
vcal calsrc 0 {{calv * vdd}}
vhold holdsrc 0 0
vr1 r1src 0 {{r1v * vdd}}
vr0 r0src 0 {{r0v * vdd}}
rcal calsrc cal 50
rhold holdsrc hold 50
rr1 r1src r1 50
rr0 r0src r0 50

* DETECTOR AND ITS LOAD
xdet ref fb cal hold r1 r0 b bb nbias pbias vdd 0 detector
cwb b 0 10f
xbit b bload vdd 0 bench_inv
.ic v(xdet.intp)={{icp}} v(xdet.intn)={{icn}}

* SAVED, ONLY WHAT THE RUNS READ
.save {VECTORS}
"""


def control(runs, vdd, max_step=T_MAX_STEP, trim_fb="free"):
    """One .control section for a list of runs (name, cycles, cal, dt, anchor).

    A run with cal set has fb running FB_SLIP slower than the reference, free of it as during band search
    (trim_fb "free"), or at the reference's period ("synchronous"), or held low ("still"), and device
    bypass, which moved 3 of CI's 33 counts by one step. The other runs keep bypass off, because
    there it moves t_lsb by about 1 ps (doc/failures/detector.md). The first run keeps the sources' own
    delays and measures the skew of fb against ref at the pins. Every later run puts fb at dt from the pins'
    zero, or from the centre when anchor is "centre", and starts from the integrator state that the run
    before it left, read just before a rising reference edge. The centre is the dt at which the last run
    anchored at the pins would give a density of one half with t_lsb at its nominal value (a cal run reads
    dt = 0). Skew and centre are kept as variables, because a vector lives only in the plot of its own run.
    Each later run prints the delay of fb's source, which the hold is placed by.
    """
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set centre = 0"]
    if trim_fb not in TRIM_FB:
        raise ValueError(f"trim_fb {trim_fb!r}, not one of {', '.join(TRIM_FB)}")
    if trim_fb == "still" and runs and runs[0][2]:
        raise ValueError("fb held still in the first run leaves no edge to measure the skew from")
    for index, (name, cycles, cal, dt, anchor) in enumerate(runs):
        period = T_REF * (1 + FB_SLIP) if cal and trim_fb == "free" else T_REF
        if index:
            base = "$fb_zero + $centre" if anchor == "centre" else "$fb_zero"
            lines += [f"let delay_{name} = {base} + {dt or 0.0:.6e}", f"print delay_{name}",
                      f"alterparam tdfb=$&delay_{name}"]
        if trim_fb == "still":
            lines += [f"alterparam fbrun={0 if cal else 1}"]
        lines += [f"alterparam calv={cal}", f"alterparam tfb={period:.6e}", "reset",
                  f"option bypass={TRIM_BYPASS if cal else 0}"]
        stop = T_FIRST + cycles * T_REF + 1.5e-9
        lines += [f"tran 10p {stop:.6e} 0 {max_step:.3e}", f"wrdata {name}.dat {VECTORS}"]
        if index == 0:
            lines += [f"meas tran skew_ref WHEN v(ref)={vdd / 2} RISE=4",
                      f"meas tran skew_fb WHEN v(fb)={vdd / 2} RISE=4",
                      f"let fb_zero = {T_FIRST} - (skew_fb - skew_ref - {3 * (period - T_REF):.6e})",
                      "set fb_zero = $&fb_zero"]
        if anchor == "pins":
            begin = T_FIRST + min(RUN_DISCARD, cycles - 1) * T_REF
            reading = 0.0 if cal or dt is None else dt
            lines += [f"meas tran bits_{name} AVG v(b) FROM={begin:.6e} TO={stop:.6e}",
                      f"let centre = {reading:.6e} - (bits_{name} / {vdd} - 0.5) * 2 * {T_LSB:.3e}",
                      "set centre = $&centre"]
        if index < len(runs) - 1:
            mark = T_FIRST + cycles * T_REF - T_SAMPLE
            lines += [f"meas tran icp_{name} FIND v(xdet.intp) AT={mark:.6e}",
                      f"meas tran icn_{name} FIND v(xdet.intn) AT={mark:.6e}",
                      f"alterparam icp=$&icp_{name}",
                      f"alterparam icn=$&icn_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leak_deck(header, cells, vdd):
    """The integrator alone, held at vdd/2 plus and minus half of LEAK_VD."""
    return f"""* clamp leakage
.include {header}
.include {cells}
.param vd={LEAK_VD}
vdd vdd 0 {{vdd}}
vp intp 0 {{vdd / 2 + vd / 2}}
vn intn 0 {{vdd / 2 - vd / 2}}
xint intp intn cmfb vdd 0 integ
.control
set num_threads=1
op
let leak_pos = -i(vp)
print leak_pos
alterparam vd=-{LEAK_VD}
reset
op
let leak_neg = i(vp)
print leak_neg
.endc
.end
"""


# RUN

def read_run(path, vdd, discard):
    data = spice.read_table(path)
    t = data["time"]
    vd = data["v(xdet.intp)"] - data["v(xdet.intn)"]
    result = modulator_density(t, data["v(ref)"], data["v(b)"], vd, vdd, discard)
    result["skew"] = mean_skew(t, data["v(ref)"], data["v(fb)"], vdd, discard)
    return result, data


def end_state(data, vdd):
    """Integrator and cmfb at the last rising reference edge of a run."""
    t = data["time"]
    edge = reference_edges(t, data["v(ref)"], vdd)[-1]
    return {key: float(np.interp(edge, t, data[f"v(xdet.{key})"])) for key in ("intp", "intn", "cmfb")}


def trim_plan(trim_fb="free", long=False):
    """The trim run, behind a short start run that measures the skew when fb is held still in it.

    A long trim run goes on for LONG_TRIM_CYCLES after the settling cycles, so that one bit stream gives
    both the logic's window and a plain count to judge it by.
    """
    start = [("start", START_CYCLES, 0, None, "pins")] if trim_fb == "still" else []
    cycles = trim_window.SETTLE_CYCLES + LONG_TRIM_CYCLES if long else TRIM_CYCLES
    return start + [("trim", cycles, 1, None, "pins")]


def read_trim(folder, vdd, long=False):
    """o of the logic's window, and with long the count of 2b - 1 over LONG_TRIM_CYCLES as well."""
    data = spice.read_table(pathlib.Path(folder) / "trim.dat")
    t, ref, b = data["time"], data["v(ref)"], data["v(b)"]
    result = {"offset": trimmed_offset(t, ref, b, vdd)}
    if long:
        result["count"] = offset_count(t, ref, b, vdd, trim_window.SETTLE_CYCLES, LONG_TRIM_CYCLES)
    return result, data


def trim(folder, header, netlist, corner_name=None):
    """Offset trim alone, as the logic takes it; o in 1/256 units and the end state for the lock run."""
    folder = pathlib.Path(folder)
    vdd = spice.corner(corner_name)["vdd"]
    spice.run(circuit(header, netlist, vdd) + control(trim_plan(), vdd), folder, "trim")
    result, data = read_trim(folder, vdd)
    state = end_state(data, vdd)
    return {"offset": result["offset"], "offset_density": trim_window.density(result["offset"]), **state}


# HOLD AT THE TRIMMED EQUILIBRIUM

def trim_record(folder, vdd, cycles):
    """Every bit of a session's trim run, the integrator where each is read, and o."""
    data = spice.read_table(pathlib.Path(folder) / "trim.dat")
    t, ref, b = data["time"], data["v(ref)"], data["v(b)"]
    bits = trim_bits(t, ref, b, vdd, 0, cycles)
    marks = reference_edges(t, ref, vdd) - T_SAMPLE
    marks = marks[(marks >= t[0]) & (marks <= t[-1])][1:1 + cycles]
    levels = np.interp(marks, t, data["v(xdet.intp)"] - data["v(xdet.intn)"])
    return {"bits": bits, "levels": levels, "offset": trimmed_offset(t, ref, b, vdd)}, data


def header_seed(text):
    """The mismatch seed of a model header, or None where the header draws no mismatch."""
    switch = re.findall(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", text)
    if not switch or switch[-1] == "0":
        return None
    seeds = re.findall(r"(?im)^\.options?\b.*\bseed\s*=\s*(\d+)", text)
    if len(seeds) != 1:
        raise measure.MeasurementError(f"a header that draws mismatch with {len(seeds)} seeds")
    return int(seeds[0])


def source_commit():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    head = git("rev-parse", "HEAD")
    return f"{head} with uncommitted changes" if git("status", "--porcelain") else head


def command_line():
    """This run's command from the project's root, with the settings that pick its corner, sample and cells.

    The paths stay as given, since ngspice reads them from the run folder.
    """
    names = sorted(name for name in os.environ if name.startswith("SIGNOFF_")) + ["SPICE_USERINIT_DIR"]
    settings = [f"{name}={shlex.quote(os.environ[name])}" for name in names if os.environ.get(name)]
    return " ".join(settings + ["python3", "bench/detector.py", *map(shlex.quote, sys.argv[1:])])


def hold(deck, plan, folder, vdd, cycles, delay, first, max_step, trim_fb):
    """The hold run of `cycles` with fb at `delay` from the pins' zero, behind a replay of the first session's runs.

    first holds the first session's trim record and LSB step. Returns the hold's bits, its mean skew and its
    density corrected by the integrator's change, and the second session's trim bits and o.
    """
    second = folder / "hold"
    second.mkdir(exist_ok=True)
    spice.run(deck + control(plan + [("hold", cycles, 0, delay, "pins")], vdd, max_step, trim_fb), second, "detector")

    trim_cycles = next(count for name, count, *_ in plan if name == "trim")
    replayed, _ = trim_record(second, vdd, trim_cycles)
    check_same_sample(first["trim"], replayed)

    data = spice.read_table(second / "hold.dat")
    t, ref, b = data["time"], data["v(ref)"], data["v(b)"]
    bits = trim_bits(t, ref, b, vdd, 0, cycles)
    vd = data["v(xdet.intp)"] - data["v(xdet.intn)"]
    return {"bits": bits, "trim_bits": replayed["bits"], "offset": replayed["offset"],
            "dt": mean_skew(t, ref, data["v(fb)"], vdd, RUN_DISCARD),
            "corrected": modulator_density(t, ref, b, vd, vdd, RUN_DISCARD, first["v_lsb"])["corrected"]}


def write_hold_record(path, header, entry, figures, bits):
    header_text = pathlib.Path(header).read_text()
    seed = header_seed(header_text)
    told = os.environ.get("SIGNOFF_SEED")
    if told and seed != int(told):
        raise measure.MeasurementError(f"SIGNOFF_SEED is {told} and the header's seed {seed}")
    shown = pathlib.Path(header).resolve()
    if shown.is_relative_to(ROOT):
        shown = shown.relative_to(ROOT)
    lines = ["# Generated by bench/detector.py --hold. Regenerate it rather than edit it.",
             f"# command = {command_line()}",
             f"# header = {shown}, which begins {header_text.splitlines()[0].strip()!r}",
             f"# corner = {entry['name']}",
             f"# sample_seed = {seed if seed is not None else 'none, no mismatch'}",
             f"# commit = {source_commit()}"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    lines += ["# BITS",
              "# One a reference cycle of the hold, first cycle first, each read 1 ns before the next rising",
              "# reference edge as the logic reads b.",
              "".join(str(bit) for bit in bits)]
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--step-scale", type=float, default=1.0,
                        help="scales the largest step, and the step control by its cube, for the step study")
    parser.add_argument("--no-trim", action="store_true",
                        help="the transfer line alone, after a short start run in place of the trim")
    parser.add_argument("--trim-fb", choices=TRIM_FB, default="free",
                        help="fb during the trim: free as in band search, at the reference's period, or held low")
    parser.add_argument("--long-trim", action="store_true",
                        help=f"a trim run of {LONG_TRIM_CYCLES} cycles after the settling cycles, which also prints "
                             "the plain count of that run, for design")
    parser.add_argument("--context-schematics", action="store_true",
                        help="the bias and the receiver from analog/, where the netlist holds only the detector's cells")
    parser.add_argument("--hold", type=int, metavar="CYCLES",
                        help="a second session that replays the runs and then holds fb at the trimmed equilibrium "
                             "for CYCLES cycles, and writes its bits, for design")
    parser.add_argument("--hold-file", type=pathlib.Path,
                        help="where --hold writes its record, by default hold_bits.txt in the run folder")
    args = parser.parse_args()
    if args.hold is not None and (args.hold < 1 or args.no_trim):
        parser.error("--hold needs at least one cycle and the trim")
    if args.hold_file and args.hold is None:
        parser.error("--hold-file needs --hold")

    entry = spice.corner(args.corner)
    vdd = entry["vdd"]
    folder = spice.workdir("detector", args.corner)
    header = spice.header(folder, args.corner)
    if args.context_schematics:
        own = spice.netlist(folder, [cell for cell in CELLS if cell not in CONTEXT])
        cells = folder / "cells_with_context.spice"
        cells.write_text(own.read_text() + "\n" + "".join((ROOT / "analog" / f"{cell}.spice").read_text() + "\n"
                                                          for cell in CONTEXT))
    else:
        cells = spice.netlist(folder, CELLS)

    # trapezoidal error goes as the cube of the step
    deck = circuit(header, cells, vdd)
    if args.step_scale != 1.0:
        deck = deck.replace(f"trtol={TRTOL}", f"trtol={TRTOL * args.step_scale ** 3:.6g}")

    # one session, so every run sees the same mismatch sample
    # A trimmed loop settles near dt = 0 at the pins, so the zero run reads the static error where it is,
    # and the line through the three runs only scales what is left.
    runs = [("zero", 0.0, "pins"), ("late", DT_STEP, "centre"), ("early", -DT_STEP, "centre")]
    first = [("start", START_CYCLES, 0, None, "pins")] if args.no_trim else trim_plan(args.trim_fb, args.long_trim)
    plan = first + [(name, RUN_CYCLES, 0, dt, anchor) for name, dt, anchor in runs]
    printed = spice.run(deck + control(plan, vdd, T_MAX_STEP * args.step_scale, args.trim_fb), folder, "detector")

    results = {name: read_run(folder / f"{name}.dat", vdd, RUN_DISCARD)[0] for name, _, _ in runs}
    line = transfer_line([results[name]["skew"] for name, _, _ in runs],
                         [results[name]["corrected"] for name, _, _ in runs])
    print(f"t_lsb_ps = {line['t_lsb'] * 1e12:.2f}")
    print(f"untrimmed_error_ps = {line['dt_half'] * 1e12:.2f}")
    if not args.no_trim:
        found, _ = read_trim(folder, vdd, args.long_trim)
        zero = results["zero"]

        # offset_count is the logic's o, in 1/256 units
        offset = found["offset"]
        static = settling_error(line["t_lsb"], zero["skew"], zero["corrected"], 2 * trim_window.density(offset) - 1)
        print(f"offset_count = {offset}")
        print(f"static_error_ps = {static * 1e12:.2f}")
        if args.long_trim:
            count = found["count"]
            plain = settling_error(line["t_lsb"], zero["skew"], zero["corrected"], count / LONG_TRIM_CYCLES)
            print(f"long_count = {count}")
            print(f"long_static_error_ps = {plain * 1e12:.2f}")
            print(f"window_against_count_ps = {line['t_lsb'] * (offset - count) / 256 * 1e12:.2f}")
    v_lsb = float(np.mean([results[name]["v_lsb"] for name, _, _ in runs]))
    print(f"lsb_step_mv = {v_lsb * 1e3:.1f}")
    for name, _, _ in runs:
        print(f"density_{name} = {results[name]['corrected']:.4f}")
        print(f"dt_{name}_ps = {results[name]['skew'] * 1e12:.2f}")

    # HOLD
    # The equilibrium is known only once Python has read the runs, so a second session of the same deck replays
    # them and then holds fb there. Its trim run must match the first session's, or it drew another sample.
    if args.hold:
        trim_cycles = next(count for name, count, *_ in plan if name == "trim")
        record, data = trim_record(folder, vdd, trim_cycles)
        window = record["bits"][trim_window.SETTLE_CYCLES:trim_window.CYCLES]
        t, ref, b = data["time"], data["v(ref)"], data["v(b)"]
        vd = data["v(xdet.intp)"] - data["v(xdet.intn)"]

        # The window's bits hardly change at a large offset, so the runs' LSB step stands in for a fit.
        trim_density = modulator_density(t, ref, b, vd, vdd, 1 + trim_window.SETTLE_CYCLES, v_lsb)["corrected"]

        # The skew at the pins sits 8 to 9 ps from the delay of fb's source at the slow corner, and near zero it
        # moves only about 0.9 ps a ps of delay, so the hold is placed on the runs' own delays and skews.
        missing = [name for name, _, _ in runs if f"delay_{name}" not in printed]
        if missing:
            raise spice.SimulationError(f"the session printed no delay for {', '.join(missing)}")
        delays = [printed[f"delay_{name}"] - printed["delay_zero"] for name, _, _ in runs]
        delay = placing_delay(delays, [results[name]["skew"] for name, _, _ in runs], static)

        first = {"trim": record, "v_lsb": v_lsb}
        held = hold(deck, plan, folder, vdd, args.hold, delay, first, T_MAX_STEP * args.step_scale, args.trim_fb)
        replayed = {name: read_run(folder / "hold" / f"{name}.dat", vdd, RUN_DISCARD)[0] for name, _, _ in runs}
        replayed_line = transfer_line([replayed[name]["skew"] for name, _, _ in runs],
                                      [replayed[name]["corrected"] for name, _, _ in runs])
        replayed_static = settling_error(replayed_line["t_lsb"], replayed["zero"]["skew"],
                                         replayed["zero"]["corrected"], 2 * trim_window.density(offset) - 1)

        bits = held["bits"]
        figures = {"t_lsb_ps": f"{line['t_lsb'] * 1e12:.2f}",
                   "untrimmed_error_ps": f"{line['dt_half'] * 1e12:.2f}",
                   "offset_count": offset,
                   "offset_unheld": unheld_offset(window),
                   "density_trim": f"{trim_density:.4f}",
                   "equilibrium_density": f"{trim_window.density(offset):.4f}",
                   "static_error_ps": f"{static * 1e12:.2f}",
                   "second_session_offset_count": held["offset"],
                   "second_session_t_lsb_ps": f"{replayed_line['t_lsb'] * 1e12:.2f}",
                   "second_session_static_error_ps": f"{replayed_static * 1e12:.2f}",
                   "hold_cycles": args.hold,
                   "hold_dt_ps": f"{held['dt'] * 1e12:.2f}",
                   "hold_density": f"{np.mean(bits):.4f}",
                   "hold_density_corrected": f"{held['corrected']:.4f}",
                   "hold_longest_run": longest_run(bits)}
        for name, value in figures.items():
            if name not in ("t_lsb_ps", "untrimmed_error_ps", "offset_count", "static_error_ps"):
                print(f"{name} = {value}")
        print("trim bits " + "".join(str(bit) for bit in record["bits"]))
        print("second session trim bits " + "".join(str(bit) for bit in held["trim_bits"]))
        print("hold bits " + "".join(str(bit) for bit in bits))
        write_hold_record(args.hold_file or folder / "hold_bits.txt", header, entry, figures, bits)

    # clamp leakage, a separate operating point
    leak = spice.run(leak_deck(header, cells, vdd), folder, "leak")
    if "leak_pos" not in leak or "leak_neg" not in leak:
        raise spice.SimulationError("the leakage run printed no current")
    print(f"clamp_leak_na = {larger_magnitude(leak['leak_pos'], leak['leak_neg']) * 1e9:.3f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"detector_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        # With DETECTOR_SLOTS, a folder of lock files, at most one run a core among every bench that shares it
        # runs at once; the others wait without loading the machine.
        with spice.Slots(None, os.environ.get("DETECTOR_SLOTS")):
            main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"detector: {error}", file=sys.stderr)
        sys.exit(1)
