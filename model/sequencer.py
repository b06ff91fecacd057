import math

import numpy as np

from model import logic
from model import params as parameters
from model.plant import Plant

BIAS_CYCLES = 64
DIVIDER_CYCLES = 4
PRESET_CYCLES = 8
GEARS = ((3, 60), (2, 60), (1, 40))   # range_sel and least cycles, m = 32, 8, 2
GEAR_WAIT = 16
SATURATED_RUN = 16
SETTLE = 4
WINDOWS = (32, 32, 64, 64)
FINE = 128
HANDSHAKE = 3        # cycles of the counter's two-flop return
SIZING = (400, 1650)
FAIL = (256, 1792)
RELOCK = (256, 1792)
RESTART = (128, 1920)
TRIM_CYCLES = 256


class BandSearch:
    """Binary search on the band at mid-code, a 128-cycle count, the preset and the neighbour check."""

    def __init__(self, slope):
        self.slope = slope
        self.busy = False
        self.band = 8

    def start(self):
        self.busy = True
        self.done = False
        self.fail = False
        self.result = 0
        self.step = 3
        self.band = 8
        self.neighbour = False
        self.chosen = None
        self._measure(WINDOWS[0])

    def _measure(self, window):
        self.wait = SETTLE
        self.window = window
        self.left = window + HANDSHAKE
        self.edges = 0

    def preset_from(self, count):
        if count == 0:
            return -3071
        quotient = self.slope * abs(FINE - count) * FINE // count
        return 1024 + quotient if count < FINE else 1024 - quotient

    def clock(self, fb_edges):
        """One reference cycle; fb_edges is the count of fb edges in it."""
        self.done = False
        if not self.busy:
            return
        if self.wait:
            self.wait -= 1
            return
        if self.left > HANDSHAKE:
            self.edges += fb_edges
        self.left -= 1
        if self.left:
            return
        count = self.edges

        # binary search, a high band is slower
        if self.step >= 0:
            if count > self.window:
                self.result |= 1 << self.step
            if self.step == 0:
                self.band = self.result
                self.step = -1
                self._measure(FINE)
            else:
                self.step -= 1
                self.band = self.result | (1 << self.step)
                self._measure(WINDOWS[3 - self.step])
            return

        # fine count and neighbour check
        preset = self.preset_from(count)
        if not self.neighbour:
            self.chosen = (self.band, preset)
            if preset < SIZING[0] and self.band != 15:
                self.neighbour = True
                self.band += 1
                self._measure(FINE)
                return
            if preset > SIZING[1] and self.band != 0:
                self.neighbour = True
                self.band -= 1
                self._measure(FINE)
                return
        elif abs(preset - 1024) < abs(self.chosen[1] - 1024):
            self.chosen = (self.band, preset)
        self.band, chosen = self.chosen
        self.fail = not FAIL[0] <= chosen <= FAIL[1]
        self.preset = int(np.clip(chosen, 0, 2047))
        self.busy = False
        self.done = True


class Sequencer:
    """The start-up sequencer and gears, cycle by cycle, with its outputs registered as in the logic."""

    def __init__(self, params, pfd_guard=True):
        self.params = params
        self.pfd_guard = pfd_guard
        self.state = "bias"
        self.timer = 0
        self.outputs = {"div_rst_n": 0, "cal": 1, "pfd_hold": 1, "range_sel": 0, "filter_enable": 0,
                        "lock_enable": 0}
        self.search = BandSearch(params.get("slope", 66))
        self.trim_left = 0
        self.trim_ones = 0
        self.offset = 0
        self.relock_req = False
        self.cal_fail = False
        self.bit_last = 0
        self.run = 0
        self.restarts = 0

    def _go(self, state):
        self.state = state
        self.timer = 0

    @property
    def filter_preset(self):
        return self.state not in ("gear", "acquire", "track")

    @property
    def gear(self):
        return "tracking" if self.state == "track" else "acquisition"

    def clock(self, b, fb_edges, lock, lost, integral_code, restart=False):
        """One reference edge; returns the outputs for the cycle that follows."""
        self.search.clock(fb_edges)
        if self.trim_left:
            self.trim_ones += b
            self.trim_left -= 1
            if not self.trim_left:
                self.offset = 2 * self.trim_ones - 256

        outputs = self._outputs()
        changed = b != self.bit_last
        self.run = 1 if changed or self.state != "acquire" else min(self.run + 1, 31)
        self.bit_last = b
        self.timer += 1

        if restart and self.state != "bias":
            self.restarts += 1
            self.relock_req = False
            self._go("divider")
        elif self.state in ("bias", "divider"):
            if self.timer == (BIAS_CYCLES if self.state == "bias" else DIVIDER_CYCLES):
                self.search.start()
                self.trim_left, self.trim_ones = TRIM_CYCLES, 0
                self._go("search")
        elif self.state == "search":
            if not self.search.busy and not self.trim_left:
                self.cal_fail = self.search.fail
                self._go("fail" if self.search.fail else "preset")
        elif self.state == "preset":
            if self.timer == PRESET_CYCLES:
                self.gear_index = 0
                self._go("gear")
        elif self.state == "gear":
            length = GEARS[self.gear_index][1]
            if self.timer >= length and changed or self.timer == length + GEAR_WAIT:
                self.gear_index += 1
                self._go("gear" if self.gear_index < len(GEARS) else "acquire")
        elif self.state == "acquire":
            if lock:
                self._go("track")
            elif self.run == SATURATED_RUN:
                self.gear_index = len(GEARS) - 1
                self._go("gear")
        elif self.state == "track":
            if integral_code < RELOCK[0] or integral_code >= RELOCK[1]:
                self.relock_req = True
            if lost:
                if integral_code < RESTART[0] or integral_code >= RESTART[1]:
                    self.restarts += 1
                    self.relock_req = False
                    self._go("divider")
                else:
                    self._go("acquire")
        self.outputs = outputs
        return outputs

    def _outputs(self):
        state = self.state
        running = state in ("gear", "acquire", "track")
        trimming = bool(self.trim_left)
        open_pfd = running or state == "preset" and not self.pfd_guard
        return {
            "div_rst_n": int(state == "search" or running),
            "cal": int(not open_pfd),
            "pfd_hold": int(not (open_pfd or state == "search" and trimming)),
            "range_sel": GEARS[self.gear_index][0] if state == "gear" else 0,
            "filter_enable": int(running),
            "lock_enable": int(state in ("acquire", "track")),
        }


