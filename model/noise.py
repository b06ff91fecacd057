import math

import control
import numpy as np

from model import loop
from model import params as parameters

BAND = (10e3, 25e6)
POINTS = 2000
QUANTISATION_VARIANCE = 1.0 / 3.0   # one bit of +-1, error uniform over a step of 2
MODEL_TERMS = ("quantisation", "dac_truncation")


def offsets(band=BAND, points=POINTS):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def integrate_ps(frequency_hz, phase_psd, f_carrier_hz):
    """rms jitter in ps from a one-sided phase PSD in rad^2/Hz, by the trapezoid rule."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    phase_psd = np.asarray(phase_psd, dtype=float)
    if frequency_hz.shape != phase_psd.shape or frequency_hz.size < 2 or np.any(np.diff(frequency_hz) <= 0):
        raise ValueError("PSD needs increasing offsets and one value at each")
    if not np.all(np.isfinite(phase_psd)) or np.any(phase_psd < 0):
        raise ValueError("PSD holds a value that is not a power")
    power = np.sum((phase_psd[1:] + phase_psd[:-1]) / 2 * np.diff(frequency_hz))
    return float(math.sqrt(power) / (2 * math.pi * f_carrier_hz) * 1e12)


def source_psd(entries, frequency_hz, band=BAND):
    """One source's entries at the given offsets, in log-log between its points.

    An fm or input source whose PSD is zero at every point, a group with no device in it, stays zero. A phase
    source is in dB, where zero is a level.
    """
    entries = parameters.noise_sources(entries)
    if len(entries) != 1:
        raise ValueError(f"noise of {', '.join(entries)} given as one source")
    source, entries = next(iter(entries.items()))
    points = np.array([entry["offset_hz"] for entry in entries], dtype=float)
    if points[0] > band[0] * 1.0001 or points[-1] < band[1] * 0.9999:
        raise ValueError(f"noise of {source} does not cover {band[0]:g} to {band[1]:g} Hz")
    kind = entries[0]["kind"]
    values = np.array([entry["psd"] for entry in entries], dtype=float)
    if kind == "phase":
        level = np.interp(np.log10(frequency_hz), np.log10(points), values)
        return kind, 10 ** (level / 10)
    if np.all(values == 0):
        return kind, np.zeros(np.shape(frequency_hz))
    if np.any(values <= 0):
        raise ValueError(f"noise of {source} has a PSD that is not positive")
    return kind, 10 ** np.interp(np.log10(frequency_hz), np.log10(points), np.log10(values))


def transfers(params, frequency_hz, **options):
    """Loop gain G at the offsets, from the discrete loop, as complex values."""
    gain = loop.loop_gain(params, **options)
    response = control.frequency_response(gain, 2 * np.pi * np.asarray(frequency_hz))
    return np.asarray(response.complex).ravel()


def by_source(params, band=BAND, points=POINTS, **options):
    """Output phase PSD (rad^2/Hz, one-sided) of every source, and of the modulator's quantisation."""
    f_carrier = parameters.f_out(params)
    frequency = offsets(band, points)
    gain = transfers(params, frequency, **options)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    to_phase = (2 * math.pi * f_carrier) ** 2

    groups = parameters.noise_sources(params["noise"])
    taken = sorted(set(groups) & set(MODEL_TERMS))
    if taken:
        raise ValueError(f"measured noise named {', '.join(taken)}, a term of the model's own")
    result = {}
    for source, entries in groups.items():
        kind, psd = source_psd(entries, frequency, band)
        if kind == "phase":
            result[source] = 2 * psd * high_pass
        elif kind == "fm":
            result[source] = psd * (f_carrier / frequency) ** 2 * high_pass
        else:
            result[source] = psd * to_phase * low_pass

    # first-order shaped quantisation, referred to the detector input as time error
    period = 1 / params["f_ref_hz"]
    shaping = np.abs(1 - np.exp(-2j * math.pi * frequency * period)) ** 2
    quantisation = params["t_lsb_s"] ** 2 * QUANTISATION_VARIANCE * 2 * period * shaping
    result["quantisation"] = quantisation * to_phase * low_pass

    # DAC truncation with error feedback: the DCO integrates a first-order shaped error into white time error
    kdco_hz = options.get("kdco_hz")
    if kdco_hz is None:
        band, code = parameters.operating_point(params)
        kdco_hz = parameters.kdco(params, band, code)
    step = period * kdco_hz / f_carrier
    result["dac_truncation"] = step ** 2 / 12 * 2 * period * to_phase * high_pass
    return frequency, result


def total(sources):
    """The output phase PSD of all sources together."""
    return sum(sources.values())


def jitter(params, **options):
    """Integrated jitter in ps, 10 kHz to 25 MHz, in all and by source (jitter_<source>_ps)."""
    f_carrier = parameters.f_out(params)
    frequency, sources = by_source(params, **options)
    figures = {f"jitter_{source}_ps": integrate_ps(frequency, psd, f_carrier) for source, psd in sources.items()}
    if "jitter_rms_ps" in figures:
        raise ValueError("a noise source named rms")
    figures["jitter_rms_ps"] = integrate_ps(frequency, total(sources), f_carrier)
    return figures
