#!/usr/bin/env python3
"""Writes the netlist that the benches simulate for a drawn cell: Magic's capacitance-only extraction, with the
unit transistors of each parallel group merged into one device and the shorted dummies dropped."""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import spice  # noqa: E402

MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


def transistor(line):
    """(nets, model, parameters) of a kit transistor instance, or None for any other line."""
    if not line[:1].lower() == "x":
        return None
    tokens = line.split()
    models = [index for index, token in enumerate(tokens) if MOS.match(token)]
    if not models:
        return None
    index = models[0]
    nets = tokens[1:index]
    if len(nets) != 4:
        raise NetlistError(f"a transistor with {len(nets)} terminals: {line.strip()}")
    parameters = {}
    for token in tokens[index + 1:]:
        name, _, value = token.partition("=")
        if not value:
            raise NetlistError(f"unparsed parameter {token!r}: {line.strip()}")
        parameters[name.lower()] = value
    for name in JUNCTIONS:
        try:
            parameters[name] = float(parameters.get(name, "0"))
        except ValueError:
            raise NetlistError(f"{name} is not a number: {line.strip()}") from None
    return nets, tokens[index], parameters


def merged(text):
    """The extraction with parallel transistors merged, as a string.

    Transistors join a group when model, gate, body, size and the pair of drain and source agree. A device
    drawn the other way round has its drain and source, and their junctions, exchanged first. The group
    becomes one instance with m and mult equal to its count (m multiplies the device, mult scales the kit's
    mismatch), carrying the mean junction of its units, so every junction's total is kept."""
    lines = spice.logical_lines(text)
    if lines and lines[0].startswith("+"):
        raise NetlistError("a continuation line before any element")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no subcircuit in the extraction")
    out, groups, order = [], {}, []
    for line in lines:
        device = transistor(line)
        if device is None:
            if line.lower().startswith(".ends"):
                out.extend(group_line(order, groups))
                order, groups = [], {}
            out.append(line)
            continue
        (drain, gate, source, body), model, parameters = device
        if "m" in parameters or "mult" in parameters:
            raise NetlistError(f"a transistor that is already multiplied: {line.strip()}")
        if drain == gate == source == body:
            continue
        if drain > source:
            drain, source = source, drain
            parameters = {SWAPPED.get(name, name): value for name, value in parameters.items()}
        size = tuple(sorted((name, value) for name, value in parameters.items() if name not in JUNCTIONS))
        key = (model, drain, gate, source, body, size)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(parameters)
    if groups:
        raise NetlistError("transistors after the last .ends")
    return "\n".join(out) + "\n"


def group_line(order, groups):
    lines = []
    for number, key in enumerate(order):
        model, drain, gate, source, body, size = key
        units = groups[key]
        count = len(units)
        junctions = " ".join(f"{name}={sum(unit[name] for unit in units) / count:.9g}" for name in JUNCTIONS)
        sizes = " ".join(f"{name}={value}" for name, value in size)
        multiplier = f" mult={count} m={count}" if count > 1 else ""
        lines.append(f"Xm{number} {drain} {gate} {source} {body} {model} {junctions} {sizes}{multiplier}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        source = pathlib.Path(args.extracted) / f"{cell}.spice"
        text = merged(source.read_text())
        (out / f"{cell}.extracted.spice").write_text(
            f"* {cell}: written by layout/merge.py from {source.name}, Magic's extraction, with parallel "
            "transistors merged and shorted dummies dropped\n" + text)


if __name__ == "__main__":
    try:
        main()
    except (OSError, NetlistError) as error:
        print(f"merge: {error}", file=sys.stderr)
        sys.exit(1)