# CLOSED LOOP FROM RESET
def run(params, cycles, seed=1, noisy=False, phase=0.0, freq_offset_hz=0.0, temperature=None, events=None,
        calibration_temp_c=None, pfd_guard=True):
    """Logic and plant from reset, cycle by cycle.

    phase sets the DCO's phase at reset in cycles, which moves the divider's release phase.
    freq_offset_hz moves the DCO against its table, which the band search and preset then see.
    temperature is a function of the cycle giving the die temperature, and events maps a cycle to
    "n_sel=K" for a host write that restarts the sequence. Without pfd_guard the PFD is neither held
    nor on the reference during the preset, so it meets the release with UP set.
    """
    plant = Plant(params, seed=seed, noisy=noisy,
                  temp_c=calibration_temp_c if calibration_temp_c is not None else params["temp_c"])
    plant.phase = phase
    plant.frequency_offset_hz = freq_offset_hz
    sequencer = Sequencer(params, pfd_guard)
    loop_filter = logic.LoopFilter()
    detect = logic.LockDetect()
    n_sel = (params["n"] - 14) // 2
    pipeline = [1024] * (int(params["loop_delay_cycles"]) - 1)
    names = ("error_s", "pfd_s", "div_rst_n", "code", "integral", "bit", "lock", "range", "band", "f_dco_hz", "state", "relock_req",
             "n")
    record = {name: [] for name in names}

    bit, fb_edges = 0, 0
    for cycle in range(cycles):
        restart = False
        if events and cycle in events:
            n_sel = int(events[cycle].split("=")[1])
            restart = True

        # logic at the reference edge
        control = sequencer.outputs
        kp, ki = logic.gains(params, sequencer.gear)
        preset_code = sequencer.search.preset if sequencer.state == "preset" else 1024
        code = loop_filter.clock(bit, sequencer.offset, kp, ki, control["range_sel"],
                                 enable=control["filter_enable"], preset=sequencer.filter_preset,
                                 preset_code=preset_code)
        lock = detect.clock(bit, sequencer.offset, enable=control["lock_enable"])
        control = sequencer.clock(bit, fb_edges, lock, detect.lost, loop_filter.integral >> 6, restart)
        pipeline.append(code)
        dac = pipeline.pop(0)

        # analog until the next edge
        temp_c = temperature(cycle) if temperature else None
        result = plant.step(sequencer.search.band, dac, control["range_sel"], control["cal"], control["pfd_hold"], control["div_rst_n"],
                            n_sel, temp_c)
        bit = result["b"]
        fb_edges = len(result["fb_edges"])
        for name, value in (("error_s", result["phase_error_s"]), ("pfd_s", result["pfd_s"]),
                            ("div_rst_n", control["div_rst_n"]), ("code", dac),
                            ("integral", loop_filter.integral / 64.0), ("bit", bit), ("lock", lock),
                            ("range", control["range_sel"]), ("band", sequencer.search.band),
                            ("f_dco_hz", result["f_dco_hz"]), ("state", sequencer.state),
                            ("relock_req", sequencer.relock_req), ("n", plant.modulus)):
            record[name].append(value)
    record = {name: np.asarray(values) for name, values in record.items()}
    record["cal_fail"] = sequencer.cal_fail
    record["offset"] = sequencer.offset
    record["restarts"] = sequencer.restarts
    return record


