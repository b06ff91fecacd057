#!/usr/bin/env python3
import argparse
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import detector, measure, spice  # noqa: E402

SETTLE_CYCLES = 8          # at dt = 0 before the error, also where the skew is measured
SATURATE_CYCLES = 10
SATURATE_DT = 1e-9
AFTER_CYCLES = 20
EDGE = 100e-12


# MEASUREMENTS

def recovery_cycles(bits, first):
    """Cycles from `first` until the bit first differs from the one held in the cycle before it.

    bits[k] is the bit read just before rising reference edge k + 1, so it is the decision taken in
    cycle k. A run that never leaves the held value raises, because its count is unknown.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all(np.isin(bits, (0, 1))):
        raise measure.MeasurementError("bits must be a 1-D sequence of 0 and 1")
    if not 1 <= first < bits.size:
        raise measure.MeasurementError(f"first cycle {first} leaves no held bit before it in {bits.size} bits")
    held = bits[first - 1]
    changed = np.flatnonzero(bits[first:] != held)
    if changed.size == 0:
        raise measure.MeasurementError(f"the bit stays {held} to the end of the run")
    return int(changed[0])


def cycle_bits(t, ref, b, vdd):
    """Bit of each cycle, read just before the next rising reference edge."""
    edges = detector.reference_edges(t, ref, vdd)
    levels = np.interp(edges[1:] - detector.T_SAMPLE, t, b)
    if np.any((levels > 0.3 * vdd) & (levels < 0.7 * vdd)):
        raise measure.MeasurementError("b is between logic levels at a sampling point")
    return (levels > vdd / 2).astype(int)


# DECK

def fb_pwl():
    """fb source: dt = 0, then SATURATE_DT late for SATURATE_CYCLES, then dt = 0 again."""
    cycles = SETTLE_CYCLES + SATURATE_CYCLES + AFTER_CYCLES
    points = ["0 0"]
    for k in range(cycles + 1):
        late = SATURATE_DT if SETTLE_CYCLES <= k < SETTLE_CYCLES + SATURATE_CYCLES else 0.0
        rise = k * detector.T_REF + late
        fall = rise + detector.T_REF / 2
        for time, low, high in ((rise, 0, "{vdd}"), (fall, "{vdd}", 0)):
            points += [f"{{tdfb+{time:.6e}}} {low}", f"{{tdfb+{time + EDGE:.6e}}} {high}"]
    return "PWL(" + " ".join(points) + ")", cycles


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    args = parser.parse_args()

    vdd = spice.corner(args.corner)["vdd"]
    folder = spice.workdir("detector_recovery", args.corner)
    header = spice.header(folder, args.corner)
    cells = spice.netlist(folder, detector.CELLS)

    source, cycles = fb_pwl()
    plan = [("skew", 5, 0, None, "pins"), ("recovery", cycles, 0, 0.0, "pins")]
    spice.run(detector.circuit(header, cells, vdd, fb_source=source) + detector.control(plan, vdd),
              folder, "recovery")

    data = spice.read_table(folder / "recovery.dat")
    t = data["time"]
    bits = cycle_bits(t, data["v(ref)"], data["v(b)"], vdd)
    first = SETTLE_CYCLES + SATURATE_CYCLES
    vd = data["v(xdet.intp)"] - data["v(xdet.intn)"]
    edges = detector.reference_edges(t, data["v(ref)"], vdd)
    peak = float(np.interp(edges[first] - detector.T_SAMPLE, t, vd))
    if bits[first - 1] != 1:
        raise measure.MeasurementError("the late feedback did not hold b at 1")

    print(f"recovery_cycles = {recovery_cycles(bits, first)}")
    print(f"saturated_vd_mv = {peak * 1e3:.1f}")
    print("bit stream: " + "".join(str(bit) for bit in bits))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"recovery_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"detector_recovery: {error}", file=sys.stderr)
        sys.exit(1)
