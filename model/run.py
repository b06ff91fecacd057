import argparse
import sys

import numpy as np

from model import loop
from model import noise
from model import params as parameters
from model import sequencer
from model import trim

OFFSETS_PS = tuple(np.arange(-8.0, 8.01, 0.5))


def worst(results, key):
    """The result with the largest value of key; the first of equals."""
    if not results:
        raise ValueError("no results to pick a worst from")
    best = results[0]
    for result in results[1:]:
        if not np.isfinite(result[key]) and np.isfinite(best[key]) or result[key] > best[key]:
            best = result
    return best


def trimmed_offset(offset_s, t_lsb_s):
    """o that the trim gives for a static offset, its window's weighted sum rounded to the nearest count."""
    density = min(max((1 + offset_s / t_lsb_s) / 2, 0.0), 1.0)
    return trim.offset_from_sum(int(np.floor(density * trim.WEIGHT_SUM + 0.5)))


def tie_case(params, offset_ps, cycles=400, window=128):
    """TIE in tracking after a 40 ps step, over the last cycles, with the offset trimmed as the logic does."""
    case = dict(params, offset_s=offset_ps * 1e-12)
    trimmed = trimmed_offset(offset_ps * 1e-12, params["t_lsb_s"])
    record = loop.simulate(case, cycles, error_s=40e-12, offset=trimmed)
    return {"tie_pp_ps": loop.tie_pp(record["error_s"][-window:]) * 1e12, "offset_ps": float(offset_ps),
            "offset": trimmed}


def tie_pp(params, offsets_ps=OFFSETS_PS):
    """Worst TIE over static offsets of up to 8 ps, because the idle pattern depends on the trimmed offset."""
    return worst([tie_case(params, offset) for offset in offsets_ps], "tie_pp_ps")


def tie_sweep(params, scales=(0.8, 1.0, 1.2), t_lsbs=(50e-12, 55e-12), offsets_ps=OFFSETS_PS):
    """Worst TIE at DCO gains scaled about the table's and at each t_lsb."""
    rows = []
    for scale in scales:
        for t_lsb in t_lsbs:
            case = dict(parameters.with_gain(params, scale), t_lsb_s=t_lsb)
            rows.append(dict(tie_pp(case, offsets_ps), gain_scale=scale, t_lsb_ps=t_lsb * 1e12))
    return rows


def figures(params, ns=(14, 16, 18)):
    """Every figure of the model at one corner, jitter and TIE at the parameters' N.

    The cold start is the worst over ns, with the N, release phase and residual frequency error of the
    case that gave it (see sequencer.cold_start).
    """
    parameters.check(params)
    result = dict(noise.jitter(params))
    crossover, margin = loop.margins(params)
    acquisition, acquisition_margin = loop.margins(params, gear="acquisition")
    result.update({
        "tracking_crossover_mhz": crossover / 1e6,
        "tracking_phase_margin_deg": margin,
        "acquisition_crossover_mhz": acquisition / 1e6,
        "acquisition_phase_margin_deg": acquisition_margin,
    })
    result["tie_pp_ps"] = tie_pp(params)["tie_pp_ps"]
    start = sequencer.cold_start(params, ns=ns)
    result.update({
        "cold_start_us": start["cold_start_us"],
        "cold_start_n": start["n"],
        "cold_start_release_ps": start["release_ps"],
        "cold_start_residual_pct": start["residual_pct"],
        "cold_start_lock_us": start["lock_us"],
    })
    return result


def main():
    parser = argparse.ArgumentParser(description="Figures of the phase-domain model.")
    parser.add_argument("params", nargs="?", help="parameters as JSON; typical if left out")
    parser.add_argument("--tie-sweep", action="store_true", help="worst TIE at gain and t_lsb corners")
    parser.add_argument("--registers", type=int, help="loop_delay_cycles instead of the parameters'")
    parser.add_argument("--gains", help="kp,ki,kp_acquire,ki_acquire codes instead of the parameters'")
    arguments = parser.parse_args()

    params = parameters.load(arguments.params) if arguments.params else parameters.typical()
    if arguments.registers:
        params["loop_delay_cycles"] = arguments.registers
    if arguments.gains:
        codes = [int(value) for value in arguments.gains.split(",")]
        for key, value in zip(("kp_code", "ki_code", "kp_acquire_code", "ki_acquire_code"), codes):
            params[key] = value

    if arguments.tie_sweep:
        for row in tie_sweep(params, t_lsbs=(47e-12, 50e-12, 55e-12)):
            print(f"gain {row['gain_scale']:.1f} t_lsb {row['t_lsb_ps']:.0f} ps: tie_pp_ps = {row['tie_pp_ps']:.1f} "
                  f"at offset {row['offset_ps']:+.1f} ps (o = {row['offset']}/256)")
        return 0
    for name, value in figures(params).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
