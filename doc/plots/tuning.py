#!/usr/bin/env python3
import argparse
import csv
import pathlib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
CORNERS = ("tt", "slow", "fast")
TARGETS_MHZ = (700, 800, 900)
WINDOW = (400, 1650)


def read_bands(path):
    bands = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            bands.setdefault(int(row["band"]), []).append((int(row["code"]), float(row["f_mhz"])))
    if len(bands) != 16 or any(len(points) < 2 for points in bands.values()):
        raise SystemExit(f"{path}: expected 16 bands at two or more codes each")
    return {band: sorted(points) for band, points in bands.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default=str(ROOT / "build/run"), help="folder holding CORNER/dco/bands.csv")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/tuning.png"))
    arguments = parser.parse_args()

    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9.6, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        bands = read_bands(pathlib.Path(arguments.runs) / corner / "dco" / "bands.csv")
        for band, points in bands.items():
            codes, frequencies = zip(*points)
            axis.plot(codes, frequencies, ".-", linewidth=0.8, markersize=3,
                      color=plt.cm.viridis(band / 15))
        for target in TARGETS_MHZ:
            axis.axhline(target, color="tab:red", linewidth=0.6, linestyle="--")
        axis.axvspan(*WINDOW, color="tab:green", alpha=0.08)
        axis.set_title(f"{corner}: bench/dco.py --corner {corner}", fontsize=9)
        axis.set_xlabel("DAC code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("DCO frequency (MHz), bands 0 (top) to 15")
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
