import math

import numpy as np

from model import logic
from model import trim
from model import params as parameters
from model.plant import Plant

BIAS_CYCLES = 64
DIVIDER_CYCLES = 4
PRESET_CYCLES = 8
GEARS = ((3, 60), (2, 60), (1, 40))   # range_sel and least cycles, m = 32, 8, 2
GEAR_WAIT = 16                         # longest wait for a bit change
SATURATED_RUN = 16 * 256            # weight of a run of equal bits that sends acquisition back to m = 2
RELOCK = (256, 1792)                   # 1/8 of the DAC from either end
RESTART = (128, 1920)                  # 1/16
MID_CODE = 1024

# band search and its counter
SLOPE = 66            # codes per count at reset
SETTLE = 4
WINDOWS = (32, 32, 64, 64)
FINE = 128
ANSWER_EDGES = 3      # fb edges from a request to its snapshot
ANSWER_TIMEOUT = 16
DIVIDE = 13           # serial division of the preset, the overflow check and 12 quotient bits
SIZING = (400, 1650)
FAIL = (256, 1792)

HOLD_CYCLES = 200     # a cold start must stay settled this long before the run ends
RESET_SYNC = 2        # edges from rst_n to the logic's first edge out of reset


# CALIBRATION
class BandSearch:
    """rtl/band_search.sv with rtl/freq_count.sv, edge for edge.

    The search starts on the edge that sees start, which acts as a decision edge. Each count then takes
    SETTLE edges, one edge for the counter's start and the window. The count holds every fb edge between
    the window's two requests, and it returns when the third fb edge after the closing request has
    crossed back through two reference flops, two edges later again.
    """

    def __init__(self, slope=SLOPE):
        self.slope = slope
        self.band = 8
        self.busy = False
        self.done = False
        self.fail = False
        self.preset = MID_CODE
        self.last_count = 0
        self.unanswered = False   # a request of a stalled count is still out

    def preset_from(self, count):
        """1024 + slope * (128 - count) * 128 / count, with the RTL's clamp of a quotient over 4095."""
        slow = count < FINE
        quotient = 1 << 27 if count == 0 else self.slope * abs(FINE - count) * FINE // count
        if quotient > 4095:
            return 5119 if slow else -3071
        return MID_CODE + quotient if slow else MID_CODE - quotient

    def _measure(self, window):
        self.phase = "count"
        self.window = window
        self.elapsed = 0
        self.opening = SETTLE + 1 if not self.unanswered else None
        self.edges = 0
        self.answer = 0
        self.answered = None

    def clock(self, fb_edges, start=False, abort=False):
        """One reference edge; fb_edges is the count of fb edges in the cycle that ends at it."""
        self.done = False
        if abort:
            self.busy = False
            return
        if not self.busy:
            if start:
                # the counter's fb side left reset with the search, so no request is still out
                self.unanswered = False
                self.busy = True
                self.fail = False
                self.step = 3
                self.result = 0
                self.band = 8
                self.neighbour = False
                self._measure(WINDOWS[0])
            return

        if self.phase == "count":
            self.elapsed += 1
            if self.opening is None:
                self._wait(fb_edges)
                return
            opened = self.elapsed - self.opening
            if 0 < opened <= self.window:
                self.edges += fb_edges
            elif opened > self.window:
                self._close(opened - self.window, fb_edges)
        elif self.phase == "divide":
            self.left -= 1
            if not self.left:
                self._decide()
        else:
            self.done = True
            self.fail = not FAIL[0] <= self.chosen[1] <= FAIL[1]
            self.preset = int(np.clip(self.chosen[1], 0, 2047))
            self.busy = False

    def _wait(self, fb_edges):
        # the counter holds its start until the stalled request comes back, or reads 0 after its time-out
        waited = self.elapsed - SETTLE - 1
        if waited <= 0:
            return
        self.answer += fb_edges
        if self.answered is None and self.answer >= ANSWER_EDGES:
            self.answered = waited
        if self.answered is not None and waited == self.answered + 2:
            self.unanswered = False
            self.opening = self.elapsed
            self.answer, self.answered = 0, None
        elif waited == ANSWER_TIMEOUT + 2:
            self._counted(0)

    def _close(self, after, fb_edges):
        # the counter reads 0 if fb never answered in the window, or not within its time-out after it
        if after == 1 and self.edges < ANSWER_EDGES:
            self.unanswered = True
            self._counted(0)
            return
        if self.answered is None:
            self.answer += fb_edges
            if self.answer >= ANSWER_EDGES:
                self.answered = after
        if self.answered is not None and after == self.answered + 3:
            self._counted(self.edges)
        elif self.answered is None and after == ANSWER_TIMEOUT + 2:
            self.unanswered = True
            self._counted(0)

    def _counted(self, count):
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
        self.count = count
        self.phase = "divide"
        self.left = DIVIDE + 1

    def _decide(self):
        # neighbour check
        preset = self.preset_from(self.count)
        self.phase = "finish"
        if not self.neighbour:
            self.chosen = (self.band, preset)
            self.last_count = self.count
            if preset < SIZING[0] and self.band != 15:
                self.neighbour = True
                self.band += 1
                self._measure(FINE)
            elif preset > SIZING[1] and self.band != 0:
                self.neighbour = True
                self.band -= 1
                self._measure(FINE)
            return
        if abs(preset - MID_CODE) < abs(self.chosen[1] - MID_CODE):
            self.chosen = (self.band, preset)
            self.last_count = self.count
        self.band = self.chosen[0]


