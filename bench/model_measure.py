import math
import pathlib
import re

import numpy as np

from bench.measure import MeasurementError, _positive, _vector, _waveform  # noqa: F401


# EDGES AND FREQUENCY

def rising_edges(time, value, level):
    """Times at which value rises through level, interpolated linearly between samples."""
    time, value = _waveform(time, value)
    index = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def segment_frequency(edges, start, stop, skip, cycles):
    """Frequency over `cycles` whole periods in [start, stop], after the first `skip` edges there.

    cycles must be even, because div2 loads alternate cycles of the ring differently.
    """
    if cycles < 2 or cycles % 2:
        raise MeasurementError(f"{cycles} cycles, need an even number of at least 2")
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)][skip:]
    if inside.size < cycles + 1:
        raise MeasurementError(f"{inside.size} edges from {start:.4g} to {stop:.4g} s after the first {skip}, "
                               f"need {cycles + 1}")
    inside = inside[:cycles + 1]
    periods = np.diff(inside)
    typical = np.median(periods)
    if np.any(np.abs(periods - typical) > 0.2 * typical):
        raise MeasurementError(f"irregular periods from {start:.4g} to {stop:.4g} s")
    return cycles / (inside[-1] - inside[0])


def steps_per_cycle(time, frequency, start, stop):
    time = np.asarray(time, dtype=float)
    count = np.count_nonzero((time >= start) & (time < stop))
    return count / ((stop - start) * frequency)


def slope_at_middle(codes, values):
    """Gain at the middle one of three equally spaced codes, from the parabola through all three."""
    codes = _vector(codes, "codes", 3)
    values = _vector(values, "values", 3)
    if codes.size != 3 or values.size != 3:
        raise MeasurementError("the gain needs exactly three codes")
    if not codes[0] < codes[1] < codes[2] or abs((codes[2] - codes[1]) - (codes[1] - codes[0])) > 1e-9:
        raise MeasurementError(f"codes {codes} are not equally spaced and rising")
    return float((values[2] - values[0]) / (codes[2] - codes[0]))


def code_for(codes, frequencies, target):
    """Code at which a band reaches target, by linear interpolation of its table (frequency rising with code)."""
    codes = _vector(codes, "codes", 2)
    frequencies = _vector(frequencies, "frequencies", 2)
    if codes.size != frequencies.size:
        raise MeasurementError(f"{codes.size} codes for {frequencies.size} frequencies")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("the band's frequency does not rise with the code")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasurementError(f"{target:.6g} Hz is outside the band, {frequencies[0]:.6g} to {frequencies[-1]:.6g}")
    return float(np.interp(target, frequencies, codes))


def drift_ratios(temperatures, frequencies, reference=27.0):
    """Frequency at each temperature over the frequency at the reference temperature."""
    temperatures = _vector(temperatures, "temperatures", 2)
    frequencies = _vector(frequencies, "frequencies", 2)
    if temperatures.size != frequencies.size:
        raise MeasurementError(f"{temperatures.size} temperatures for {frequencies.size} frequencies")
    matches = np.flatnonzero(np.isclose(temperatures, reference))
    if matches.size != 1:
        raise MeasurementError(f"no single run at {reference} C")
    if np.any(frequencies <= 0):
        raise MeasurementError("frequency is not positive")
    return frequencies / frequencies[matches[0]]


# IMPULSE SENSITIVITY

def kick_response(edges, kicks, node_edges):
    """Timing shift of the output edges caused by each charge kick, and the kicked node's phase at the kick.

    edges are the output's rising edges. kicks are the kick times, one kicked node each, whose rising
    edges are node_edges[k], whose cycle before the kick times its phase. The shift compares the edge two
    cycles after the kick with the edge before it,
    less two local periods (the mean of the period just before and the one three cycles after), so the
    cycle in which the amplitude recovers is left out. A positive shift means later edges.
    """
    edges = _vector(edges, "output edges", 5)
    kicks = _vector(kicks, "kick times", 1)
    if len(node_edges) != kicks.size:
        raise MeasurementError(f"{len(node_edges)} node edge lists for {kicks.size} kicks")
    phases, shifts = [], []
    for kick, rising in zip(kicks, node_edges):
        before = np.searchsorted(edges, kick) - 1
        if before < 1 or before + 3 >= edges.size:
            raise MeasurementError(f"the kick at {kick:.6g} s has too few output edges around it")
        window = (kicks > edges[before - 1]) & (kicks < edges[before + 3])
        if np.count_nonzero(window) != 1:
            raise MeasurementError(f"another kick falls within the cycles that time the kick at {kick:.6g} s")
        local = 0.5 * ((edges[before] - edges[before - 1]) + (edges[before + 3] - edges[before + 2]))
        shifts.append(edges[before + 2] - edges[before] - 2 * local)

        rising = _vector(rising, "kicked node edges", 2)
        last = np.searchsorted(rising, kick) - 1
        if last < 1:
            raise MeasurementError(f"the kicked node has no whole cycle before {kick:.6g} s")
        phases.append((kick - rising[last]) / (rising[last] - rising[last - 1]) % 1.0)
    return np.array(phases), np.array(shifts)


