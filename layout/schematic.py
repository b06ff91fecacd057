#!/usr/bin/env python3
"""Writes a drawn cell's netlist for LVS and extraction: its schematic without the estimated wire and well
capacitors, which the extraction replaces."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def drawn_netlist(text):
    """The schematic's lines less every capacitor element; the kit's MIM capacitors are subcircuits (x)."""
    lines = []
    for line in text.splitlines():
        if line.strip().lower().startswith("c"):
            if "estimate" not in line:
                raise ValueError(f"a capacitor that is not marked as an estimate: {line.strip()}")
            continue
        lines.append(line)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("no subcircuit in the schematic")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        text = (ROOT / "analog" / f"{cell}.spice").read_text()
        (out / f"{cell}.spice").write_text(f"* {cell}, written by layout/schematic.py from analog/{cell}.spice "
                                           "without its estimated capacitors\n" + drawn_netlist(text))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        sys.exit(1)