class OffsetTrim:
    """rtl/offset_trim.sv: the bits after SETTLE_CYCLES weighed by the triangle window of model.trim.

    o is scaled from the registered sum on the edge after the window's last bit.
    """

    EDGES = trim.CYCLES + 1

    def __init__(self):
        self.taken = self.EDGES
        self.bits = []
        self.done = False
        self.offset = 0

    def busy(self, start=False):
        return self.taken != self.EDGES or start

    def clock(self, b, start=False):
        self.done = False
        if start:
            self.bits, self.taken = [], 0
        elif self.taken != self.EDGES:
            if trim.SETTLE_CYCLES <= self.taken < trim.CYCLES:
                self.bits.append(int(b))
            if self.taken == trim.CYCLES:
                self.offset = trim.offset(self.bits)
                self.done = True
            self.taken += 1


# SEQUENCER
class Sequencer:
    """rtl/sequencer.sv, with the band search and trim that it starts.

    Every decision at an edge reads the values from before that edge, and the outputs are registered,
    so a line to the analog blocks follows its state one edge late.
    """

    def __init__(self, params, pfd_guard=True):
        self.params = params
        self.pfd_guard = pfd_guard
        self.search = BandSearch(params.get("slope", SLOPE))
        self.trim = OffsetTrim()
        self.state = "bias"
        self.timer = 0
        self.gear_index = 0
        self.start_pending = False
        self.search_finished = False
        self.trim_finished = False
        self.fail_seen = False
        self.held_restart = False
        self.relock_req = False
        self.bit_last = 0
        self.run = 0
        self.restarts = 0
        self.outputs = {"div_rst_n": 0, "cal": 1, "pfd_hold": 1, "range_sel": 0, "filter_enable": 0,
                        "lock_enable": 0}

    @property
    def running(self):
        return self.state in ("gear", "acquire", "track")

    @property
    def filter_preset(self):
        return not self.running

    @property
    def gear(self):
        return "tracking" if self.state == "track" else "acquisition"

    @property
    def cal_fail(self):
        return self.state == "fail"

    @property
    def offset(self):
        return self.trim.offset

    def _go(self, state):
        self.state = state
        self.timer = 0

    def _restart(self):
        self.restarts += 1
        self.relock_req = False
        self._go("divider")

    def _acted(self, restart):
        # a restart during the bias wait is held until the wait ends, which it never cuts short
        bias_end = self.state == "bias" and self.timer == BIAS_CYCLES - 1
        return restart and self.state != "bias" or bias_end and (self.held_restart or restart)

    def next_outputs(self, restart=False):
        """The outputs that the next edge registers, with no change of state."""
        return self._outputs(self.trim.busy(self.start_pending), self._acted(restart))

    def clock(self, b, fb_edges, lock, lost, integral_code, restart=False, offset=0):
        """One reference edge; returns the outputs registered at it. offset is the filter's o."""
        start = self.start_pending
        acted = self._acted(restart)
        if self.state == "bias" and not (self.timer == BIAS_CYCLES - 1):
            self.held_restart = self.held_restart or restart
        else:
            self.held_restart = False
        outputs = self._outputs(self.trim.busy(start), acted)

        # band search and trim
        finished = self.search_finished and self.trim_finished
        fail_seen = self.fail_seen
        if self.search.done:
            self.search_finished = True
            self.fail_seen = self.search.fail
        if self.trim.done:
            self.trim_finished = True
        self.search.clock(fb_edges, start, abort=acted)
        self.trim.clock(b, start)
        self.start_pending = False

        # registers of the bit
        changed = b != self.bit_last
        saturated = self.run >= SATURATED_RUN
        weight = logic.run_weight(b, offset)
        if self.state != "acquire":
            self.run = 0
        else:
            self.run = weight if changed else min(self.run + weight, SATURATED_RUN)
        self.bit_last = b
        near_end = not RELOCK[0] <= integral_code < RELOCK[1]
        at_end = not RESTART[0] <= integral_code < RESTART[1]

        # next state
        timer = self.timer
        self.timer = (timer + 1) % 128
        if acted:
            self._restart()
        elif self.state in ("bias", "divider"):
            if timer == (BIAS_CYCLES if self.state == "bias" else DIVIDER_CYCLES) - 1:
                self.state = "search"
                self.start_pending = True
                self.search_finished = self.trim_finished = self.fail_seen = False
        elif self.state == "search":
            if finished:
                self._go("fail" if fail_seen else "preset")
        elif self.state == "preset":
            if timer == PRESET_CYCLES - 1:
                self.gear_index = 0
                self._go("gear")
        elif self.state == "gear":
            length = GEARS[self.gear_index][1]
            # a gear changes where the bit changes, because a change inside a run kicks the code by m Kp
            if timer >= length - 1 and changed or timer == length - 1 + GEAR_WAIT:
                self.gear_index += 1
                if self.gear_index < len(GEARS):
                    self._go("gear")
                else:
                    self.state = "acquire"
        elif self.state == "acquire":
            if lock:
                self.state = "track"
            elif saturated and at_end:
                self._restart()
            elif saturated:
                self.gear_index = len(GEARS) - 1
                self._go("gear")
        elif self.state == "track":
            if near_end:
                self.relock_req = True
            if lost and at_end:
                self._restart()
            elif lost:
                self.state = "acquire"
        self.outputs = outputs
        return outputs

    def _outputs(self, trim_busy, restart):
        state = self.state
        running = self.running
        open_pfd = running or state == "preset" and not self.pfd_guard
        return {
            "div_rst_n": int((state == "search" or running) and not restart),
            "cal": int(not open_pfd or restart),
            "pfd_hold": int(not (open_pfd or state == "search" and trim_busy) or restart),
            "range_sel": GEARS[self.gear_index][0] if state == "gear" else 0,
            "filter_enable": int(running and not restart),
            "lock_enable": int(state in ("acquire", "track") and not restart),
        }