def periodic_resample(phases, values, grid):
    """Values at the grid's phases (0 to 1), interpolated linearly around the cycle."""
    phases = _vector(phases, "phases", 2)
    values = _vector(values, "values", 2)
    grid = _vector(grid, "grid", 1)
    if phases.size != values.size:
        raise MeasurementError(f"{phases.size} phases for {values.size} values")
    if np.any((phases < 0) | (phases >= 1)):
        raise MeasurementError("a phase is outside 0 to 1")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise MeasurementError("two samples share a phase")
    return np.interp(grid, phases, values, period=1.0)


def ring_time_noise(frequencies, isf_phases, isf, noise_phases, white, flicker, nodes, grid_points=400):
    """One-sided PSD (s^2/Hz) of the ring's excess timing from device noise, at each noise frequency.

    isf is the sensitivity h (s/C) of one node at isf_phases. white[d] and flicker[d] are arrays
    (phase, frequency) of device d's current noise into that node (A^2/Hz) at noise_phases. White noise
    adds with the mean of h^2 over the cycle. Flicker is slow, so each device adds the square of the mean
    of h times its modulated amplitude. Every node is taken to behave alike.
    """
    grid = (np.arange(grid_points) + 0.5) / grid_points
    h = periodic_resample(isf_phases, isf, grid)
    total = None
    for device in white:
        w = np.asarray(white[device], dtype=float)
        f = np.asarray(flicker[device], dtype=float)
        if w.ndim != 2 or w.shape != f.shape or w.shape[0] != len(noise_phases):
            raise MeasurementError(f"{device}: noise of shape {w.shape} and {f.shape} for {len(noise_phases)} phases")
        if np.any(w < 0) or np.any(f < 0) or not np.all(np.isfinite(w)) or not np.all(np.isfinite(f)):
            raise MeasurementError(f"{device}: noise density that is negative or not finite")
        w_grid = np.array([periodic_resample(noise_phases, w[:, k], grid) for k in range(w.shape[1])])
        f_grid = np.array([periodic_resample(noise_phases, f[:, k], grid) for k in range(f.shape[1])])
        part = np.mean(h ** 2 * w_grid, axis=1) + np.mean(h * np.sqrt(f_grid), axis=1) ** 2
        total = part if total is None else total + part
    if total is None:
        raise MeasurementError("no device noise")
    frequencies = _vector(frequencies, "frequencies")
    if frequencies.size != total.size or np.any(frequencies <= 0):
        raise MeasurementError(f"{frequencies.size} frequencies for {total.size} noise points")
    return nodes * total / (2 * math.pi * frequencies) ** 2


def timing_to_phase_noise(frequencies, timing_psd, carrier):
    """L(f) in dBc/Hz of an oscillator from the one-sided PSD of its excess timing."""
    frequencies = _vector(frequencies, "offset frequencies")
    timing_psd = _vector(timing_psd, "timing PSD")
    carrier = _positive(carrier, "carrier")
    if frequencies.size != timing_psd.size or np.any(frequencies <= 0) or np.any(timing_psd <= 0):
        raise MeasurementError("offsets and timing PSD must be positive and of one length")
    return 10 * np.log10((2 * math.pi * carrier) ** 2 * timing_psd / 2)


# NOISE FILES

