import numpy as np

LOW_THRESHOLD = 0.3    # of vdd
HIGH_THRESHOLD = 0.7   # of vdd
MIN_SPUR_PERIODS = 4   # reference periods in a spur window
WRONG_RATE = 0.01      # edges this far off f_out are another clock


class MeasurementError(ValueError):
    pass


# INPUT CHECKS

def _vector(values, name, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < least:
        raise MeasurementError(f"{name}: {array.size} values, need at least {least}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: NaN or infinite value")
    return array


def _increasing(values, name, least=1):
    array = _vector(values, name, least)
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name}: times are not strictly increasing")
    return array


def _waveform(t, v, name="v"):
    t = _increasing(t, "time", 2)
    v = _vector(v, name, 2)
    if t.size != v.size:
        raise MeasurementError(f"time has {t.size} points and {name} has {v.size}")
    return t, v


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name} must be a positive number, got {value}")
    return value


def _regular(edges, period, name):
    """Every interval must lie within half a period of the period, so a lost or doubled edge shows."""
    intervals = np.diff(edges)
    bad = np.flatnonzero(np.abs(intervals - period) > 0.5 * period)
    if bad.size:
        index = bad[0]
        raise MeasurementError(f"{name}: interval of {intervals[index]:.4g} s after the edge at "
                               f"{edges[index]:.6g} s against a period of {period:.4g} s")


# EDGES

def crossings(t, v, level, rising=True):
    t, v = _waveform(t, v)
    if rising:
        index = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    else:
        index = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level):
    edges = crossings(t, v, level)
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} rising crossings of {level} V, need at least 2")
    return (edges.size - 1) / (edges[-1] - edges[0])


# PHASE ERROR AND LOCK

def phase_errors(ref_edges, fb_edges, period):
    """dt = t_fb - t_ref for each reference edge, positive when fb is late.

    Each reference edge must have exactly one fb edge within half a period, and every fb edge between
    the first and last reference windows must belong to one.
    """
    period = _positive(period, "period")
    ref = _increasing(ref_edges, "reference edges")
    fb = _increasing(fb_edges, "fb edges")
    _regular(ref, period, "reference edges")
    half = 0.5 * period

    first = np.searchsorted(fb, ref - half, side="right")
    after = np.searchsorted(fb, ref + half, side="right")
    count = after - first
    if np.any(count == 0):
        time = ref[np.flatnonzero(count == 0)[0]]
        raise MeasurementError(f"no fb edge within half a period of the reference edge at {time:.6g} s")
    if np.any(count > 1):
        time = ref[np.flatnonzero(count > 1)[0]]
        raise MeasurementError(f"{count.max()} fb edges within half a period of the reference edge at {time:.6g} s")

    inside = np.count_nonzero((fb > ref[0] - half) & (fb <= ref[-1] + half))
    if inside != ref.size:
        raise MeasurementError(f"{inside} fb edges for {ref.size} reference edges")
    return fb[first] - ref


def held_cycles(errors, flags, limit=30e-12):
    """Reference cycles at the end of the run with |dt| within the limit and lock asserted in that cycle."""
    errors = _vector(errors, "phase errors")
    flags = np.asarray(flags)
    if flags.shape != errors.shape:
        raise MeasurementError(f"{flags.size} lock flags for {errors.size} phase errors")
    if flags.dtype != bool:
        raise MeasurementError(f"lock flags must be booleans, got {flags.dtype}")
    limit = _positive(limit, "limit")
    held = (np.abs(errors) <= limit) & flags
    missed = np.flatnonzero(~held)
    return int(errors.size if missed.size == 0 else errors.size - 1 - missed[-1])


def lock_cycle(flags):
    """First cycle from which lock stays asserted to the end, or None."""
    flags = np.asarray(flags)
    if flags.ndim != 1 or flags.size == 0 or flags.dtype != bool:
        raise MeasurementError("lock flags must be a non-empty 1-D array of booleans")
    if not flags[-1]:
        return None
    low = np.flatnonzero(~flags)
    return int(0 if low.size == 0 else low[-1] + 1)


def lock_flags(t, v, times, vdd):
    """The lock output at each of the given times, which must find it at a logic level."""
    t, v = _waveform(t, v, "lock")
    vdd = _positive(vdd, "vdd")
    times = _vector(times, "sample times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasurementError(f"sample times {times.min():.6g} to {times.max():.6g} s are outside the data, "
                               f"{t[0]:.6g} to {t[-1]:.6g} s")
    levels = np.interp(times, t, v)
    between = np.flatnonzero((levels > LOW_THRESHOLD * vdd) & (levels < HIGH_THRESHOLD * vdd))
    if between.size:
        index = between[0]
        raise MeasurementError(f"lock is {levels[index]:.3f} V at {times[index]:.6g} s, between logic thresholds")
    return levels >= HIGH_THRESHOLD * vdd


