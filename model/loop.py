import cmath
import math

import control
import numpy as np

from model import logic
from model import params as parameters
from model.plant import Plant


# CYCLE-BY-CYCLE LOOP
def simulate(params, cycles, error_s=0.0, freq_error_hz=0.0, code=None, integral=None, range_sel=0,
             offset=0, gear="tracking", band=None, integrator=0.0, seed=1, noisy=False, temperature=None):
    """Closed loop from a start state, with the filter and lock detector of the RTL.

    The phase error is fb minus reference at each reference edge. freq_error_hz is the DCO's error at
    the start code. temperature, if given, is a function of the cycle index.
    """
    if band is None or code is None:
        chosen_band, chosen_code = parameters.operating_point(params)
        band = chosen_band if band is None else band
        code = int(round(chosen_code)) if code is None else code
    plant = Plant(params, seed=seed, noisy=noisy)
    target = parameters.f_out(params) + freq_error_hz
    plant.frequency_offset_hz = target - parameters.frequency(params, band, code)
    plant.start_in_lock(error_s, integrator=integrator, n_sel=(params["n"] - 14) // 2, band=band, code=code,
                        range_sel=range_sel)

    loop_filter = logic.LoopFilter()
    loop_filter.load(code)
    if integral is not None:
        loop_filter.integral = int(integral)
    detect = logic.LockDetect()
    kp, ki = logic.gains(params, gear)

    # registers between the sampled bit and the DAC lines
    pipeline = [code] * (int(params["loop_delay_cycles"]) - 1)
    record = {name: np.zeros(cycles) for name in ("error_s", "code", "integral", "bit", "lock", "f_dco_hz")}
    bit = plant.bit
    for cycle in range(cycles):
        # logic at the reference edge
        new_code = loop_filter.clock(bit, offset, kp, ki, range_sel)
        lock = detect.clock(bit, offset)
        pipeline.append(new_code)
        dac = pipeline.pop(0)

        # analog until the next edge
        temp_c = temperature(cycle) if temperature else None
        result = plant.step(band, dac, range_sel, 0, 0, 1, (params["n"] - 14) // 2, temp_c)
        bit = result["b"]
        record["error_s"][cycle] = result["phase_error_s"]
        record["code"][cycle] = new_code
        record["integral"][cycle] = loop_filter.integral / 64.0
        record["bit"][cycle] = bit
        record["lock"][cycle] = lock
        record["f_dco_hz"][cycle] = result["f_dco_hz"]
    return record


def tie_pp(errors):
    """Peak-to-peak TIE against the ideal period, mean removed, from the phase error at each edge.

    The DCO runs at one frequency between reference edges, so its own edges lie on straight lines
    between these points and never pass outside them.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("TIE needs a phase error at every cycle")
    centred = errors - errors.mean()
    return float(centred.max() - centred.min())


# LINEAR LOOP
def loop_gain(params, kdco_hz=None, range_multiplier=1, gear="tracking"):
    """Open-loop gain per reference cycle, from phase error back to phase error, as a control TF.

    The bit decided in cycle n reaches the DAC lines loop_delay_cycles edges later, and the DCO
    integrates the code over the cycle that follows.
    """
    if kdco_hz is None:
        band, code = parameters.operating_point(params)
        kdco_hz = parameters.kdco(params, band, code)
    period = 1.0 / params["f_ref_hz"]
    kp_code, ki_code = logic.gains(params, gear)
    kp = kp_code / 16.0
    ki = ki_code / 256.0
    detector = 1.0 / (range_multiplier * params["t_lsb_s"])
    dco = period * kdco_hz * range_multiplier / parameters.f_out(params)
    z = control.tf([1, 0], [1], period)
    delay = int(params["loop_delay_cycles"])
    controller = kp * (1 + z ** -1) / 2 + ki * z ** -1 / (1 - z ** -1)
    return detector * controller * z ** -delay * dco * z ** -1 / (1 - z ** -1)


def crossing(gain, points=4000):
    """Crossover in Hz and phase margin in degrees of a discrete loop gain, below half its sampling rate.

    The gain is read on a logarithmic grid from a millionth of the sampling rate and each crossing of unity
    refined by bisection. With several crossings the highest is the crossover and the phase margin is the
    least of all. A gain that never crosses unity fails.
    """
    period = gain.dt
    if not period:
        raise ValueError("the loop gain is not a discrete system")
    nyquist = 0.5 / period
    frequency = np.logspace(math.log10(nyquist * 2e-6), math.log10(nyquist), points)[:-1]

    def response(f):
        return complex(gain(np.exp(2j * math.pi * f * period)))

    level = np.abs(np.asarray(gain(np.exp(2j * math.pi * frequency * period))).ravel()) - 1
    if not np.all(np.isfinite(level)):
        raise ValueError("the loop gain is not finite below half the sampling rate")
    changes = np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:]))
    if changes.size == 0:
        raise ValueError(f"the loop gain never crosses unity from {frequency[0]:.4g} to {nyquist:.4g} Hz")
    crossings = []
    for index in changes:
        low, high = frequency[index], frequency[index + 1]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if (abs(response(middle)) > 1) == (level[index] > 0):
                low = middle
            else:
                high = middle
        crossings.append(math.sqrt(low * high))
    margins = [(math.degrees(cmath.phase(response(f))) + 360) % 360 - 180 for f in crossings]
    return float(crossings[-1]), float(min(margins))


def margins(params, **options):
    """Crossover frequency in Hz and phase margin in degrees of the linear loop."""
    return crossing(loop_gain(params, **options))


def closed_loop(params, **options):
    """Phase error at the PFD for a phase step of the reference, as a control TF."""
    gain = loop_gain(params, **options)
    return control.feedback(1, gain)
