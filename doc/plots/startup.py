#!/usr/bin/env python3
import argparse
import inspect
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import params as parameters  # noqa: E402
from model import sequencer  # noqa: E402

COMMAND = "python3 doc/plots/startup.py"
CYCLES = inspect.signature(sequencer.cold_start).parameters["cycles"].default
GEAR_LABELS = {3: "m = 32", 2: "m = 8", 1: "m = 2"}
STATE_LABELS = {"bias": "bias wait", "divider": "divider reset", "search": "band search", "preset": "preset",
                "acquire": "acquire", "track": "track", "fail": "cal_fail"}
COLOURS = {"reset": "0.6", "bias wait": "tab:gray", "divider reset": "tab:brown", "band search": "tab:blue",
           "preset": "tab:cyan", "m = 32": "tab:red", "m = 8": "tab:orange", "m = 2": "gold",
           "acquire": "tab:olive", "track": "tab:green", "cal_fail": "black"}
SHORT = {"bias wait": "bias", "m = 32": "32", "m = 8": "8", "m = 2": "2", "acquire": "acq."}
RANGE_MULTIPLIERS = ("1", "2", "8", "32")


# MODEL RUN
def recorded_run(params, cycles, seed=1, noisy=False, phase=0.0, offset=0.0):
    """The model's run from reset, with the sequencer's state and its registered lines at every edge."""
    trace = []
    clock = sequencer.Sequencer.clock

    def recording(self, *args, **kwargs):
        before = self.state
        outputs = clock(self, *args, **kwargs)
        trace.append(dict(outputs, before=before, state=self.state,
                          gear=sequencer.GEARS[self.gear_index][0] if self.state == "gear" else 0))
        return outputs

    # The model's record holds div_rst_n but not cal, pfd_hold or the gear of the state register, so the
    # sequencer is read at each edge while the model runs.
    sequencer.Sequencer.clock = recording
    try:
        record = sequencer.run(params, cycles, seed=seed, noisy=noisy, phase=phase,
                               freq_offset_hz=offset * parameters.f_out(params))
    finally:
        sequencer.Sequencer.clock = clock
    if len(trace) != cycles or [line["div_rst_n"] for line in trace] != list(record["div_rst_n"]):
        raise RuntimeError("the sequencer's lines do not follow the model's run")

    lines = {name: np.array([line[name] for line in trace]) for name in ("cal", "pfd_hold", "div_rst_n",
                                                                          "range_sel")}
    # fast shorts the bias filter and follows the bias wait one edge late, as rtl/sequencer.sv registers it
    lines["fast"] = np.array([int(line["before"] == "bias") for line in trace])
    states = [line["state"] for line in trace]
    gears = [line["gear"] for line in trace]
    return record, lines, states, gears


# STATE TIMES
def spans(states, gears):
    """Runs of the state register as (label, first cycle, last cycle), the gears told apart by range_sel."""
    if len(states) == 0:
        raise ValueError("no states")
    if len(states) != len(gears):
        raise ValueError(f"{len(states)} states against {len(gears)} gears")
    found = []
    for cycle, (state, gear) in enumerate(zip(states, gears)):
        if state == "gear":
            if gear not in GEAR_LABELS:
                raise ValueError(f"cycle {cycle}: gear state with range_sel {gear!r}")
            label = GEAR_LABELS[gear]
        elif state in STATE_LABELS:
            if gear != 0:
                raise ValueError(f"cycle {cycle}: {state} with range_sel {gear!r}")
            label = STATE_LABELS[state]
        else:
            raise ValueError(f"cycle {cycle}: unknown state {state!r}")
        if found and found[-1][0] == label:
            found[-1][2] = cycle
        else:
            found.append([label, cycle, cycle])
    return [tuple(span) for span in found]


def edge_us(cycle, f_ref_hz):
    """Time of a logic edge from the release of rst_n, through the reset synchroniser's edges."""
    return (cycle + sequencer.RESET_SYNC) / f_ref_hz * 1e6


# PLOT
def digital(axes, time_us, traces):
    for row, (name, values) in enumerate(traces):
        level = len(traces) - 1 - row
        axes.step(time_us, level * 1.5 + 0.9 * np.asarray(values, dtype=float), where="post", linewidth=1.0)
    axes.set_yticks([(len(traces) - 1 - row) * 1.5 + 0.45 for row in range(len(traces))])
    axes.set_yticklabels([name for name, _ in traces], fontsize=7)
    axes.set_ylim(-0.3, len(traces) * 1.5)


