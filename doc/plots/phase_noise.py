#!/usr/bin/env python3
import argparse
import math
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from model import params as parameters  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Output phase noise by source from the phase-domain model.")
    parser.add_argument("--params", help="parameters as JSON from the model bench")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/phase_noise.png"))
    arguments = parser.parse_args()

    params = parameters.load(arguments.params) if arguments.params else parameters.typical()
    label = arguments.params and pathlib.Path(arguments.params).name or "typical parameters, not measured"
    frequency, sources = noise.by_source(params)
    figures = noise.jitter(params)

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for source, psd in sources.items():
        jitter = figures[f"jitter_{source}_ps"]
        axes.semilogx(frequency, 10 * np.log10(psd / 2), label=f"{source}, {jitter:.1f} ps")
    total = sum(sources.values())
    axes.semilogx(frequency, 10 * np.log10(total / 2), "k", linewidth=1.6,
                  label=f"total, {figures['jitter_rms_ps']:.1f} ps rms")
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(f"Phase noise by source, {params['corner']}, {label}", fontsize=9)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(math.floor(10 * np.log10(total.max() / 2) / 10) * 10 - 60,
                  math.ceil(10 * np.log10(total.max() / 2) / 10) * 10 + 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
