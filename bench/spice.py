"""ngspice runs for the benches, at the corner that signoff gives or at one named on the command line."""

import fcntl
import os
import pathlib
import re
import subprocess
import threading
import time
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LIMITS = ROOT / "signoff" / "ligclk.limits.toml"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class SimulationError(RuntimeError):
    pass


# CROSSINGS
# Corners that the specification's ranges allow beside the three of the limits file. The process keeps its own
# resistor and capacitor corner where only supply or temperature crosses, and takes the opposite one otherwise.
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "ff_hot_low": {"process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "ff_hot": {"process": "ff", "vdd": 1.89, "temp": 125, "res": "low", "cap": "low"},
    "ss_low_rc": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "ff_high_rc": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
}


def corners():
    """Corners of the limits file, then the crossings."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    found = {entry["name"]: entry for entry in table["corner"]}
    for name, entry in CROSSINGS.items():
        if name in found:
            raise KeyError(f"crossing {name} is also a corner of {LIMITS.name}")
        found[name] = {"name": name, **entry}
    return found


def corner(name=None):
    """Corner settings: signoff's environment first, else the named corner of the limits file."""
    name = name or os.environ.get("SIGNOFF_CORNER") or "tt"
    entry = dict(corners()[name])
    if os.environ.get("SIGNOFF_CORNER") == name:
        entry["vdd"] = float(os.environ.get("SIGNOFF_VDD", entry["vdd"]))
        entry["temp"] = float(os.environ.get("SIGNOFF_TEMP", entry["temp"]))
    entry.setdefault("res", "typical")
    entry.setdefault("cap", "typical")
    return entry


def workdir(bench, corner_name=None):
    if os.environ.get("SIGNOFF_DIR"):
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / bench
    else:
        path = ROOT / "build" / "run" / (corner_name or os.environ.get("SIGNOFF_CORNER") or "tt") / bench
    path.mkdir(parents=True, exist_ok=True)
    return path


def header(folder, corner_name=None):
    """Model header: signoff's own when it runs the bench, else the same sections of the kit."""
    if os.environ.get("SIGNOFF_HEADER"):
        return pathlib.Path(os.environ["SIGNOFF_HEADER"])
    entry = corner(corner_name)
    process = entry["process"]
    res = {"typical": "nom"}.get(entry["res"], entry["res"])
    cap = {"typical": "nom"}.get(entry["cap"], entry["cap"])
    lines = [f"* {entry['name']}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    includes = [f"continuous/parameters_fet_{process}.spice",
                f"continuous/parameters_res_{res}.spice",
                f"continuous/parameters_cap_{cap}.spice",
                "continuous/models_global.spice", "continuous/models_fet.spice",
                "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                f"rescap/res_{entry['res']}__cap_{entry['cap']}.spice",
                f"rescap/res_{entry['res']}__cap_{entry['cap']}__lin.spice"]
    lines += [f".include {KIT / item}" for item in includes]
    lines += [f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    path = pathlib.Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def included(path, depth=0):
    """A netlist's text with its .include lines replaced by the files they name."""
    path = pathlib.Path(path)
    if depth > 4:
        raise SimulationError(f"{path}: includes nested deeper than four")
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"netlist {path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        words = line.split(maxsplit=1)
        if words and words[0].lower() == ".include":
            if len(words) < 2:
                raise SimulationError(f"{path}: .include without a file")
            name = pathlib.Path(words[1].strip().strip("\"'"))
            lines.append(included(name if name.is_absolute() else path.parent / name, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def netlist(folder, cells):
    """Leaf cells: signoff's netlist when it runs the bench, else analog/CELL.spice.

    signoff includes a drawn cell's extraction by an .include line, and the benches that read the netlist's
    nets need the text, so the cells are written out whole into the run folder."""
    if os.environ.get("SIGNOFF_NETLIST"):
        source = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        text = included(source)
        missing = [cell for cell in cells if f".subckt {cell.lower()} " not in text.lower()]
        if missing:
            raise SimulationError(f"{source} lacks the cells {', '.join(missing)}")
        path = pathlib.Path(folder) / "cells_whole.spice"
        path.write_text(text)
        return path
    text = "".join((ROOT / "analog" / f"{cell}.spice").read_text() + "\n" for cell in cells)
    path = pathlib.Path(folder) / "cells.spice"
    path.write_text(text)
    return path


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def cores():
    """Cores this process may run on. taskset and cgroup pins narrow it, which os.cpu_count() ignores."""
    return len(os.sched_getaffinity(0))


class Slots:
    """At most count ngspice runs at once, within this process or, with a folder, among every process that
    shares it. Without a count, one a core that this process may use."""

    def __init__(self, count=None, folder=None):
        self.count = max(1, cores() if count is None else count)
        self.folder = pathlib.Path(folder) if folder else None
        self.local = threading.Semaphore(self.count)
        self.held = threading.local()

    def __enter__(self):
        self.local.acquire()
        if self.folder is None:
            return self
        self.folder.mkdir(parents=True, exist_ok=True)
        while True:
            for index in range(self.count):
                handle = open(self.folder / f"slot{index}", "w")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                self.held.handle = handle
                return self
            time.sleep(2)

    def __exit__(self, *exception):
        if self.folder is not None:
            self.held.handle.close()
        self.local.release()


def run(deck, folder, name="deck", usage=None):
    """Runs one deck in batch mode; any ngspice error is a failed simulation.

    usage, a list, receives the run's CPU seconds and peak memory in MB.
    """
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT, text=True)
        _, status, resources = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if usage is not None:
        usage.append((resources.ru_utime + resources.ru_stime, resources.ru_maxrss / 1024))
    log = log_path.read_text()
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|singular matrix|timestep too small|no such vector|failed", line, re.I)
           and "Warning" not in line]
    if code != 0 or bad:
        raise SimulationError(f"{path}: exit {code}; " + "; ".join(bad[:5]))
    return figures(log)


def read_table(path):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames: a dict of columns."""
    path = pathlib.Path(path)
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(names)} names")
    if names[0] == "time":
        # XSPICE events can repeat a time point; the later sample is the settled one
        time = data[:, 0]
        if np.any(np.diff(time) < 0):
            raise SimulationError(f"{path}: time runs backwards")
        keep = np.append(np.diff(time) > 0, True)
        data = data[keep]
    return {key: data[:, index] for index, key in enumerate(names)}
