"""Edge, pulse and bit measurements on sampled waveforms, for the stand-in checks."""

import numpy as np


class MeasureError(ValueError):
    pass


def waveform(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape:
        raise MeasureError(f"time {time.shape} and wave {wave.shape} do not match")
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("samples are not all finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, wave


def crossings(time, wave, level, edge):
    """Times where wave crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    time, wave = waveform(time, wave)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge {edge!r} is neither rise nor fall")
    above = wave > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = wave[index], wave[index + 1]
    return time[index] + (level - start) * (time[index + 1] - time[index]) / (stop - start)


def periods(times, count=2):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < count:
        raise MeasureError(f"{times.size} edges, at least {count} needed")
    return np.diff(times)


def pulse_widths(time, wave, level):
    """Width of every whole high pulse: each rising crossing to the next falling one."""
    rises = crossings(time, wave, level, "rise")
    falls = crossings(time, wave, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasureError("no whole pulse")
    return np.array(widths)


def transition_times(time, wave, low, high, edge):
    """10-90 style transition times between levels low and high, for each whole edge."""
    if not low < high:
        raise MeasureError(f"low {low} is not below high {high}")
    first, last = (low, high) if edge == "rise" else (high, low)
    starts = crossings(time, wave, first, edge)
    ends = crossings(time, wave, last, edge)
    result = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            result.append(later[0] - start)
    if not result:
        raise MeasureError(f"no whole {edge} edge between {low} and {high}")
    return np.array(result)


def sample(time, wave, instants):
    time, wave = waveform(time, wave)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size == 0:
        raise MeasureError("no instants to sample")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("an instant lies outside the record")
    return np.interp(instants, time, wave)


def bits(time, wave, instants, level, margin):
    """Logic values at the instants; a sample within margin of level is an error."""
    values = sample(time, wave, instants)
    unclear = np.abs(values - level) < margin
    if np.any(unclear):
        raise MeasureError(f"{int(unclear.sum())} samples within {margin} of {level}")
    return (values > level).astype(int)


def density(values):
    """mean(2b - 1) of a bit stream."""
    values = np.asarray(values)
    if values.size == 0:
        raise MeasureError("no bits")
    if not np.all((values == 0) | (values == 1)):
        raise MeasureError("bits are not all 0 or 1")
    return float(np.mean(2 * values - 1))


def integral(time, wave, start, stop):
    """Trapezoidal integral of wave from start to stop."""
    time, wave = waveform(time, wave)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start} to {stop} is not inside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate((np.interp([start], time, wave), wave[inside], np.interp([stop], time, wave)))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def worst(values, target):
    """The value farthest from target."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(values[np.argmax(np.abs(values - target))])