def draw(record, lines, found, f_ref_hz, target_hz, until_us, title, out):
    cycles = len(record["state"])
    start_us = -0.3
    time_us = np.concatenate([[start_us], edge_us(np.arange(cycles), f_ref_hz)])

    def held(values, before):
        return np.concatenate([[before], np.asarray(values, dtype=float)])

    figure, axes = plt.subplots(5, 1, figsize=(7.6, 7.2), sharex=True,
                                gridspec_kw={"height_ratios": [1.1, 3.2, 1.0, 1.6, 1.6]})
    states, lines_axes, gear_axes, frequency_axes, phase_axes = axes

    # states
    bars = [("reset", start_us, edge_us(0, f_ref_hz) - start_us)]
    bars += [(label, edge_us(first, f_ref_hz), (last + 1 - first) / f_ref_hz * 1e6) for label, first, last in found]
    for label, left, width in bars:
        states.broken_barh([(left, width)], (1.1, 0.8), color=COLOURS[label], alpha=0.75)
        shown = min(left + width, until_us) - left
        if shown > 0.45:
            states.text(left + shown / 2, 1.5, SHORT.get(label, label), ha="center", va="center", fontsize=6.5)
    trim = (lines["cal"] == 1) & (lines["pfd_hold"] == 0)
    if trim.any():
        first, last = np.flatnonzero(trim)[[0, -1]]
        states.broken_barh([(edge_us(first, f_ref_hz), (last + 1 - first) / f_ref_hz * 1e6)], (0.1, 0.8),
                           color="tab:purple", alpha=0.6)
        states.text(edge_us((first + last + 1) / 2, f_ref_hz), 0.5, "offset trim", ha="center", va="center",
                    fontsize=6.5, color="white")
    states.set_ylim(0, 2)
    states.set_yticks([0.5, 1.5])
    states.set_yticklabels(["trim", "sequencer"], fontsize=7)
    states.set_title(title, fontsize=8)

    # lines to the analog blocks and lock
    traces = [("rst_n", held(np.ones(cycles), 0)), ("fast", held(lines["fast"], 1)), ("cal", held(lines["cal"], 1)),
              ("pfd_hold", held(lines["pfd_hold"], 1)), ("div_rst_n", held(lines["div_rst_n"], 0)),
              ("lock", held(record["lock"], 0))]
    digital(lines_axes, time_us, traces)

    gear_axes.step(time_us, held(lines["range_sel"], 0), where="post", color="tab:red", linewidth=1.0)
    gear_axes.set_yticks(range(4))
    gear_axes.set_yticklabels(RANGE_MULTIPLIERS, fontsize=7)
    gear_axes.set_ylabel("range m", fontsize=7)

    # DCO and phase
    error_pct = (record["f_dco_hz"] / target_hz - 1) * 100
    frequency_axes.step(time_us, held(error_pct, error_pct[0]), where="post", linewidth=0.9)
    frequency_axes.set_yscale("symlog", linthresh=0.1)
    frequency_axes.set_ylabel("DCO error (%)", fontsize=7)

    # phase error from the last release of the divider on, since fb runs free during band search
    released = np.flatnonzero(np.diff(lines["div_rst_n"]) == 1)
    first = int(released[-1]) + 1 if released.size else 0
    phase_ps = record["error_s"][first:] * 1e12
    phase_axes.plot(time_us[1 + first:], phase_ps, ".", markersize=1.5)
    phase_axes.axhspan(-30, 30, color="tab:green", alpha=0.15)
    phase_axes.set_yscale("symlog", linthresh=30)
    phase_axes.set_ylim(-3000, 3000)
    phase_axes.set_ylabel("phase error (ps)", fontsize=7)
    phase_axes.set_xlabel("time from the release of rst_n (µs)", fontsize=8)

    settled = sequencer.settled_cycle(record)
    locked = sequencer.lock_cycle(record)
    marks = ((settled, "tab:green", "within 30 ps", "right"), (locked, "tab:red", "lock", "left"))
    for cycle, colour, text, side in marks:
        if cycle is None:
            continue
        for each in axes[1:]:
            each.axvline(edge_us(cycle, f_ref_hz), color=colour, linewidth=0.7, linestyle="--")
        phase_axes.text(edge_us(cycle, f_ref_hz), 1000, f" {text}, {edge_us(cycle, f_ref_hz):.2f} µs ", fontsize=6.5,
                        color=colour, ha=side)
    for each in axes:
        each.grid(alpha=0.3, linewidth=0.4)
        each.tick_params(labelsize=7)
    phase_axes.set_xlim(start_us, until_us)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    return settled, locked


def main():
    parser = argparse.ArgumentParser(description="Cold start timing diagram from the phase-domain model.")
    parser.add_argument("--params", help="parameters as JSON from the model bench; typical if left out")
    parser.add_argument("--n", type=int, default=16, choices=(14, 16, 18))
    parser.add_argument("--phase", type=float, default=0.0, help="DCO phase at reset, in DCO cycles")
    parser.add_argument("--offset", type=float, default=0.0, help="DCO offset against its table, as a share")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--noisy", action="store_true", help="device and comparator noise on")
    parser.add_argument("--until-us", type=float, default=18.0)
    parser.add_argument("--out", default=str(ROOT / "doc/plots/startup.png"))
    arguments = parser.parse_args()

    params = parameters.load(arguments.params) if arguments.params else parameters.typical()
    params = dict(params, n=arguments.n)
    label = pathlib.Path(arguments.params).name if arguments.params else "typical parameters"
    record, lines, states, gears = recorded_run(params, CYCLES, arguments.seed, arguments.noisy, arguments.phase,
                                                arguments.offset)
    found = spans(states, gears)
    f_ref = params["f_ref_hz"]

    title = (f"ligclk cold start, model at {params['corner']} ({label}), N = {arguments.n}, "
             f"{'noisy' if arguments.noisy else 'noiseless'}, seed {arguments.seed}; {COMMAND}")
    settled, locked = draw(record, lines, found, f_ref, parameters.f_out(params), arguments.until_us, title,
                           arguments.out)

    for name, first, last in found:
        print(f"{name}: cycles {first} to {last}, {edge_us(first, f_ref):.2f} to {edge_us(last + 1, f_ref):.2f} us")
    trim = np.flatnonzero((lines["cal"] == 1) & (lines["pfd_hold"] == 0))
    if trim.size:
        print(f"offset trim: cycles {trim[0]} to {trim[-1]}, {edge_us(trim[0], f_ref):.2f} to "
              f"{edge_us(trim[-1] + 1, f_ref):.2f} us")
    print(f"band = {int(record['band'][-1])}, preset = {record['preset']}, offset = {record['offset']}/256, "
          f"cal_fail = {int(record['cal_fail'])}")
    print(f"settled_us = {edge_us(settled, f_ref):.2f}" if settled is not None else "settled_us = none")
    print(f"lock_us = {edge_us(locked, f_ref):.2f}" if locked is not None else "lock_us = none")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