def settled_cycle(record, limit_s=30e-12):
    """First cycle from which the phase error stays within the limit to the end of the run, or None."""
    errors = np.asarray(record["error_s"], dtype=float)
    inside = np.isfinite(errors) & (np.abs(errors) <= limit_s)
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    return int(outside[-1] + 1) if outside.size else 0


def cold_start_us(params, phases=8, offsets=(-0.006, -0.003, 0.0, 0.003, 0.006), cycles=1400, ns=(14, 16, 18),
                  pfd_guard=True):
    """Worst time from reset to |phase error| within 30 ps, over N, release phases and DCO frequency
    offsets that move the preset's residual error across a count of the 128-cycle window.

    A run that never settles gives infinity. Without pfd_guard the PFD meets the release with UP set.
    """
    worst = {"cold_start_us": 0.0}
    for n in ns:
        case = dict(params, n=n)
        for phase in np.arange(phases) / phases:
            for offset in offsets:
                record = run(case, cycles, phase=float(phase), freq_offset_hz=offset * parameters.f_out(case),
                             pfd_guard=pfd_guard)
                settled = settled_cycle(record)
                time_us = math.inf if settled is None else settled / params["f_ref_hz"] * 1e6
                if time_us > worst["cold_start_us"] or "n" not in worst:
                    worst = {"cold_start_us": time_us, "n": n, "phase": float(phase), "offset": offset}
    return worst


# TEMPERATURE RAMP IN LOCK
def temperature_ramp(params, start_c, end_c, settle_cycles=1500, ramp_cycles=6000, hold_cycles=300):
    """Calibrates at start_c, then ramps to end_c and back in lock, with the plant's drift table.

    The ramp is far faster than a die warms, which makes it harder for the loop, not easier.
    """
    def temperature(cycle):
        ramp = cycle - settle_cycles
        if ramp < 0:
            return start_c
        if ramp < ramp_cycles:
            return start_c + (end_c - start_c) * ramp / ramp_cycles
        ramp -= ramp_cycles + hold_cycles
        if ramp < 0:
            return end_c
        return end_c + (start_c - end_c) * min(ramp, ramp_cycles) / ramp_cycles

    cycles = settle_cycles + 2 * ramp_cycles + 2 * hold_cycles
    record = run(params, cycles, temperature=temperature, calibration_temp_c=start_c)
    record["temp_c"] = np.array([temperature(cycle) for cycle in range(cycles)])
    return record


def ramp_summary(record, settle_cycles=1500):
    """Lock held through the ramp, band hops while locked, relock_req and restarts."""
    locked = record["lock"].astype(bool)
    after = slice(settle_cycles, None)
    band = record["band"]
    hops = int(np.sum((np.diff(band) != 0) & locked[1:] & locked[:-1]))
    return {
        "lock_at_start": bool(locked[settle_cycles]),
        "lock_held": bool(np.all(locked[after])),
        "band_hops_in_lock": hops,
        "relock_req": bool(np.any(record["relock_req"][after])),
        "restarts": int(record["restarts"]),
        "code_range": (int(record["code"][after].min()), int(record["code"][after].max())),
        "worst_error_ps": float(np.nanmax(np.abs(record["error_s"][after])) * 1e12),
    }


# ACQUISITION FROM A PRESET
def acquisition(params, error_s, freq_error_hz, cycles=600):
    """Gears and acquisition from a preset at mid-code with a phase and a frequency error, as after a release.

    Returns the cycles to |phase error| within 30 ps and to lock, counted from the release.
    """
    plant = Plant(params, noisy=False)
    band, code = parameters.operating_point(params)
    code = int(round(code))
    plant.frequency_offset_hz = parameters.f_out(params) + freq_error_hz - parameters.frequency(params, band, code)
    n_sel = (params["n"] - 14) // 2
    plant.start_in_lock(error_s, n_sel=n_sel, band=band, code=code, range_sel=3)
    sequencer = Sequencer(params)
    sequencer.search.band = band
    sequencer.gear_index = 0
    sequencer._go("gear")
    sequencer.outputs = sequencer._outputs()
    loop_filter = logic.LoopFilter()
    loop_filter.load(code)
    detect = logic.LockDetect()
    errors, locks = [], []
    bit = plant.bit
    for _ in range(cycles):
        control = sequencer.outputs
        kp, ki = logic.gains(params, sequencer.gear)
        dac = loop_filter.clock(bit, 0, kp, ki, control["range_sel"], enable=control["filter_enable"])
        lock = detect.clock(bit, 0, enable=control["lock_enable"])
        control = sequencer.clock(bit, 0, lock, detect.lost, loop_filter.integral >> 6)
        result = plant.step(band, dac, control["range_sel"], control["cal"], control["pfd_hold"], 1, n_sel)
        bit = result["b"]
        errors.append(result["phase_error_s"])
        locks.append(lock)
    record = {"error_s": np.array(errors), "lock": np.array(locks)}
    settled = settled_cycle(record)
    first_lock = next((index for index, value in enumerate(locks) if value), None)
    return {"settled_cycles": settled, "lock_cycles": first_lock, "record": record}