def read_raw(path):
    """An ngspice raw file in ASCII: a dict of real vectors."""
    path = pathlib.Path(path)
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        values = lines.index("Values:")
    except (StopIteration, ValueError) as missing:
        raise MeasurementError(f"{path}: not an ngspice raw file ({missing})") from None
    if any(line.startswith("Flags:") and "complex" in line for line in lines[:start]):
        raise MeasurementError(f"{path}: complex data")
    names = [line.split()[1] for line in lines[start + 1:start + 1 + count]]
    tokens = " ".join(lines[values + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasurementError(f"{path}: {len(tokens)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasurementError(f"{path}: points out of order")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def device_noise(vectors, rtol=1e-3):
    """Each device's output noise (squared, per Hz) split into flicker and the rest.

    A transistor's total is a vector onoise.DEVICE whose flicker ends in .1overf. A resistor's total is
    onoise_DEVICE, with _thermal and _1overf beside it. The devices must add up to onoise_spectrum, so a
    generator that this reading misses fails instead of dropping out of the noise.
    """
    if "onoise_spectrum" not in vectors:
        raise MeasurementError("no onoise_spectrum to check the devices against")
    found = {}
    for name in vectors:
        if name.startswith("onoise."):
            parent = name.rsplit(".", 1)[0]
            if parent in vectors:
                continue
            device, flicker_name = name[len("onoise."):], name + ".1overf"
        elif name.startswith("onoise_") and name != "onoise_spectrum" and not name.startswith("onoise_total"):
            if name.endswith(("_thermal", "_1overf")):
                continue
            device, flicker_name = name[len("onoise_"):], name + "_1overf"
        else:
            continue
        total = np.asarray(vectors[name], dtype=float) ** 2
        flicker = np.asarray(vectors.get(flicker_name, np.zeros_like(total)), dtype=float) ** 2
        found[device] = (np.maximum(total - flicker, 0.0), flicker)
    if not found:
        raise MeasurementError("no device noise vectors")
    summed = sum(white + flicker for white, flicker in found.values())
    expected = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    if not np.allclose(summed, expected, rtol=rtol, atol=0.0):
        worst = float(np.max(np.abs(summed - expected) / np.maximum(expected, 1e-300)))
        raise MeasurementError(f"the devices' noise differs from onoise_spectrum by up to {worst:.1%}")
    return found


def instance_of(device):
    """The top-level instance that holds a device, from ngspice's noise name (m.xdco.xp1.model)."""
    parts = device.split(".")
    if len(parts) < 3:
        raise MeasurementError(f"device name {device} has no instance")
    return parts[1]


def group_of(device, blocks):
    """The group of a device within its block, or None for a device of no listed block.

    blocks maps a top-level instance to its groups as (name, pattern) pairs, the last with no pattern. A
    device belongs to the group whose pattern matches its instance name within the block, written as
    x<pattern> or, for a degeneration resistor of that device, xr<pattern>. A device that no pattern
    matches goes to the last group, and one that two patterns match fails.
    """
    parts = device.split(".")
    if len(parts) < 3:
        raise MeasurementError(f"device name {device} has no instance")
    instance, local = parts[1], parts[2]
    if instance not in blocks:
        return None
    groups = blocks[instance]
    if not groups or groups[-1][1] is not None:
        raise MeasurementError(f"the groups of {instance} end in no catch-all")
    matched = [name for name, pattern in groups[:-1] if re.fullmatch(f"xr?(?:{pattern})", local)]
    if len(matched) > 1:
        raise MeasurementError(f"{device} falls into {' and '.join(matched)}")
    return matched[0] if matched else groups[-1][0]


def members(devices, blocks, bench):
    """The devices of each group of blocks, every group present.

    Every device must belong to a block or to one of the bench's own instances, which are left out.
    """
    found = {name: [] for groups in blocks.values() for name, _ in groups}
    if len(found) != sum(len(groups) for groups in blocks.values()):
        raise MeasurementError("two groups share a name")
    for device in devices:
        group = group_of(device, blocks)
        if group is not None:
            found[group].append(device)
        elif instance_of(device) not in bench:
            raise MeasurementError(f"{device} belongs to no block and no bench part")
    return found


def partition_noise(devices, blocks, bench):
    """Summed density (white plus flicker) of each group of blocks, every group present."""
    if not devices:
        raise MeasurementError("no device noise")
    shape = np.shape(next(iter(devices.values()))[0])
    sums = {}
    for group, names in members(devices, blocks, bench).items():
        sums[group] = sum((devices[name][0] + devices[name][1] for name in names), np.zeros(shape))
    empty = [name for groups in blocks.values() for name, _ in groups[:-1] if not np.any(sums[name] > 0)]
    if empty:
        raise MeasurementError(f"no noise from {', '.join(empty)}")
    return sums


def group_noise(devices, groups):
    """Summed density (white plus flicker) of the devices of each group of top-level instances."""
    sums = {}
    for device, (white, flicker) in devices.items():
        instance = instance_of(device)
        for group, members in groups.items():
            if instance in members:
                sums[group] = sums.get(group, 0.0) + white + flicker
    missing = [group for group in groups if group not in sums]
    if missing:
        raise MeasurementError(f"no noise from {', '.join(missing)}")
    return sums


def group_parts(devices, members):
    """White and flicker densities summed over the devices of the given top-level instances."""
    chosen = [parts for device, parts in devices.items() if instance_of(device) in members]
    if not chosen:
        raise MeasurementError(f"no noise from {', '.join(members)}")
    return sum(white for white, _ in chosen), sum(flicker for _, flicker in chosen)


def added_noise(before, after):
    """White and flicker densities that each device adds from one state to another, summed over devices."""
    if not after:
        raise MeasurementError("no device noise")
    white, flicker = 0.0, 0.0
    for device, (w, f) in after.items():
        w0, f0 = before.get(device, (0.0, 0.0))
        white = white + np.maximum(w - w0, 0.0)
        flicker = flicker + np.maximum(f - f0, 0.0)
    return np.asarray(white), np.asarray(flicker)


def integrate_psd(frequencies, psd, low, high):
    """Integral of a one-sided PSD from low to high, with straight lines between points on log-log axes."""
    frequencies = _vector(frequencies, "frequencies", 2)
    psd = _vector(psd, "PSD", 2)
    if frequencies.size != psd.size or np.any(np.diff(frequencies) <= 0) or np.any(frequencies <= 0):
        raise MeasurementError("frequencies must rise and be positive, one for each PSD value")
    if np.any(psd <= 0):
        raise MeasurementError("PSD must be positive")
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise MeasurementError(f"band {low:.4g} to {high:.4g} Hz is outside the data")
    grid = np.unique(np.concatenate([[low, high], frequencies[(frequencies > low) & (frequencies < high)]]))
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(psd)))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


# DETECTOR NOISE AT ITS INPUT

def continuous_current_to_time(psd, period, gm_current):
    """Time-error PSD at the detector input of a differential current that the integrator sums all cycle."""
    period = _positive(period, "period")
    gm_current = _positive(gm_current, "gm current")
    return (period / (2 * gm_current)) ** 2 * np.asarray(psd, dtype=float)


def pulsed_current_to_time(white, flicker, pulse, period, gm_current):
    """As continuous_current_to_time for a current that reaches the integrator only during a pulse.

    White noise gives an independent charge each cycle, flicker a charge that follows it slowly.
    """
    pulse = _positive(pulse, "pulse")
    period = _positive(period, "period")
    gm_current = _positive(gm_current, "gm current")
    if pulse > period:
        raise MeasurementError("pulse longer than the period")
    return (pulse * period * np.asarray(white, dtype=float)
            + pulse ** 2 * np.asarray(flicker, dtype=float)) / (2 * gm_current) ** 2


def quantiser_noise_to_time(frequencies, sigma_volts, volts_per_lsb, t_lsb, period):
    """Time-error PSD at the input of comparator noise, which the modulator shapes by (1 - z^-1)."""
    frequencies = _vector(frequencies, "frequencies")
    sigma_time = _positive(sigma_volts, "sigma") / _positive(volts_per_lsb, "volts per LSB") * _positive(t_lsb, "t_lsb")
    period = _positive(period, "period")
    return 2 * sigma_time ** 2 * period * 4 * np.sin(math.pi * frequencies * period) ** 2


def edge_noise_to_time(frequencies, voltage_psd, slew, period):
    """Time-error PSD of an edge taken from a node with voltage noise: the slow part follows the edge
    and the part above half the sampling rate folds in as white noise."""
    frequencies = _vector(frequencies, "frequencies", 2)
    voltage_psd = _vector(voltage_psd, "voltage PSD", 2)
    slew = _positive(slew, "slew")
    period = _positive(period, "period")
    half = 0.5 / period
    if not frequencies[0] < half < frequencies[-1]:
        raise MeasurementError("the noise sweep must reach past half the sampling rate")
    folded = integrate_psd(frequencies, voltage_psd, half, frequencies[-1])
    return (voltage_psd + 2 * period * folded) / slew ** 2