def lock_flag(t, v, at_time, vdd):
    return bool(lock_flags(t, v, [at_time], vdd)[0])


# JITTER AND SPUR

def tie(edges, period):
    """TIE of rising edges against an ideal clock of the given period, with only the mean removed."""
    edges = _increasing(edges, "edges", 3)
    period = _positive(period, "period")
    _regular(edges, period, "edges")
    error = edges - period * np.arange(edges.size)
    return error - error.mean()


def tie_pp(edges, period):
    error = tie(edges, period)
    return float(error.max() - error.min())


def spur_dbc(edges, f_out, f_offset=50e6):
    """Spur at f_offset from the TIE against the ideal period 1/f_out, as narrowband FM: 20*log10(pi*f_out*A).

    The edges are taken as samples at the output rate, so their count must span a whole number of
    f_offset periods. No line is fitted, so an error of frequency stays in the TIE and raises the figure.
    """
    edges = _increasing(edges, "edges", 3)
    f_out = _positive(f_out, "f_out")
    f_offset = _positive(f_offset, "f_offset")
    if f_offset >= f_out / 2:
        raise MeasurementError(f"offset {f_offset:.4g} Hz is not below half of f_out {f_out:.4g} Hz")
    periods = edges.size * f_offset / f_out
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasurementError(f"{edges.size} edges span {periods:.4f} periods of {f_offset:.4g} Hz, not a whole number")
    if round(periods) < MIN_SPUR_PERIODS:
        raise MeasurementError(f"{edges.size} edges span {round(periods)} periods, need {MIN_SPUR_PERIODS}")

    # a wrong N or f_out is refused; a smaller error of frequency stays in the figure
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    if abs(period * f_out - 1) > WRONG_RATE:
        raise MeasurementError(f"edges run at {1 / period:.6g} Hz, not at f_out {f_out:.6g} Hz")
    error = tie(edges, 1 / f_out)
    phase = 2 * np.pi * f_offset * np.arange(edges.size) / f_out
    amplitude = 2 * abs(np.mean(error * np.exp(-1j * phase)))
    if amplitude == 0:
        return float("-inf")
    beta = 2 * np.pi * f_out * amplitude
    return float(20 * np.log10(beta / 2))


# SLICE

def cycle_counts(clock_edges, fb_edges):
    """Clock edges in each feedback period, (fb[k], fb[k+1]]."""
    clock = _increasing(clock_edges, "clock edges", 2)
    fb = _increasing(fb_edges, "fb edges", 2)
    if clock[0] > fb[0] or clock[-1] < fb[-1]:
        raise MeasurementError(f"clock edges from {clock[0]:.6g} to {clock[-1]:.6g} s do not span the fb edges "
                               f"from {fb[0]:.6g} to {fb[-1]:.6g} s")
    index = np.searchsorted(clock, fb, side="right")
    return np.diff(index)


def correction_sign(codes, codes_stepped, step_s, kdco):
    """+1 when the code of the stepped run moves against the step's phase error, -1 when with it, 0 if still.

    step_s is the change of phase error (fb minus reference) that the step made, kdco the DCO's gain in
    Hz per LSB. A late fb (step_s > 0) needs a faster DCO, so the code must rise when kdco > 0.
    """
    codes = _vector(codes, "codes")
    codes_stepped = _vector(codes_stepped, "stepped codes")
    if codes.size != codes_stepped.size:
        raise MeasurementError(f"{codes.size} codes against {codes_stepped.size} stepped codes")
    step_s = float(step_s)
    kdco = float(kdco)
    if not np.isfinite(step_s) or step_s == 0:
        raise MeasurementError(f"step must be a non-zero time, got {step_s}")
    if not np.isfinite(kdco) or kdco == 0:
        raise MeasurementError(f"DCO gain must be non-zero, got {kdco}")
    moved = float(np.sum(codes_stepped - codes))
    return int(np.sign(moved) * np.sign(step_s) * np.sign(kdco))


# POWER

def power_mw(t, v, i, t_start, t_stop):
    """Mean supply power in mW over [t_start, t_stop].

    i is the current that the supply delivers out of its + terminal, which is -i(vsource) in ngspice
    terms. A negative mean is taken as a sign slip and raises.
    """
    t, v = _waveform(t, v)
    _, i = _waveform(t, i, "i")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasurementError(f"window {t_start:.6g} to {t_stop:.6g} s is not inside the data, "
                               f"{t[0]:.6g} to {t[-1]:.6g} s")

    power = v * i
    keep = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[keep], [t_stop]])
    values = np.concatenate([[np.interp(t_start, t, power)], power[keep], [np.interp(t_stop, t, power)]])
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    mean = energy / (t_stop - t_start)
    if mean < 0:
        raise MeasurementError(f"mean power {mean * 1e3:.4g} mW is negative: pass -i(vsource)")
    return float(mean * 1e3)
