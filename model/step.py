import numpy as np

from model import loop
from model import params as parameters

WINDOW = 12   # reference cycles compared, about 1.7 time constants at 1.5 MHz


def response(params, start_error_s, freq_error_hz, preset_code, offset, cycles, band=None):
    """Phase error at each reference edge (s) after a step, in the tracking gear.

    The loop starts in band (the operating point's if None) at preset_code with its integral there, the
    integrator balanced, and the first fb edge start_error_s after the first reference edge (positive when
    fb is late). freq_error_hz is the DCO's error at preset_code, and offset the trimmed o in 1/256 units.
    """
    if band is None:
        band, _ = parameters.operating_point(params)
    record = loop.simulate(params, cycles, error_s=start_error_s, freq_error_hz=freq_error_hz,
                           code=int(preset_code), band=band, offset=int(offset))
    return record["error_s"]


def error_pct(model_errors, transistor_errors):
    """Step error in %, the rms difference over the first 12 cycles relative to the transistor's rms there.

    Both arrays hold the phase error at each reference edge from the first edge of the step on. Over 12
    cycles the response is far above the modulator's quantisation, so a loop gain of half or twice the
    nominal reads about 50 % and 100 %, while the trimmed offset and t_lsb move it by under 20 %.
    """
    model = np.asarray(model_errors, dtype=float)
    transistor = np.asarray(transistor_errors, dtype=float)
    if model.ndim != 1 or transistor.ndim != 1 or min(model.size, transistor.size) < WINDOW:
        raise ValueError(f"step error needs {WINDOW} cycles of each response")
    model, transistor = model[:WINDOW], transistor[:WINDOW]
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise ValueError("a response holds a cycle without a phase error")
    scale = np.sqrt(np.mean(transistor ** 2))
    if scale == 0:
        raise ValueError("the transistor response has no step")
    return float(100 * np.sqrt(np.mean((model - transistor) ** 2)) / scale)
