from model import params as parameters

INTEGRAL_MAX = (1 << 17) - 1
SHIFTS = (0, 1, 3, 5)


def round_shift(value, bits):
    """value / 2**bits to the nearest integer, ties away from zero, as the RTL rounds."""
    magnitude = (abs(value) + (1 << (bits - 1))) >> bits
    return -magnitude if value < 0 else magnitude


class LoopFilter:
    """The PI filter of rtl/loop_filter.sv, bit for bit.

    Units are those of the RTL: e in 1/256, Kp in 1/16 LSB, Ki in 1/256 LSB, the integral and the
    residue in 1/64 LSB. The gains and the offset act one edge after they arrive, because the RTL
    registers their products, and e[n-1] is formed from the last bit with the present offset.
    """

    def __init__(self, reset_code=1024):
        self.reset_code = reset_code
        self.registered = None   # offset, kp, ki at the last edge
        self.reset()

    def reset(self):
        self.load(self.reset_code)

    def load(self, code):
        self.code = int(code)
        self.residue = 0
        self.integral = int(code) << 6
        self.last_bit = None

    def clock(self, b, offset, kp, ki, range_sel, enable=True, preset=False, preset_code=0):
        registered = self.registered or (offset, kp, ki)
        self.registered = (offset, kp, ki)
        if preset:
            self.load(preset_code)
            return self.code
        if not enable:
            return self.code
        offset, kp, ki = registered
        shift = SHIFTS[range_sel & 3]
        error = (256 if b else -256) - offset
        error_last = 0 if self.last_bit is None else (256 if self.last_bit else -256) - offset

        # code with error feedback
        proportional = (kp * (error + error_last)) << shift
        total = self.integral + round_shift(proportional, 7) + self.residue
        if total < 0:
            self.code, self.residue = 0, 0
        elif total >= 2048 << 6:
            self.code, self.residue = 2047, 0
        else:
            self.code, self.residue = total >> 6, total & 63

        # integral with clamp
        increment = (ki * error) << shift
        self.integral = min(max(self.integral + round_shift(increment, 10), 0), INTEGRAL_MAX)
        self.last_bit = int(b)
        return self.code


class LockDetect:
    """rtl/lock_detect.sv: lock on a quiet block of 32 samples, loss of lock on a run worth 32 LSB.

    Each bit of a run of equal bits weighs its trimmed error, |e| = 256 -+ o, so at o = 0 a run weighs 256
    times its length. The logic keeps only the weight past the run's first bit, `beyond`, and adds the
    present bit's weight to it. b is registered before the counts, so a sample counts at the edge after it
    was taken. keep low clears lock on that very edge, as the sequencer's next enable does in the RTL.
    """

    WINDOW = 32
    LONG_RUN = 12 * 256
    LOST_RUN = 32 * 256

    def __init__(self):
        self.sample = 0
        self.clear()

    def clear(self):
        self.valid = False
        self.position = 0
        self.ones = 0
        self.run_bit = 0
        self.run_open = False
        self.beyond = 0
        self.long_run = False
        self.lock = False
        self.lost = False

    def clock(self, b, offset, enable=True, keep=True):
        if not enable:
            self.clear()
            return self.lock
        self.lost = False
        if self.valid:
            sample = self.sample
            ones = self.ones + sample
            weight = run_weight(sample, offset)
            going_on = self.run_open and sample == self.run_bit
            beyond = min(self.beyond + weight, self.LOST_RUN) if going_on else 0
            run = beyond + weight
            long_run = self.long_run or run >= self.LONG_RUN
            end = self.position == self.WINDOW - 1
            error_sum = 256 * (2 * ones - self.WINDOW) - self.WINDOW * offset
            if self.lock and run >= self.LOST_RUN:
                self.lock = False
                self.lost = True
            elif not self.lock and end and -1024 <= error_sum <= 1024 and not long_run:
                self.lock = True
            self.run_bit, self.run_open, self.beyond = sample, True, beyond
            self.position = (self.position + 1) % self.WINDOW
            self.ones, self.long_run = (0, False) if end else (ones, long_run)
        if not keep:
            self.lock = False
        self.sample = int(b)
        self.valid = True
        return self.lock


def run_weight(b, offset):
    """|e| of one bit in 1/256 units, 256 - o for a 1 and 256 + o for a 0, never below 0."""
    return max(256 - offset if b else 256 + offset, 0)


def gains(params, gear):
    """Kp and Ki codes of a gear; acquisition is set for 2.2 MHz against 1.5 MHz in tracking."""
    if gear == "tracking":
        return params.get("kp_code", parameters.KP_CODE), params.get("ki_code", parameters.KI_CODE)
    if gear != "acquisition":
        raise ValueError(f"no gear {gear!r}")
    return (params.get("kp_acquire_code", parameters.KP_ACQUIRE_CODE),
            params.get("ki_acquire_code", parameters.KI_ACQUIRE_CODE))
