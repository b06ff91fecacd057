import numpy as np

LOW_THRESHOLD = 0.3    # of vdd
HIGH_THRESHOLD = 0.7   # of vdd
MIN_SPUR_PERIODS = 4   # reference periods in a spur window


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


def held_cycles(errors, limit=30e-12, locked=True):
    """Reference cycles at the end of the run with |dt| within the limit, counted back from the last."""
    errors = _vector(errors, "phase errors")
    limit = _positive(limit, "limit")
    if not locked:
        return 0
    outside = np.flatnonzero(np.abs(errors) > limit)
    return int(errors.size if outside.size == 0 else errors.size - 1 - outside[-1])


def lock_flag(t, v, at_time, vdd):
    t, v = _waveform(t, v, "lock")
    vdd = _positive(vdd, "vdd")
    if not t[0] <= at_time <= t[-1]:
        raise MeasurementError(f"{at_time:.6g} s is outside the data, {t[0]:.6g} to {t[-1]:.6g} s")
    level = float(np.interp(at_time, t, v))
    if level >= HIGH_THRESHOLD * vdd:
        return True
    if level <= LOW_THRESHOLD * vdd:
        return False
    raise MeasurementError(f"lock is {level:.3f} V at {at_time:.6g} s, between logic thresholds")


# JITTER AND SPUR

def _line(edges, period):
    index = np.arange(edges.size, dtype=float)
    if period is None:
        slope, offset = np.polyfit(index, edges, 1)
        return offset + slope * index, slope
    return np.mean(edges - period * index) + period * index, period


def tie(edges, period=None):
    """TIE of rising edges against an ideal clock: fitted by least squares, or of the given period."""
    edges = _increasing(edges, "edges", 3)
    if period is not None:
        period = _positive(period, "period")
    _regular(edges, period or float(np.median(np.diff(edges))), "edges")
    ideal, _ = _line(edges, period)
    return edges - ideal


def tie_pp(edges, period=None):
    error = tie(edges, period)
    return float(error.max() - error.min())


def spur_dbc(edges, f_out, f_offset=50e6):
    """Spur at f_offset from the periodic part of the TIE, as narrowband FM: 20*log10(pi*f_out*A).

    The edges are taken as samples at the output rate, so their count must span a whole number of
    f_offset periods.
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

    _regular(edges, 1 / f_out, "edges")
    _, period = _line(edges, None)
    if abs(period * f_out - 1) > 0.01:
        raise MeasurementError(f"edges run at {1 / period:.6g} Hz, not at f_out {f_out:.6g} Hz")

    # The line and the sinusoid are fitted together, because a line fitted alone over a few
    # periods takes part of the sine with it.
    index = np.arange(edges.size, dtype=float)
    phase = 2 * np.pi * f_offset * index / f_out
    basis = np.column_stack([np.ones_like(index), index, np.cos(phase), np.sin(phase)])
    solution, *_ = np.linalg.lstsq(basis, edges, rcond=None)
    amplitude = float(np.hypot(solution[2], solution[3]))
    if amplitude == 0:
        return float("-inf")
    beta = 2 * np.pi * f_out * amplitude
    return float(20 * np.log10(beta / 2))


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
