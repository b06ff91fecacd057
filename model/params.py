import json
import math
import pathlib

import numpy as np

KEYS = ("corner", "temp_c", "vdd", "f_ref_hz", "n", "dac_codes", "band_f_hz", "t_lsb_s", "offset_s",
        "divider_delay_s", "loop_delay_cycles", "drift", "noise")
NOISE_KINDS = ("phase", "fm", "input")
BANDS = 16
CODES = 2048

# RTL FIXED POINT
KP_CODE = 64        # 4.4 unsigned, 4.0 LSB for 1.5 MHz at 94 kHz per LSB
KI_CODE = 49        # 0.8 unsigned, 0.19 LSB, zero at a quarter of the crossover
KP_ACQUIRE_CODE = 94
KI_ACQUIRE_CODE = 105
CLAMP_LSB = 5.0
RANGES = (1, 2, 8, 32)
N_BY_SELECT = {0: 14, 1: 16, 2: 18, 3: 18}


class ParameterError(ValueError):
    pass


def _ring(code, top_hz, fine_ratio, unit_ratio, band):
    # f = I(code) / C(band), with k unit capacitors on each node
    current = 1.0 + fine_ratio * np.asarray(code, dtype=float) / (CODES - 1)
    return top_hz / (1.0 + fine_ratio) * current / (1.0 + unit_ratio * band)


def typical():
    """Parameters at tt, 1.8 V, 27 degrees C, from the schematic's block figures where they exist.

    The band table is a capacitor-ratio fit to the DCO bench's ends (438 MHz at band 15, code 0, and
    1395 MHz at band 0, full code) and its gain at 800 MHz (94.3 kHz per LSB). The drift table is the
    compensated ring's budget, and the noise entries are the jitter budget's, until the model bench
    measures them.
    """
    top = 1395e6
    bottom = 438e6
    fine = 0.283                                    # 94 kHz per LSB at 800 MHz
    unit = (top / (1.0 + fine) / bottom - 1.0) / (BANDS - 1)
    codes = list(range(0, CODES, 64)) + [CODES - 1]
    bands = [[float(f) for f in _ring(codes, top, fine, unit, band)] for band in range(BANDS)]

    # DCO device noise, -92 dBc/Hz at 1 MHz with a 200 kHz flicker corner
    offsets = [1e3, 3e3, 1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8]
    dco = [-92.0 + 20 * math.log10(1e6 / f) + 10 * math.log10(1 + 2e5 / f) - 10 * math.log10(1 + 2e5 / 1e6)
           for f in offsets]
    # bias and DAC current as FM, 1.8e-7 per root Hz behind the 20 kHz filter
    fm = [(1.8e-7) ** 2 / (1 + (f / 2e4) ** 2) for f in offsets]
    # reference, receiver, divider, PFD and comparator as white time error
    reference = [2.2e-30 for _ in offsets]

    noise = ([{"source": "dco", "kind": "phase", "offset_hz": f, "psd": p} for f, p in zip(offsets, dco)]
             + [{"source": "bias", "kind": "fm", "offset_hz": f, "psd": p} for f, p in zip(offsets, fm)]
             + [{"source": "reference", "kind": "input", "offset_hz": f, "psd": p} for f, p in zip(offsets, reference)])

    return {
        "corner": "tt",
        "temp_c": 27.0,
        "vdd": 1.8,
        "f_ref_hz": 50e6,
        "n": 16,
        "dac_codes": codes,
        "band_f_hz": bands,
        "t_lsb_s": 50e-12,
        "offset_s": 3e-12,
        "divider_delay_s": 400e-12,
        "loop_delay_cycles": 1,
        "drift": {"temp_c": [-40.0, 27.0, 125.0], "f_ratio": [0.982, 1.0, 1.018]},
        "noise": noise,
        "kp_code": KP_CODE,
        "ki_code": KI_CODE,
        "kp_acquire_code": KP_ACQUIRE_CODE,
        "ki_acquire_code": KI_ACQUIRE_CODE,
        "clamp_lsb": CLAMP_LSB,
        "comparator_noise_lsb": 0.025,
    }


