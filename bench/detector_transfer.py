#!/usr/bin/env python3
import argparse
import csv
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import detector, measure, spice  # noqa: E402

DT_FIRST = -60e-12
DT_LAST = 60e-12
DT_STEP = 2e-12
CYCLES = 128
DISCARD = 16
LINEAR = 0.8               # |2 density - 1| up to which a point counts as inside the range
FLAT = 0.25                # a step that moves the density by less than this share of the line's is flat
RESULTS = ROOT / "doc" / "results"


# MEASUREMENTS

def summary(dt, density):
    """Line through the points inside the range, its largest deviation and the widest flat stretch.

    The deviation is in time: how far each point's dt lies from the dt at which the line gives its
    density. A dead zone is a run of adjacent steps inside the range over each of which the density
    moves by less than FLAT of what the line predicts; its width is the dt that the run spans.
    """
    dt = measure._vector(dt, "dt", 3)
    density = measure._vector(density, "density", 3)
    if dt.size != density.size:
        raise measure.MeasurementError(f"{dt.size} dt values for {density.size} densities")
    order = np.argsort(dt)
    dt, density = dt[order], density[order]
    if np.any(np.diff(dt) <= 0):
        raise measure.MeasurementError("dt values repeat")

    inside = np.abs(2 * density - 1) <= LINEAR
    if np.count_nonzero(inside) < 3:
        raise measure.MeasurementError(f"{np.count_nonzero(inside)} points inside the range, need 3")
    line = detector.transfer_line(dt[inside], density[inside])
    deviation = (2 * density[inside] - 1) * line["t_lsb"] + line["dt_half"] - dt[inside]
    worst = float(deviation[np.argmax(np.abs(deviation))])

    expected = np.diff(dt) / (2 * line["t_lsb"])
    flat = (np.abs(np.diff(density)) < FLAT * expected) & inside[:-1] & inside[1:]
    widest, run = 0.0, 0.0
    for step, is_flat in zip(np.diff(dt), flat):
        run = run + step if is_flat else 0.0
        widest = max(widest, run)
    return {"t_lsb": line["t_lsb"], "dt_half": line["dt_half"], "deviation": worst, "dead_zone": widest}


# RUN

def write_summary(found, args, points):
    text = f"""# Detector transfer

Bit density against dt at the detector pins, from {DT_FIRST * 1e12:.0f} to {DT_LAST * 1e12:.0f} ps in {DT_STEP * 1e12:.0f} ps steps
({points} points), written by bench/detector_transfer.py at the {args.corner} corner. Each point ran {args.cycles}
reference cycles and left out the first {args.discard}, starting from the integrator state of the point before
it. The density is the corrected one (the bit count plus the integrator's change in LSB steps), and
detector_transfer.csv also has the raw count.

| Figure | Value |
|---|---|
| t_lsb of the fitted line | {found['t_lsb'] * 1e12:.2f} ps |
| dt at density one half | {found['dt_half'] * 1e12:.2f} ps |
| largest deviation from the line, inside the range | {found['deviation'] * 1e12:.2f} ps |
| widest dead zone | {found['dead_zone'] * 1e12:.1f} ps |

Points with |2 density - 1| above {LINEAR} are outside the range and are left out of the line. A dead zone is a
run of steps inside the range over each of which the density moves by less than {FLAT:.0%} of the line's step.
"""
    (RESULTS / "detector_transfer.md").write_text(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles at each dt")
    parser.add_argument("--discard", type=int, default=DISCARD, help="cycles left out at the start of each dt")
    args = parser.parse_args()

    vdd = spice.corner(args.corner)["vdd"]
    folder = spice.workdir("detector_transfer", args.corner)
    header = spice.header(folder, args.corner)
    cells = spice.netlist(folder, detector.CELLS)

    targets = np.round(np.arange(DT_FIRST, DT_LAST + DT_STEP / 2, DT_STEP), 15)
    names = [f"dt{index:02d}" for index in range(targets.size)]
    plan = [("skew", 5, 0, None, "pins")] + [(name, args.cycles, 0, float(dt), "pins")
                                             for name, dt in zip(names, targets)]
    spice.run(detector.circuit(header, cells, vdd) + detector.control(plan, vdd), folder, "transfer")

    # the LSB step comes from the points whose bits still change, and serves the saturated ones
    rows, skews, raws, densities, steps = [], [], [], [], []
    for name in names:
        data = spice.read_table(folder / f"{name}.dat")
        t = data["time"]
        vd = data["v(xdet.intp)"] - data["v(xdet.intn)"]
        skews.append(detector.mean_skew(t, data["v(ref)"], data["v(fb)"], vdd, args.discard))
        try:
            result = detector.modulator_density(t, data["v(ref)"], data["v(b)"], vd, vdd, args.discard)
            steps.append(result["v_lsb"])
        except measure.MeasurementError:
            result = None
        rows.append((name, data, vd, result))
    if not steps:
        raise measure.MeasurementError("no point of the sweep has changing bits")
    step = float(np.median(steps))
    for name, data, vd, result in rows:
        if result is None:
            result = detector.modulator_density(data["time"], data["v(ref)"], data["v(b)"], vd, vdd,
                                                args.discard, v_lsb=step)
        raws.append(result["raw"])
        densities.append(result["corrected"])

    found = summary(skews, densities)
    RESULTS.mkdir(parents=True, exist_ok=True)
    with open(RESULTS / "detector_transfer.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["dt_ps", "density", "density_raw"])
        for skew, density, raw in zip(skews, densities, raws):
            writer.writerow([f"{skew * 1e12:.3f}", f"{density:.5f}", f"{raw:.5f}"])

    write_summary(found, args, len(names))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {"transfer_t_lsb_ps": found["t_lsb"] * 1e12, "transfer_offset_ps": found["dt_half"] * 1e12,
               "transfer_deviation_ps": found["deviation"] * 1e12, "transfer_dead_zone_ps": found["dead_zone"] * 1e12,
               "transfer_cpu_s": usage.ru_utime + usage.ru_stime}
    for key, value in figures.items():
        print(f"{key} = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"detector_transfer: {error}", file=sys.stderr)
        sys.exit(1)
