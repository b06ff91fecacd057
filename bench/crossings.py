import argparse
import datetime
import json
import math
import os
import pathlib
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bench import spice  # noqa: E402

CONFIG = spice.ROOT / "signoff" / "ligclk.toml"
STORE = spice.ROOT / "build" / "run" / "crossings"
REPORT = spice.ROOT / "doc" / "results" / "crossings.md"

# BLOCKS AND THEIR SHORTEST BENCHES
BLOCKS = {
    "bias": "bias",
    "refrx": "refrx",
    "clkdrv": "clkdrv",
    "pfd": "pfd",
    "comp": "comp",
    "divider": "divider",
    "dco": "dco",
    "detector": "detector",
}

# The divider has to count at the crossing's own top band, which the DCO bench gives there.
DIVIDER_TOP = {"name": "divider_top_dco", "figure": "divider.f_max_ok_mhz", "unit": "MHz",
               "about": "Highest input frequency at which every modulus counts right, against the DCO's top band "
                        "at the same crossing"}


class CrossingError(ValueError):
    pass


# ROWS

def rows(config=CONFIG):
    """Every [[spec]] row of the configuration and of the files it includes."""
    config = pathlib.Path(config)
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    included = table.get("include", [])
    if isinstance(included, str):
        included = [included]
    found = []
    for name in included:
        found += rows(spice.ROOT / name)
    found += table.get("spec", [])
    for row in found:
        if "." not in row.get("figure", ""):
            raise CrossingError(f"row {row.get('name')} of {config.name} has no bench.figure")
    return found


def applies(row, crossing, table):
    """A row bound to named corners holds at a crossing of the same process, and one with at = {...} where
    the crossing's supply and temperature are among its points."""
    entry = table[crossing]
    if "corners" in row and not any(table[name]["process"] == entry["process"] for name in row["corners"]):
        return False
    for key, points in row.get("at", {}).items():
        points = points if isinstance(points, list) else [points]
        if key not in ("temp", "vdd") or not any(math.isclose(point, entry[key]) for point in points):
            return False
    return True


def bench_rows(all_rows, bench, crossing, table):
    return [row for row in all_rows if row["figure"].split(".", 1)[0] == bench and applies(row, crossing, table)]


def met(row, value):
    if value is None or not math.isfinite(value):
        return False
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"≥ {row['min']:g}{unit}"
    if "max" in row:
        return f"≤ {row['max']:g}{unit}"
    if row.get("stretch"):
        return "printed only"
    raise CrossingError(f"row {row['name']} has neither min nor max")


def value_text(value):
    return f"{value:.4g}"


# ENTRIES

def entries(block, crossing, result, all_rows, table, dco_result=None):
    """One entry for each row that holds at this crossing; a failed or missing run fails every one."""
    bench = BLOCKS[block]
    selected = bench_rows(all_rows, bench, crossing, table)
    if bench == "divider" and dco_result is not None and dco_result["status"] == 0 \
            and "f_high_mhz" in dco_result["figures"]:
        selected.append({**DIVIDER_TOP, "min": dco_result["figures"]["f_high_mhz"]})
    if not selected:
        raise CrossingError(f"no row judges the {bench} bench at {crossing}")

    found = []
    for row in selected:
        figure = row["figure"].split(".", 1)[1]
        entry = {"block": block, "crossing": crossing, "row": row["name"], "figure": row["figure"],
                 "limit": limit_text(row), "stretch": bool(row.get("stretch")),
                 "samples": int(row.get("samples", 1))}
        if result is None:
            entry.update(value="not run", met=False)
        elif result["status"] != 0 and figure in result["figures"]:
            entry.update(value=f"{value_text(result['figures'][figure])}, run failed", met=False)
        elif result["status"] != 0:
            entry.update(value=f"failed (exit {result['status']})", met=False)
        elif figure not in result["figures"]:
            entry.update(value="not printed", met=False)
        else:
            value = result["figures"][figure]
            entry.update(value=value_text(value), met=met(row, value))
        found.append(entry)
    return found


def summary(block, crossing, result, found):
    """One cell of the summary: not run, failed, or the binding entries met out of all."""
    if result is None:
        return "not run"
    if result["status"] != 0:
        return "**failed**"
    binding = [entry for entry in found
               if entry["block"] == block and entry["crossing"] == crossing and not entry["stretch"]]
    kept = sum(entry["met"] for entry in binding)
    return f"{kept} of {len(binding)}" if kept == len(binding) else f"**{kept} of {len(binding)}**"


def verdict(entry):
    if entry["limit"] == "printed only":
        return "printed"
    if entry["stretch"]:
        return "stretch, " + ("yes" if entry["met"] else "no")
    return "yes" if entry["met"] else "**no**"


# RUNS