# LOGIC TOP
class Logic:
    """rtl/ligclk_logic.sv without the host: sequencer, filter and lock detector.

    The filter's preset, preset code, gains and offset are registered at the top, so each acts one edge
    after the sequencer's state that sets it. The lock flag falls on the edge that drops lock_enable.
    """

    def __init__(self, params, pfd_guard=True):
        self.params = params
        self.sequencer = Sequencer(params, pfd_guard)
        self.filter = logic.LoopFilter(MID_CODE)
        self.detect = logic.LockDetect()
        self.controls = {"preset": True, "preset_code": MID_CODE, "kp": 0, "ki": 0, "offset": 0}

    @property
    def lock(self):
        return bool(self.detect.lock)

    def _controls(self):
        sequencer = self.sequencer
        kp, ki = logic.gains(self.params, sequencer.gear)
        return {"preset": sequencer.filter_preset,
                "preset_code": sequencer.search.preset if sequencer.state == "preset" else MID_CODE,
                "kp": kp, "ki": ki, "offset": sequencer.offset}

    def clock(self, b, fb_edges, restart=False):
        """One reference edge; returns the code for the DAC from this edge on."""
        outputs = self.sequencer.outputs
        controls = self.controls
        lock, lost = self.lock, self.detect.lost
        integral_code = self.filter.integral >> 6

        code = self.filter.clock(b, controls["offset"], controls["kp"], controls["ki"], outputs["range_sel"],
                                 enable=outputs["filter_enable"], preset=controls["preset"],
                                 preset_code=controls["preset_code"])
        keep = self.sequencer.next_outputs(restart)["lock_enable"]
        self.detect.clock(b, controls["offset"], enable=outputs["lock_enable"], keep=keep)
        self.controls = self._controls()
        self.sequencer.clock(b, fb_edges, lock, lost, integral_code, restart, controls["offset"])
        return code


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
    top = Logic(params, pfd_guard)
    sequencer = top.sequencer
    n_sel = (params["n"] - 14) // 2
    pipeline = [MID_CODE] * (int(params["loop_delay_cycles"]) - 1)
    names = ("error_s", "pfd_s", "div_rst_n", "code", "integral", "bit", "lock", "range", "band", "f_dco_hz",
             "state", "relock_req", "n")
    record = {name: [] for name in names}

    bit, fb_edges = 0, 0
    for cycle in range(cycles):
        restart = False
        if events and cycle in events:
            n_sel = int(events[cycle].split("=")[1])
            restart = True

        # logic at the reference edge
        pipeline.append(top.clock(bit, fb_edges, restart))
        dac = pipeline.pop(0)
        control = sequencer.outputs

        # analog until the next edge
        temp_c = temperature(cycle) if temperature else None
        result = plant.step(sequencer.search.band, dac, control["range_sel"], control["cal"], control["pfd_hold"],
                            control["div_rst_n"], n_sel, temp_c)
        bit = result["b"]
        fb_edges = len(result["fb_edges"])
        for name, value in (("error_s", result["phase_error_s"]), ("pfd_s", result["pfd_s"]),
                            ("div_rst_n", control["div_rst_n"]), ("code", dac),
                            ("integral", top.filter.integral / 64.0), ("bit", bit), ("lock", top.lock),
                            ("range", control["range_sel"]), ("band", sequencer.search.band),
                            ("f_dco_hz", result["f_dco_hz"]), ("state", sequencer.state),
                            ("relock_req", sequencer.relock_req), ("n", plant.modulus)):
            record[name].append(value)
    record = {name: np.asarray(values) for name, values in record.items()}
    record["cal_fail"] = sequencer.cal_fail
    record["offset"] = sequencer.offset
    record["preset"] = sequencer.search.preset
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


