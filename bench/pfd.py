#!/usr/bin/env python3
import argparse
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import measure, spice  # noqa: E402

T_REF = 20e-9
T_EDGE = 2e-9                  # first reference edge
T_MEASURED = T_EDGE + T_REF    # the edge whose pulses are measured
DT_SWEEP = [-200e-12, -50e-12, 0.0, 50e-12, 200e-12]
DT_CAL = 200e-12               # fb late while cal is high, which the mux must hide
DT_HOLD = -300e-12             # first fb edge after release, early
T_HOLD_FALL = T_EDGE + 1e-9    # hold falls while ref is still high after an edge it held off
LOAD = 13e-15                  # gm switch gate and wire on each output
T_STOP = T_MEASURED + 1.6e-9   # the measured pulses end within 1.5 ns of their edge
T_STEP = 7e-12                 # 0.2 % on the reset pulse against the 5 ps step it replaced


# MEASUREMENTS

def edge_time(t, v, level, start, stop, rising=True):
    """The single crossing of level in [start, stop]; none or several is an error."""
    times = measure.crossings(t, v, level, rising)
    inside = times[(times >= start) & (times <= stop)]
    if inside.size != 1:
        kind = "rising" if rising else "falling"
        raise measure.MeasurementError(f"{inside.size} {kind} crossings of {level:.3g} V "
                                       f"between {start:.6g} and {stop:.6g} s, need one")
    return float(inside[0])


def pulse_width(t, v, level, start, stop):
    """Width of the single high pulse that rises and falls in [start, stop]."""
    rise = edge_time(t, v, level, start, stop, rising=True)
    fall = edge_time(t, v, level, start, stop, rising=False)
    if fall <= rise:
        raise measure.MeasurementError(f"pulse falls at {fall:.6g} s before it rises at {rise:.6g} s")
    return fall - rise


def tracking_error(dt, difference):
    """Worst |(width of up - width of dn) - dt| over the sweep, with its sign."""
    if len(dt) != len(difference) or not dt:
        raise measure.MeasurementError(f"{len(dt)} dt values for {len(difference)} width differences")
    errors = [d - x for x, d in zip(dt, difference)]
    return max(errors, key=abs)


# DECK

def copy(name, fb_delay, cal, hold):
    """One PFD with its own input chains and loads, so every copy sees the same drive."""
    return f"""
* {name}
vfb_{name} fbsrc_{name} 0 PULSE(0 {{vdd}} {fb_delay:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})
xrefa_{name} refsrc refmid_{name} vdd 0 bench_inv
xrefb_{name} refmid_{name} ref_{name} vdd 0 bench_inv
xfba_{name} fbsrc_{name} fbmid_{name} vdd 0 bench_inv
xfbb_{name} fbmid_{name} fb_{name} vdd 0 bench_inv
xcal_{name} {cal} cal_{name} vdd 0 bench_inv
xhold_{name} {hold} hold_{name} vdd 0 bench_inv
xpfd_{name} ref_{name} fb_{name} cal_{name} hold_{name} up_{name} upb_{name} dn_{name} dnb_{name} vdd 0 pfd
cup_{name} up_{name} 0 {LOAD}
cupb_{name} upb_{name} 0 {LOAD}
cdn_{name} dn_{name} 0 {LOAD}
cdnb_{name} dnb_{name} 0 {LOAD}
"""


def case_names():
    return [f"dt{index}" for index in range(len(DT_SWEEP))] + ["cal", "hold"]


def deck(header, cells, table):
    parts = [f"* pfd testbench\n.include {header}\n.include {cells}\n",
             """
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bench_inv

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vref refsrc 0 PULSE(0 {vdd} """ + f"{T_EDGE:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})\n",
             # the hold input is an inverter fed by a falling step, so hold itself falls late
             f"vholdsrc holdsrc 0 PWL(0 0 {T_HOLD_FALL:.6e} 0 {T_HOLD_FALL + 100e-12:.6e} {{vdd}})\n"]
    for name, dt in zip(case_names(), DT_SWEEP):
        parts.append(copy(name, T_EDGE + dt, "high", "high"))
    parts.append(copy("cal", T_EDGE + DT_CAL, "low", "high"))
    parts.append(copy("hold", T_MEASURED + DT_HOLD, "high", "holdsrc"))
    vectors = []
    for name in case_names():
        vectors += [f"v(ref_{name})", f"v(fb_{name})", f"v(up_{name})", f"v(dn_{name})"]
    parts.append(f"""
.options method=trap klu
.control
set num_threads=1
tran {T_STEP:.3e} {T_STOP:.6e} 0 {T_STEP:.3e}
set wr_singlescale
set wr_vecnames
wrdata {table} {' '.join(vectors)}
.endc
.end
""")
    return "".join(parts)


# RUN

def widths(data, name, vdd, reference):
    t = data["time"]
    start, stop = reference - 1e-9, reference + 1.5e-9
    level = vdd / 2
    ref = edge_time(t, data[f"v(ref_{name})"], level, start, stop)
    fb = edge_time(t, data[f"v(fb_{name})"], level, start, stop)
    up = pulse_width(t, data[f"v(up_{name})"], level, start, stop)
    dn = pulse_width(t, data[f"v(dn_{name})"], level, start, stop)
    return fb - ref, up, dn


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    args = parser.parse_args()

    entry = spice.corner(args.corner)
    folder = spice.workdir("pfd", args.corner)
    header = spice.header(folder, args.corner)
    cells = spice.netlist(folder, ["pfd"])
    table = folder / "pfd.dat"
    spice.run(deck(header, cells, table.name), folder, "pfd")
    data = spice.read_table(table)
    vdd = entry["vdd"]

    # dt sweep, measured edges at the pins
    dt_pins, differences = [], []
    for name in case_names()[:len(DT_SWEEP)]:
        dt, up, dn = widths(data, name, vdd, T_MEASURED)
        dt_pins.append(dt)
        differences.append(up - dn)
        if name == "dt2":
            reset_up, reset_dn = up, dn
    for dt, difference in zip(DT_SWEEP, differences):
        tag = f"{dt * 1e12:+.0f}".replace("+0", "0").replace("+", "p").replace("-", "m")
        print(f"pfd_diff_{tag}_ps = {difference * 1e12:.2f}")
    print(f"pfd_track_error_ps = {tracking_error(dt_pins, differences) * 1e12:.2f}")
    print(f"pfd_reset_up_ps = {reset_up * 1e12:.1f}")
    print(f"pfd_reset_dn_ps = {reset_dn * 1e12:.1f}")
    print(f"pfd_reset_ps = {min(reset_up, reset_dn) * 1e12:.1f}")

    # calibration: fb ignored, both sides take ref
    _, up, dn = widths(data, "cal", vdd, T_MEASURED)
    print(f"pfd_cal_mismatch_ps = {(up - dn) * 1e12:.2f}")

    # hold release: the edge held off must not leave UP set
    dt, up, dn = widths(data, "hold", vdd, T_MEASURED)
    print(f"pfd_hold_dt_ps = {dt * 1e12:.1f}")
    print(f"pfd_hold_diff_ps = {(up - dn) * 1e12:.1f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"pfd_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        sys.exit(1)
