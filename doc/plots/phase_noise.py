#!/usr/bin/env python3
import argparse
import io
import math
import os
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from model import params as parameters  # noqa: E402

RECORD = ROOT / "doc/plots/phase_noise_params.json"
IMAGE = ROOT / "doc/plots/phase_noise.png"
DRAWN = 7                  # largest sources drawn alone, the rest as one line
COLOURS = 48               # palette of the PNG, which keeps it small


class RecordError(ValueError):
    pass


def relative(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_of(params, source):
    """The run that measured a parameter set, which must name its commit and corner."""
    run = params.get("run")
    if not isinstance(run, dict) or run.get("bench") != "model":
        raise RecordError(f"{source} names no model bench run")
    if not re.fullmatch(r"[0-9a-f]{40}(\+changes)?", str(run.get("commit", ""))):
        raise RecordError(f"{source} names no commit: {run.get('commit')!r}")
    if run.get("corner") != params.get("corner") or not run.get("time_utc"):
        raise RecordError(f"{source} names no corner and time of its run")
    return run


def worst_run(folders):
    """The parameters of the run with the largest jitter_rms_ps, its folder and every run's figure."""
    if not folders:
        raise RecordError("no run given")
    runs = []
    for folder in folders:
        path = pathlib.Path(folder) / "params.json"
        if not path.is_file():
            raise RecordError(f"{path} is missing")
        params = parameters.load(path)
        run_of(params, path)
        runs.append((noise.jitter(params)["jitter_rms_ps"], relative(folder), params))
    worst = runs[0]
    for run in runs[1:]:
        if run[0] > worst[0]:
            worst = run
    return worst[2], worst[1], {folder: round(jitter, 3) for jitter, folder, _ in runs}


def record(folders, command):
    """The record of the worst run: its parameters after the command, the run and the choice that made it."""
    params, folder, compared = worst_run(folders)
    generated = {"command": command, "script": "doc/plots/phase_noise.py", "from": f"{folder}/params.json",
                 "chosen": "the largest jitter_rms_ps of the runs compared", "compared": compared}
    return dict({"generated_by": generated}, **{key: value for key, value in params.items() if key != "generated_by"})


def load_record(path):
    try:
        params = parameters.load(path)
    except parameters.ParameterError as error:
        raise RecordError(str(error)) from None
    if "generated_by" not in params:
        raise RecordError(f"{path} does not say what generated it")
    run_of(params, path)
    return params


def lines(frequency, sources, figures, drawn=DRAWN):
    """(label, L(f) in dBc/Hz) of the largest sources and of the rest together, then of the total."""
    order = sorted(sources, key=lambda source: -figures[f"jitter_{source}_ps"])
    shown = [(f"{source}, {figures[f'jitter_{source}_ps']:.1f} ps", sources[source]) for source in order[:drawn]]
    rest = order[drawn:]
    if rest:
        psd = sum(sources[source] for source in rest)
        jitter = math.sqrt(sum(figures[f"jitter_{source}_ps"] ** 2 for source in rest))
        shown.append((f"{len(rest)} others, {jitter:.1f} ps", psd))
    shown.append((f"total, {figures['jitter_rms_ps']:.1f} ps rms", noise.total(sources)))
    with np.errstate(divide="ignore"):
        return [(label, 10 * np.log10(psd / 2)) for label, psd in shown]


def draw(params, out):
    run = run_of(params, "the record")
    frequency, sources = noise.by_source(params)
    figures = noise.jitter(params)
    drawn = lines(frequency, sources, figures)

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for label, level in drawn[:-1]:
        axes.semilogx(frequency, level, linewidth=1.0, label=label)
    axes.semilogx(frequency, drawn[-1][1], "k", linewidth=1.6, label=drawn[-1][0])
    peak = max(np.max(level) for _, level in drawn)
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {params['corner']}, estimated from device noise\n"
                   f"model bench run of {run['commit'][:10]}{'+changes' if run['commit'].endswith('changes') else ''}"
                   f", {run['time_utc']} UTC", fontsize=8)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(math.floor(peak / 10) * 10 - 60, math.ceil(peak / 10) * 10 + 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6.5, loc="lower left")
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=COLOURS).save(out, optimize=True)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Output phase noise by source from the model bench's parameters.")
    parser.add_argument("--run", nargs="+", help="model bench folders, each with its params.json; the worst is "
                                                 "recorded, otherwise the committed record is drawn")
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--out", default=str(IMAGE))
    arguments = parser.parse_args()

    try:
        if arguments.run:
            command = os.environ.get("PHASE_NOISE_COMMAND") or " ".join(
                ["doc/plots/phase_noise.py", "--run"] + [relative(folder) for folder in arguments.run])
            made = record(arguments.run, command)
            parameters.save(made, arguments.record)
            print(f"wrote {relative(arguments.record)} from {made['generated_by']['from']}")
        figures = draw(load_record(arguments.record), arguments.out)
    except (RecordError, ValueError) as error:
        print(f"phase-noise plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {relative(arguments.out)}, jitter_rms_ps = {figures['jitter_rms_ps']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
