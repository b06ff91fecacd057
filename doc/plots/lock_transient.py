#!/usr/bin/env python3
"""Lock transient plot from the settling run's cycle file (bench/loop.py writes it)."""

import argparse
import pathlib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", default=str(ROOT / "build/run/tt/loop/settling_cycles.txt"))
    parser.add_argument("--out", default=str(ROOT / "doc/plots/lock_transient.png"))
    arguments = parser.parse_args()

    path = pathlib.Path(arguments.cycles)
    with open(path) as handle:
        title = handle.readline().lstrip("# ").split(":")[0]
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 4:
        raise SystemExit(f"{path}: expected four columns and at least two cycles, found {data.shape}")
    cycles = np.arange(data.shape[0])
    error_ps = data[:, 1] * 1e12

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(cycles, error_ps, ".-", linewidth=0.8, markersize=3)
    upper.axhspan(-30, 30, color="tab:green", alpha=0.12, label="±30 ps")
    upper.set_ylabel("phase error at PFD (ps)")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(alpha=0.3)
    upper.set_title(f"ligclk lock transient, {title}", fontsize=9)
    lower.step(cycles, data[:, 3], where="post", color="tab:red")
    lower.set_ylim(-0.2, 1.2)
    lower.set_yticks([0, 1])
    lower.set_ylabel("lock")
    lower.set_xlabel("reference cycle")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