def lock_cycle(record):
    """First cycle from which lock stays asserted to the end of the run, or None."""
    locked = np.asarray(record["lock"], dtype=bool)
    if not locked[-1]:
        return None
    dropped = np.flatnonzero(~locked)
    return int(dropped[-1] + 1) if dropped.size else 0


def release(record, target_hz):
    """Phase error of the first fb edge after the last release (s), and the DCO's error there (share)."""
    released = np.flatnonzero(np.diff(np.asarray(record["div_rst_n"])) == 1)
    if not released.size:
        raise ValueError("the divider is never released")
    first = int(released[-1]) + 1
    errors = np.asarray(record["error_s"], dtype=float)[first:]
    seen = np.flatnonzero(np.isfinite(errors))
    error = float(errors[seen[0]]) if seen.size else math.nan
    return error, float(record["f_dco_hz"][first] / target_hz - 1)


# COLD START
def cold_start(params, phases=8, offsets=(-0.006, -0.004, -0.002, 0.0, 0.002, 0.004, 0.006), cycles=1400,
               ns=(14, 16, 18), pfd_guard=True):
    """Worst cold start over N, release phases and DCO offsets, with the case that gave it.

    The cold start is the time from the release of rst_n, through the two edges of the reset
    synchroniser, to the first reference edge after which the phase error at the PFD stays within 30 ps.
    It is the deterministic part, taken from the noiseless model, because with noise an excursion past
    30 ps can come at any time in tracking. The random part around the settled phase is jitter_rms_ps.
    The release phases span one DCO cycle, and the offsets move the DCO against its table across about
    one count of the 128-cycle preset count, which sets the residual frequency error at the release. A run
    that has not stayed settled for HOLD_CYCLES before its end gives infinity. lock_us is the worst time
    to a lock that holds to the end, over every case. Without pfd_guard the PFD meets the release with UP
    set.
    """
    worst = None
    lock_us = 0.0
    for n in ns:
        case = dict(params, n=n)
        target = parameters.f_out(case)
        for phase in np.arange(phases) / phases:
            for offset in offsets:
                record = run(case, cycles, phase=float(phase), freq_offset_hz=offset * target, pfd_guard=pfd_guard)
                settled = settled_cycle(record)
                if settled is None or settled > cycles - HOLD_CYCLES:
                    time_us = math.inf
                else:
                    time_us = (settled + RESET_SYNC) / params["f_ref_hz"] * 1e6
                locked = lock_cycle(record)
                if locked is None:
                    lock_us = math.inf
                else:
                    lock_us = max(lock_us, (locked + RESET_SYNC) / params["f_ref_hz"] * 1e6)
                if worst is None or time_us > worst["cold_start_us"]:
                    error, residual = release(record, target)
                    worst = {"cold_start_us": time_us, "n": n, "phase": float(phase), "offset": offset,
                             "release_ps": error * 1e12, "residual_pct": residual * 100}
    return dict(worst, lock_us=lock_us)