def run_bench(block, crossing, store=STORE):
    """Runs one bench at one crossing outside signoff and keeps its log and figures."""
    folder = pathlib.Path(store) / crossing
    folder.mkdir(parents=True, exist_ok=True)
    # Decks go under the crossing's own folder, because other runs at the same corner name may share the tree.
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder.resolve())
    command = [sys.executable, str(spice.ROOT / "bench" / f"{BLOCKS[block]}.py"), "--corner", crossing]
    started = datetime.datetime.now(datetime.timezone.utc)
    clock = time.monotonic()
    process = subprocess.run(command, cwd=spice.ROOT, env=environment, capture_output=True, text=True)
    (folder / f"{block}.log").write_text(process.stdout + process.stderr)
    errors = [line for line in process.stderr.splitlines() if line.strip()]
    result = {"block": block, "crossing": crossing, "bench": BLOCKS[block],
              "started": started.strftime("%Y-%m-%d %H:%M"), "seconds": round(time.monotonic() - clock, 1),
              "commit": commit(), "status": process.returncode, "figures": spice.figures(process.stdout),
              "error": errors[-1] if process.returncode != 0 and errors else ""}
    (folder / f"{block}.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"{block} at {crossing}: exit {process.returncode}, {result['seconds']:.0f} s", flush=True)
    return result


def stored(block, crossing, store=STORE):
    path = pathlib.Path(store) / crossing / f"{block}.json"
    if not path.exists():
        return None
    result = json.loads(path.read_text())
    for key in ("status", "figures", "started", "seconds"):
        if key not in result:
            raise CrossingError(f"{path} lacks {key}")
    return result


def commit():
    answer = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "analog", "bench"], cwd=spice.ROOT,
                             capture_output=True, text=True)
    if answer.returncode != 0:
        return "unknown"
    return answer.stdout.strip() + (" with changes" if changed.stdout.strip() else "")


# REPORT

def report(results, all_rows, table, crossings, blocks=BLOCKS):
    """The markdown page: crossings, the entries table, failed runs and the runs themselves."""
    found = []
    for block in blocks:
        for crossing in crossings:
            found += entries(block, crossing, results.get((block, crossing)), all_rows, table,
                             results.get(("dco", crossing)))

    done = [result for result in results.values() if result is not None]
    times = sorted(result["started"] for result in done)
    when = f"between {times[0]} and {times[-1]} UTC" if times else "with no run stored"
    binding = [entry for entry in found if not entry["stretch"]]
    missed = [entry for entry in binding if not entry["met"]]

    lines = ["# Crossings", "",
             f"Generated by bench/crossings.py from runs {when}.", "",
             "We run each block's shortest bench once, outside CI, at the crossings of the specification's "
             "supply, temperature and process ranges (`make crossings`). Each figure is held to the limit of its "
             "row in the sign-off configuration. A row bound to named corners holds at the crossings of the same "
             "process, and the divider must also count at the DCO's top band at the same crossing. Rows taken "
             "over mismatch samples are judged on the nominal run alone. Every figure comes from the schematic.",
             "",
             "| Crossing | Process | Supply | Temperature | Resistors | Capacitors |",
             "|---|---|---|---|---|---|"]
    for crossing in crossings:
        entry = table[crossing]
        lines.append(f"| {crossing} | {entry['process']} | {entry['vdd']:g} V | {entry['temp']:g} °C | "
                     f"{entry['res']} | {entry['cap']} |")

    lines += ["", "## Summary", "",
              f"{len(binding) - len(missed)} of {len(binding)} binding entries are met.", "",
              "| Block | " + " | ".join(crossings) + " |", "|---" * (len(crossings) + 1) + "|"]
    for block in blocks:
        cells = [summary(block, crossing, results.get((block, crossing)), found) for crossing in crossings]
        lines.append(f"| {block} | " + " | ".join(cells) + " |")

    lines += ["", "## Results", "",
              "| Block | Crossing | Figure | Value | Limit | Met |", "|---|---|---|---|---|---|"]
    for entry in found:
        figure = f"{entry['figure']} ({entry['row']}{', nominal' if entry['samples'] > 1 else ''})"
        lines.append(f"| {entry['block']} | {entry['crossing']} | {figure} | {entry['value']} | "
                     f"{entry['limit']} | {verdict(entry)} |")

    failed = [result for result in done if result["status"] != 0]
    if failed:
        lines += ["", "## Failed runs", "", "| Block | Crossing | Error |", "|---|---|---|"]
        for result in failed:
            error = result["error"].replace("|", "/") or "no message"
            lines.append(f"| {result['block']} | {result['crossing']} | {error} |")

    lines += ["", "## Runs", "", "| Block | Crossing | Started (UTC) | Wall time | Commit |", "|---|---|---|---|---|"]
    for block in blocks:
        for crossing in crossings:
            result = results.get((block, crossing))
            if result is None:
                lines.append(f"| {block} | {crossing} | not run | | |")
            else:
                lines.append(f"| {block} | {crossing} | {result['started']} | {result['seconds']:.0f} s | "
                             f"{result.get('commit', 'unknown')} |")
    return "\n".join(lines) + "\n", missed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", default=",".join(BLOCKS), help="comma-separated blocks to run")
    parser.add_argument("--crossings", default=",".join(spice.CROSSINGS), help="comma-separated crossings")
    parser.add_argument("--jobs", type=int, default=1, help="benches run side by side")
    parser.add_argument("--report-only", action="store_true", help="write the page from the stored runs")
    args = parser.parse_args()

    table = spice.corners()
    blocks = [block.strip() for block in args.blocks.split(",") if block.strip()] if not args.report_only else []
    crossings = [name.strip() for name in args.crossings.split(",") if name.strip()]
    unknown = [block for block in blocks if block not in BLOCKS] + \
              [name for name in crossings if name not in spice.CROSSINGS]
    if unknown:
        raise CrossingError(f"unknown block or crossing: {', '.join(unknown)}")
    all_rows = rows()

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    pairs = [(block, crossing) for block in blocks for crossing in crossings]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        list(pool.map(lambda pair: run_bench(*pair), pairs))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if pairs:
        print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")

    every = list(spice.CROSSINGS)
    results = {(block, crossing): stored(block, crossing) for block in BLOCKS for crossing in every}
    text, missed = report(results, all_rows, table, every)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    print(f"missed = {len(missed)}")
    for entry in missed:
        print(f"  {entry['block']} at {entry['crossing']}: {entry['figure']} {entry['value']} against "
              f"{entry['limit']}")
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