def check(params):
    """Raises ParameterError on a missing key or a table that does not fit."""
    if not isinstance(params, dict):
        raise ParameterError("parameters must be a dict")
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ParameterError(f"missing {', '.join(missing)}")
    codes = np.asarray(params["dac_codes"], dtype=float)
    if codes.ndim != 1 or len(codes) < 2 or np.any(np.diff(codes) <= 0):
        raise ParameterError("dac_codes must be an increasing list")
    table = np.asarray(params["band_f_hz"], dtype=float)
    if table.shape != (BANDS, len(codes)):
        raise ParameterError(f"band_f_hz must be {BANDS} lists of {len(codes)} frequencies")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ParameterError("band_f_hz holds a value that is not a positive frequency")
    for name in ("f_ref_hz", "t_lsb_s"):
        value = params[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ParameterError(f"{name} must be a positive number")
    for name in ("offset_s", "divider_delay_s", "temp_c", "vdd"):
        value = params[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} must be a number")
    if params["n"] not in (14, 16, 18):
        raise ParameterError("n must be 14, 16 or 18")
    drift = params["drift"]
    if (not isinstance(drift, dict) or len(drift.get("temp_c", [])) != len(drift.get("f_ratio", [1]))
            or len(drift.get("temp_c", [])) < 1 or np.any(np.diff(drift["temp_c"]) <= 0)):
        raise ParameterError("drift needs increasing temp_c and one f_ratio for each")
    noise_sources(params["noise"])
    return params


def noise_sources(entries):
    """The noise entries by source, in the order given.

    A source's entries come together, at rising offsets and of one kind, so that a second source of the
    same name fails here rather than merging into the first.
    """
    sources, last = {}, None
    for entry in entries:
        if set(entry) != {"source", "kind", "offset_hz", "psd"} or entry["kind"] not in NOISE_KINDS:
            raise ParameterError(f"noise entry {entry!r} is not understood")
        if not entry["offset_hz"] > 0:
            raise ParameterError(f"noise entry {entry!r} has no positive offset")
        source = entry["source"]
        if source in sources and source != last:
            raise ParameterError(f"noise of {source} comes twice, apart")
        if source in sources and entry["offset_hz"] <= sources[source][-1]["offset_hz"]:
            raise ParameterError(f"noise of {source} does not rise in offset at {entry['offset_hz']:g} Hz")
        if source in sources and entry["kind"] != sources[source][-1]["kind"]:
            raise ParameterError(f"noise of {source} mixes kinds")
        sources.setdefault(source, []).append(entry)
        last = source
    return sources


def load(path):
    try:
        params = json.loads(pathlib.Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    return check(from_file(params))


def to_file(params):
    """The parameters as saved: the noise as one item for each source, with its offsets and PSD as lists."""
    saved = dict(params)
    saved["noise"] = [{"source": source, "kind": entries[0]["kind"],
                       "offset_hz": [entry["offset_hz"] for entry in entries],
                       "psd": [entry["psd"] for entry in entries]}
                      for source, entries in noise_sources(params["noise"]).items()]
    return saved


def from_file(saved):
    """The parameters with the saved noise back as one entry for each offset."""
    if not isinstance(saved, dict) or not isinstance(saved.get("noise"), list):
        raise ParameterError("parameters without a noise list")
    noise = []
    for item in saved["noise"]:
        if (not isinstance(item, dict) or set(item) != {"source", "kind", "offset_hz", "psd"}
                or not isinstance(item["offset_hz"], list) or not isinstance(item["psd"], list)
                or len(item["offset_hz"]) != len(item["psd"])):
            raise ParameterError(f"saved noise {str(item)[:80]} is not understood")
        noise += [{"source": item["source"], "kind": item["kind"], "offset_hz": offset, "psd": psd}
                  for offset, psd in zip(item["offset_hz"], item["psd"])]
    return dict(saved, noise=noise)


def text(value, indent=""):
    """JSON with one line for each key, noise entry and band; a list of numbers stays on its line."""
    inner = indent + " "
    if isinstance(value, dict) and value:
        items = [f"{inner}{json.dumps(key)}: {text(item, inner)}" for key, item in value.items()]
        return "{\n" + ",\n".join(items) + f"\n{indent}}}"
    if isinstance(value, list) and any(isinstance(item, (dict, list)) for item in value):
        items = [inner + json.dumps(item) for item in value]
        return "[\n" + ",\n".join(items) + f"\n{indent}]"
    return json.dumps(value)


def save(params, path):
    pathlib.Path(path).write_text(text(to_file(check(params))) + "\n")


# DERIVED FIGURES
def f_out(params):
    return params["n"] * params["f_ref_hz"]


def drift_ratio(params, temp_c):
    drift = params["drift"]
    return float(np.interp(temp_c, drift["temp_c"], drift["f_ratio"]))


def frequency(params, band, code, temp_c=None):
    """DCO frequency of a band at a code, linear between table points, at a temperature."""
    table = np.asarray(params["band_f_hz"][int(band)], dtype=float)
    value = float(np.interp(code, params["dac_codes"], table))
    if temp_c is None:
        temp_c = params["temp_c"]
    return value * drift_ratio(params, temp_c) / drift_ratio(params, params["temp_c"])


def kdco(params, band, code):
    """DCO gain in Hz per LSB at a band and code, from the table's local slope."""
    codes = np.asarray(params["dac_codes"], dtype=float)
    table = np.asarray(params["band_f_hz"][int(band)], dtype=float)
    index = int(np.clip(np.searchsorted(codes, code) - 1, 0, len(codes) - 2))
    return float((table[index + 1] - table[index]) / (codes[index + 1] - codes[index]))


def operating_point(params, f_target_hz=None):
    """Band whose mid-code frequency is nearest the target, and the code that reaches it."""
    target = f_out(params) if f_target_hz is None else f_target_hz
    best = None
    for band in range(BANDS):
        table = np.asarray(params["band_f_hz"][band], dtype=float)
        if not table[0] <= target <= table[-1]:
            continue
        code = float(np.interp(target, table, params["dac_codes"]))
        if best is None or abs(code - (CODES - 1) / 2) < abs(best[1] - (CODES - 1) / 2):
            best = (band, code)
    if best is None:
        raise ParameterError(f"no band reaches {target / 1e6:.1f} MHz")
    return best


def with_gain(params, scale):
    """Copy whose DCO gain is scaled about 800 MHz in every band, for gain corners of the loop."""
    changed = json.loads(json.dumps(params))
    target = f_out(params)
    for band, table in enumerate(changed["band_f_hz"]):
        changed["band_f_hz"][band] = [target + (f - target) * scale for f in table]
    return changed