def cold_start_us(params, cycles=1400, **options):
    """The worst cold start in us; see cold_start."""
    return cold_start(params, cycles=cycles, **options)["cold_start_us"]


# TEMPERATURE RAMP IN LOCK
def ramp_run(params, start_c, end_c, settle_cycles=1500, ramp_cycles=6000, hold_cycles=300):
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
        "band_hops": hops,
        "relock_req": bool(np.any(record["relock_req"][after])),
        "restarts": int(record["restarts"]),
        "code_range": (int(record["code"][after].min()), int(record["code"][after].max())),
        "worst_error_ps": float(np.nanmax(np.abs(record["error_s"][after])) * 1e12),
    }


def temperature_ramp(params, settle_cycles=1500, ramp_cycles=6000, hold_cycles=300):
    """Ramps between the ends of the drift table both ways, calibrated at each end, in one summary."""
    ends = (params["drift"]["temp_c"][0], params["drift"]["temp_c"][-1])
    if ends[0] == ends[1]:
        raise ValueError("the drift table has one temperature, so there is no ramp")
    summaries = []
    for start_c, end_c in (ends, ends[::-1]):
        record = ramp_run(params, start_c, end_c, settle_cycles, ramp_cycles, hold_cycles)
        summaries.append(dict(ramp_summary(record, settle_cycles), start_c=start_c, end_c=end_c))
    return combine(summaries)


def combine(summaries):
    """One summary of ramps: lock held only if held in each, and the worst of the rest."""
    worst = max(summaries, key=lambda summary: summary["worst_error_ps"])
    return {
        "lock_at_start": all(summary["lock_at_start"] for summary in summaries),
        "lock_held": all(summary["lock_held"] for summary in summaries),
        "band_hops": sum(summary["band_hops"] for summary in summaries),
        "relock_req": any(summary["relock_req"] for summary in summaries),
        "restarts": sum(summary["restarts"] for summary in summaries),
        "code_range": (min(summary["code_range"][0] for summary in summaries),
                       max(summary["code_range"][1] for summary in summaries)),
        "worst_error_ps": worst["worst_error_ps"],
        "worst_start_c": worst["start_c"],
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

    # logic as it stands one edge after the release
    top = Logic(params)
    sequencer = top.sequencer
    sequencer.search.band = band
    sequencer.search.preset = code
    sequencer.state = "gear"
    sequencer.outputs = sequencer._outputs(False, False)
    top.filter.load(code)
    top.controls = dict(top._controls(), preset=False)
    kp, ki = logic.gains(params, "acquisition")
    top.filter.registered = (0, kp, ki)

    errors, locks = [], []
    bit = plant.bit
    for _ in range(cycles):
        dac = top.clock(bit, 0)
        control = sequencer.outputs
        result = plant.step(band, dac, control["range_sel"], control["cal"], control["pfd_hold"], 1, n_sel)
        bit = result["b"]
        errors.append(result["phase_error_s"])
        locks.append(top.lock)
    record = {"error_s": np.array(errors), "lock": np.array(locks)}
    settled = settled_cycle(record)
    first_lock = next((index for index, value in enumerate(locks) if value), None)
    return {"settled_cycles": settled, "lock_cycles": first_lock, "record": record}
