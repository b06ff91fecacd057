import math

import numpy as np

from model import params as parameters


def white_fm_constant(params):
    """Jitter growth c in s (variance c times time) of the DCO's 1/f^2 noise, read at 1 MHz."""
    entries = sorted((entry["offset_hz"], entry["psd"]) for entry in params["noise"] if entry["kind"] == "phase")
    if not entries:
        return 0.0
    offsets = np.log10([offset for offset, _ in entries])
    level = float(np.interp(6.0, offsets, [psd for _, psd in entries]))
    return 10 ** (level / 10) * 1e12 / parameters.f_out(params) ** 2


def modulator_step(integrator, charge_lsb, bit, clamp):
    """Integrator after one cycle and the comparator's bit, all in LSB of charge.

    The bit of the last cycle feeds back with the opposite sign over the whole cycle, and the clamp is
    symmetric.
    """
    integrator = min(max(integrator + charge_lsb - (2 * bit - 1), -clamp), clamp)
    return integrator, int(integrator > 0)


class Plant:
    """Analog half of the loop, stepped once a reference cycle from the logic's registered outputs.

    Times are seconds from the present reference edge. Phase error is fb minus reference, so a late fb is
    positive and asks for a higher code.
    """

    def __init__(self, params, seed=1, noisy=True, temp_c=None):
        self.params = parameters.check(params)
        self.period = 1.0 / params["f_ref_hz"]
        self.t_lsb = params["t_lsb_s"]
        self.offset_lsb = params["offset_s"] / params["t_lsb_s"]
        self.clamp = params.get("clamp_lsb", parameters.CLAMP_LSB)
        self.temp_c = params["temp_c"] if temp_c is None else temp_c
        self.random = np.random.default_rng(seed)
        self.comparator_noise = params.get("comparator_noise_lsb", 0.0) if noisy else 0.0
        self.jitter_growth = white_fm_constant(params) if noisy else 0.0

        self.cycle = 0
        self.phase = 0.0              # DCO cycles since start
        self.running = False          # divider out of reset
        self.next_crossing = None     # DCO phase of the next fb edge
        self.modulus = params["n"]
        self.pending = []             # fb edge times, absolute
        self.recent = []              # fb edges of the last window, absolute
        self.integrator = 0.0         # LSB, differential
        self.bit = 0
        self.up = False
        self.down = False
        self.previous = {"hold": True, "cal": False, "range": 1}
        self.frequency_offset_hz = 0.0
        self.table = {}               # DCO frequency by band, code and temperature

    def frequency(self, band, code):
        """DCO frequency from the band table and drift, without the offset."""
        key = (int(band), code, self.temp_c)
        if key not in self.table:
            self.table[key] = parameters.frequency(self.params, band, code, self.temp_c)
        return self.table[key]

    def start_in_lock(self, error_s, integrator=0.0, bit=0, n_sel=1, band=0, code=1024, range_sel=0):
        """Divider running, with the next fb edge error_s after the reference edge of the next step."""
        self.modulus = parameters.N_BY_SELECT[int(n_sel) & 3]
        frequency = self.frequency(band, code) + self.frequency_offset_hz
        now = self.cycle * self.period
        self.running = True
        self.pending = [now + error_s]
        self.recent = []
        self.next_crossing = self.phase + (error_s - self.params["divider_delay_s"]) * frequency + self.modulus
        self.integrator = float(integrator)
        self.bit = int(bit)
        self.up = self.down = False
        self.previous = {"hold": False, "cal": False, "range": parameters.RANGES[range_sel & 3]}

    # PFD
    def _window(self, start, now, end, hold, cal, multiplier):
        """Charge in LSB from the PFD between two comparator strobes, UP minus DN time, and the fb edges."""
        edges = [t for t in self.pending if t < end]
        self.pending = [t for t in self.pending if t >= end]
        events = sorted([(t, "fb") for t in edges] + [(now, "ref")], key=lambda event: (event[0], event[1] == "ref"))
        charge = 0.0
        net = 0.0
        last = start
        for time, kind in events:
            late = time > now
            held = hold if late else self.previous["hold"]
            calibrating = cal if late else self.previous["cal"]
            scale = multiplier if late else self.previous["range"]
            if self.up or self.down:
                net += (time - last) * (float(self.up) - float(self.down))
                charge += (time - last) * (float(self.up) - float(self.down)) / (scale * self.t_lsb)
            last = time
            if held:
                self.up = self.down = False
                continue
            if calibrating:
                # both inputs take the reference, so every edge pair resets at once
                self.up = self.down = False
                continue
            if kind == "ref":
                self.up = True
            else:
                self.down = True
            if self.up and self.down:
                self.up = self.down = False

        # after the reference edge the new hold and cal apply
        if hold or cal:
            self.up = self.down = False
        if self.up or self.down:
            net += (end - last) * (float(self.up) - float(self.down))
            charge += (end - last) * (float(self.up) - float(self.down)) / (multiplier * self.t_lsb)
        return charge, net, edges

    # ONE REFERENCE CYCLE
    def step(self, band, code, range_sel, cal, pfd_hold, div_rst_n, n_sel, temp_c=None):
        if temp_c is not None:
            self.temp_c = temp_c
        period = self.period
        now = self.cycle * period
        multiplier = parameters.RANGES[int(range_sel) & 3]
        frequency = self.frequency(band, code) + self.frequency_offset_hz

        # divider reset and release
        if not div_rst_n:
            self.running = False
            self.modulus = parameters.N_BY_SELECT[int(n_sel) & 3]
            self.pending = [t for t in self.pending if t < now]
        elif not self.running:
            self.running = True
            self.next_crossing = math.floor(self.phase) + self.modulus

        # DCO over the cycle
        advance = frequency * period
        if self.jitter_growth:
            advance += self.random.normal() * math.sqrt(self.jitter_growth * period) * frequency
        rate = advance / period
        end = self.phase + advance
        while self.running and self.next_crossing < end:
            crossing = now + (self.next_crossing - self.phase) / rate
            self.pending.append(crossing + self.params["divider_delay_s"])
            self.next_crossing += self.modulus
        self.phase = end
        reported = [t - now for t in sorted(self.pending) if now <= t < now + period]

        # detector between strobes
        charge, net, seen = self._window(now - period / 2, now, now + period / 2, bool(pfd_hold), bool(cal), multiplier)
        self.previous = {"hold": bool(pfd_hold), "cal": bool(cal), "range": multiplier}
        self.integrator, self.bit = modulator_step(self.integrator, charge + self.offset_lsb, self.bit, self.clamp)
        if self.comparator_noise:
            self.bit = int(self.integrator + self.random.normal() * self.comparator_noise > 0)

        nearby = self.recent + seen
        self.recent = seen
        error = min((t - now for t in nearby), key=abs, default=math.nan)
        if abs(error) > period / 2:
            error = math.nan
        self.cycle += 1
        return {"b": self.bit, "fb_edges": reported, "phase_error_s": error, "f_dco_hz": frequency,
                "pfd_s": net}


def release_readings(params, first_edge_s, held=True, cycles=4):
    """PFD readings (UP minus DN time, s) in the cycles after a divider release.

    The DCO runs at exactly N times the reference, and its phase is set so that the first fb edge comes
    first_edge_s after the reference edge that follows the release (negative is early). With held set,
    the PFD is held while the divider is, as the sequencer does. Without it the reference edges set UP
    during the hold, so UP is already set at the release.
    """
    plant = Plant(params, noisy=False)
    band, code = parameters.operating_point(params)
    target = parameters.f_out(params)
    plant.frequency_offset_hz = target - parameters.frequency(params, band, code)
    n_sel = (params["n"] - 14) // 2
    for _ in range(8):
        plant.step(band, code, 0, 0, int(held), 0, n_sel)
    fraction = -(first_edge_s - params["divider_delay_s"]) * target
    if not 0 <= fraction < 1:
        raise ValueError("first edge out of reach of one DCO cycle from the divider's delay")
    plant.phase = float(np.floor(plant.phase)) + fraction
    return [plant.step(band, code, 0, 0, 0, 1, n_sel)["pfd_s"] for _ in range(cycles + 1)][1:]
