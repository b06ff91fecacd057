import re
import unittest

import numpy as np

from bench import detector, detector_recovery, detector_transfer, measure
from model import trim

VDD = 1.8
T_REF = 20e-9
V_LSB = 0.08
STEP = 50e-12


def square(times, high, edge=100e-12):
    """Logic waveform on the grid `times`: high (a boolean per grid point) with linear edges."""
    level = np.where(high, VDD, 0.0)
    width = max(1, int(round(edge / (times[1] - times[0]))))
    kernel = np.ones(width) / width
    return np.convolve(np.r_[np.full(width - 1, level[0]), level], kernel, mode="valid")


def modulator(u, cycles, v_lsb=V_LSB, t_first=2e-9, offset=0.0):
    """First-order modulator in the detector's timing: the charge of u LSB at each rising reference
    edge, the comparator at the falling edge, b one ns later steering v_lsb a cycle the other way."""
    times = np.arange(0, t_first + cycles * T_REF + 1e-9, STEP)
    phase = (times - t_first) % T_REF
    ref = square(times, (times >= t_first - T_REF / 2) & (phase < T_REF / 2))

    vd = np.empty_like(times)
    bit = np.empty(times.size, dtype=bool)
    state, current = offset, True
    decided_at = None
    for index, time in enumerate(times):
        if index and phase[index] < phase[index - 1] and time >= t_first:
            state += u * v_lsb
        if index and phase[index] >= T_REF / 2 > phase[index - 1]:
            decided, decided_at = state > 0, time
        if decided_at is not None and time >= decided_at + 1e-9:
            current, decided_at = decided, None
        state -= (1 if current else -1) * v_lsb * STEP / T_REF
        vd[index] = state
        bit[index] = current
    return times, ref, square(times, bit), vd


def fb_clock(times, delay, t_first=2e-9):
    phase = (times - t_first - delay) % T_REF
    return square(times, (times >= t_first - T_REF / 2) & (phase < T_REF / 2))


class ModulatorDensity(unittest.TestCase):
    def test_known_input_both_signs(self):
        for u in (0.3, -0.3, 0.05):
            with self.subTest(u=u):
                t, ref, b, vd = modulator(u, 60)
                result = detector.modulator_density(t, ref, b, vd, VDD, 8)
                self.assertAlmostEqual(result["corrected"], (1 + u) / 2, delta=2e-3)
                self.assertAlmostEqual(result["raw"], (1 + u) / 2, delta=2 / result["cycles"])
                self.assertAlmostEqual(result["v_lsb"], V_LSB, delta=0.02 * V_LSB)

    def test_correction_beats_the_count(self):
        t, ref, b, vd = modulator(0.37, 24)
        result = detector.modulator_density(t, ref, b, vd, VDD, 4)
        self.assertLess(abs(result["corrected"] - 0.685), 2e-3)
        self.assertEqual(result["cycles"], 20)

    def test_given_step_is_used(self):
        t, ref, b, vd = modulator(0.2, 40)
        halved = detector.modulator_density(t, ref, b, vd, VDD, 4, v_lsb=V_LSB / 2)
        self.assertEqual(halved["v_lsb"], V_LSB / 2)
        self.assertAlmostEqual(halved["corrected"], 0.6, delta=0.02)

    def test_saturated_bits_need_a_given_step(self):
        t, ref, b, vd = modulator(1.4, 30)
        with self.assertRaises(measure.MeasurementError):
            detector.modulator_density(t, ref, b, vd, VDD, 4)
        result = detector.modulator_density(t, ref, b, vd, VDD, 4, v_lsb=V_LSB)
        self.assertEqual(result["raw"], 1.0)

    def test_bad_input_raises(self):
        t, ref, b, vd = modulator(0.2, 20)
        cases = {"nan": (t, ref, np.where(np.arange(b.size) == 9, np.nan, b), vd),
                 "short": (t, ref, b[:-1], vd),
                 "mid-level b": (t, ref, np.full_like(b, VDD / 2), vd),
                 "no clock": (t, np.zeros_like(ref), b, vd),
                 "empty": ([], [], [], [])}
        for name, args in cases.items():
            with self.subTest(name), self.assertRaises(measure.MeasurementError):
                detector.modulator_density(*args, VDD, 4)
        with self.assertRaises(measure.MeasurementError):
            detector.modulator_density(t, ref, b, vd, VDD, 19)

    def test_wrong_feedback_sign_raises(self):
        t, ref, b, vd = modulator(0.2, 30)
        with self.assertRaises(measure.MeasurementError):
            detector.modulator_density(t, ref, VDD - b, vd, VDD, 4)


def bit_clock(bits, initial=0, t_first=2e-9):
    """ref and b for a given bit sequence: bit k is decided at the falling edge of cycle k and
    reaches b 1 ns later, so the reading before rising edge k + 1 gives it."""
    times = np.arange(0, t_first + len(bits) * T_REF + 1e-9, STEP)
    ref = fb_clock(times, 0.0, t_first)
    cycle = np.floor((times - t_first - T_REF / 2 - 1e-9) / T_REF).astype(int)
    table = np.r_[bits, bits[-1]]
    high = np.where(cycle < 0, bool(initial), table[np.clip(cycle, 0, len(bits))] == 1)
    return times, ref, square(times, high)


class OffsetCount(unittest.TestCase):
    def test_known_bits_both_signs(self):
        bits = [1, 1, 0, 1, 1, 1, 0, 1, 1, 0, 1, 1]
        t, ref, b = bit_clock(bits)
        self.assertEqual(detector.offset_count(t, ref, b, VDD, 0, 12), 6)
        self.assertEqual(detector.offset_count(t, ref, VDD - b, VDD, 0, 12), -6)
        self.assertEqual(detector.offset_count(t, ref, b, VDD, 2, 4), 2)
        self.assertEqual(detector.offset_count(t, ref, b, VDD, 6, 1), -1)

    def test_state_before_the_first_decision_is_never_counted(self):
        bits = [0, 0, 0, 1]
        for initial in (0, 1):
            with self.subTest(initial=initial):
                t, ref, b = bit_clock(bits, initial)
                self.assertEqual(detector.offset_count(t, ref, b, VDD, 0, 4), -2)

    def test_modulator_count_follows_its_input(self):
        for u in (0.25, -0.4):
            with self.subTest(u=u):
                t, ref, b, _ = modulator(u, 70)
                count = detector.offset_count(t, ref, b, VDD, 4, 64)
                self.assertLessEqual(abs(count - u * 64), 2)

    def test_bad_input_raises(self):
        t, ref, b = bit_clock([1, 0, 1, 1, 0, 1])
        cases = {"too few cycles": (t, ref, b, 0, 7), "skip past the end": (t, ref, b, 4, 3),
                 "no count": (t, ref, b, 0, 0), "negative skip": (t, ref, b, -1, 3),
                 "mid-level b": (t, ref, np.full_like(b, VDD / 2), 0, 3),
                 "nan": (t, ref, np.where(np.arange(b.size) == 40, np.nan, b), 0, 3),
                 "short": (t, ref, b[:-1], 0, 3), "no clock": (t, np.zeros_like(ref), b, 0, 3)}
        for name, (times, clock, bits, skip, count) in cases.items():
            with self.subTest(name), self.assertRaises(measure.MeasurementError):
                detector.offset_count(times, clock, bits, VDD, skip, count)


class TrimmedOffset(unittest.TestCase):
    # three ones in four over the window: S = 272 - (1 + 5 + 9 + 13 + 16 + 12 + 8 + 4) = 204, o = 128
    WINDOW = [int(index % 4 != 0) for index in range(32)]

    def test_known_stream_both_signs(self):
        t, ref, b = bit_clock([0, 1, 0, 0, 1, 1] + self.WINDOW)
        self.assertEqual(detector.trimmed_offset(t, ref, b, VDD), 128)
        self.assertEqual(detector.trimmed_offset(t, ref, VDD - b, VDD), -128)

    def test_window_is_a_triangle(self):
        for position, weight in ((0, 1), (15, 16), (16, 16), (31, 1)):
            window = np.zeros(32, int)
            window[position] = 1
            with self.subTest(position=position):
                t, ref, b = bit_clock([1] * 6 + list(window))
                self.assertEqual(detector.trimmed_offset(t, ref, b, VDD), trim.offset_from_sum(weight))

    def test_settling_cycles_are_skipped_exactly(self):
        found = set()
        for settling in ([0] * 6, [1] * 6, [1, 0, 1, 1, 0, 0]):
            for initial in (0, 1):
                t, ref, b = bit_clock(settling + self.WINDOW, initial)
                found.add(detector.trimmed_offset(t, ref, b, VDD))
        self.assertEqual(found, {128})

        # a window that began one cycle early or late would read another o from these streams
        self.assertEqual(trim.offset([0] + self.WINDOW[:-1]), 126)
        self.assertEqual(trim.offset(self.WINDOW[1:] + [1]), 130)
        t, ref, b = bit_clock([1] * 5 + [0] + self.WINDOW + [1])
        self.assertEqual(detector.trimmed_offset(t, ref, b, VDD), 128)

    def test_modulator_offset_follows_its_input(self):
        for u in (0.25, -0.4):
            with self.subTest(u=u):
                t, ref, b, _ = modulator(u, detector.TRIM_CYCLES)
                self.assertLessEqual(abs(detector.trimmed_offset(t, ref, b, VDD) - u * 256), 10)

    def test_trim_run_holds_exactly_the_cycles_it_needs(self):
        (name, cycles, cal, _, _), = detector.trim_plan()
        self.assertEqual((name, cycles, cal), ("trim", 38, 1))
        self.assertEqual(detector.trim_plan(long=True)[0][1], 6 + 256)
        t, ref, b = bit_clock([1] * cycles)
        self.assertEqual(detector.trimmed_offset(t, ref, b, VDD), trim.LIMIT)
        t, ref, b = bit_clock([1] * (cycles - 1))
        with self.assertRaises(measure.MeasurementError):
            detector.trimmed_offset(t, ref, b, VDD)

    def test_bad_input_raises(self):
        t, ref, b = bit_clock([1] * 6 + self.WINDOW)
        cases = {"mid-level b at a window bit": np.where((t > 300e-9) & (t < 400e-9), VDD / 2, b),
                 "nan": np.where(np.arange(b.size) == 4000, np.nan, b), "short": b[:-1]}
        for name, bits in cases.items():
            with self.subTest(name), self.assertRaises(measure.MeasurementError):
                detector.trimmed_offset(t, ref, bits, VDD)
        with self.assertRaises(measure.MeasurementError):
            detector.trimmed_offset(t, np.zeros_like(ref), b, VDD)


class UnheldOffset(unittest.TestCase):
    def test_known_windows(self):
        # one 1 in 13 puts ones at 12 and 25, weights 13 and 7, so S = 20 and o = -218 before the hold
        sparse = [int(index % 13 == 12) for index in range(32)]
        self.assertEqual(detector.unheld_offset(sparse), -218)
        self.assertEqual(trim.offset(sparse), -trim.LIMIT)
        self.assertEqual(detector.unheld_offset([1 - bit for bit in sparse]), 218)
        self.assertEqual(detector.unheld_offset([1] * 32), 256)
        self.assertEqual(detector.unheld_offset(TrimmedOffset.WINDOW), trim.offset(TrimmedOffset.WINDOW))

    def test_bad_window_raises(self):
        cases = {"short": [1] * 31, "long": [0] * 33, "two": [2] + [0] * 31, "nan": [np.nan] + [0] * 31,
                 "empty": [], "text": "01" * 16}
        for name, bits in cases.items():
            with self.subTest(name), self.assertRaises(measure.MeasurementError):
                detector.unheld_offset(bits)


class LongestRun(unittest.TestCase):
    def test_known_runs(self):
        self.assertEqual(detector.longest_run([0, 0, 1, 1, 1, 0]), 3)
        self.assertEqual(detector.longest_run([1]), 1)
        self.assertEqual(detector.longest_run([1, 0] * 8), 1)
        self.assertEqual(detector.longest_run([0] * 5 + [1] + [0] * 7), 7)
        self.assertEqual(detector.longest_run([int(index % 13 == 12) for index in range(100)]), 12)

    def test_bad_bits_raise(self):
        cases = {"empty": [], "two": [0, 2, 1], "nan": [0, np.nan, 1], "rows": [[0, 1], [1, 0]], "text": "0110"}
        for name, bits in cases.items():
            with self.subTest(name), self.assertRaises(measure.MeasurementError):
                detector.longest_run(bits)


class SameSample(unittest.TestCase):
    FIRST = {"bits": np.array([0, 0, 1, 0, 0, 0, 1, 0]), "offset": -150,
             "levels": np.array([0.02, -0.01, 0.03, 0.0, -0.02, -0.05, 0.01, -0.01])}

    def second(self, **changes):
        return {"bits": self.FIRST["bits"].copy(), "offset": -150, "levels": self.FIRST["levels"].copy(), **changes}

    def test_equal_sessions_pass(self):
        detector.check_same_sample(self.FIRST, self.second())
        detector.check_same_sample(self.FIRST, self.second(levels=self.FIRST["levels"] + 1e-6))

    def test_differing_sessions_raise(self):
        flipped = self.FIRST["bits"].copy()
        flipped[5] = 1
        cases = {"one bit": self.second(bits=flipped), "o": self.second(offset=-149),
                 "integrator": self.second(levels=self.FIRST["levels"] + np.r_[np.zeros(7), 2e-4]),
                 "nan level": self.second(levels=np.r_[self.FIRST["levels"][:-1], np.nan]),
                 "shorter": self.second(bits=self.FIRST["bits"][:-1], levels=self.FIRST["levels"][:-1]),
                 "levels missing": self.second(levels=self.FIRST["levels"][:-2]),
                 "empty": self.second(bits=np.array([], int), levels=np.array([]))}
        for name, second in cases.items():
            with self.subTest(name), self.assertRaises(measure.MeasurementError):
                detector.check_same_sample(self.FIRST, second)
        empty = {"bits": np.array([], int), "offset": 0, "levels": np.array([])}
        with self.assertRaises(measure.MeasurementError):
            detector.check_same_sample(empty, dict(empty))


class HeaderSeed(unittest.TestCase):
    MODELS = ".param MC_PR_SWITCH=0\n.include /kit/models_fet.spice\n"

    def test_signoff_header(self):
        text = "* slow sample 7\n.param MC_MM_SWITCH=1\n" + self.MODELS + ".option seed=7 \n.temp 125\n"
        self.assertEqual(detector.header_seed(text), 7)

    def test_no_mismatch(self):
        self.assertIsNone(detector.header_seed("* slow\n.param MC_MM_SWITCH=0\n" + self.MODELS + ".option seed=1\n"))
        self.assertIsNone(detector.header_seed("* slow\n" + self.MODELS))

    def test_mismatch_without_one_seed_raises(self):
        for seeds in ("", ".option seed=3\n.options seed=4\n"):
            with self.subTest(seeds=seeds), self.assertRaises(measure.MeasurementError):
                detector.header_seed(".param MC_MM_SWITCH=1\n" + self.MODELS + seeds)


def ideal_bits(u, start, cycles):
    """First-order modulator in units of one feedback step, input u as a mean of 2b - 1."""
    state, bits = start, np.empty(cycles, int)
    for index in range(cycles):
        bits[index] = state > 0
        state += u - (2 * bits[index] - 1)
    return bits


class WindowResolution(unittest.TestCase):
    # The worst errors of the window over offsets of half full scale either way, in 1/256 units. The
    # figures in the trim's failure note come from here.
    INPUTS = np.linspace(-0.5, 0.5, 201)
    STARTS = np.linspace(-1, 1, 41)

    def window_error(self, u, start):
        bits = ideal_bits(u, start, detector.TRIM_CYCLES)[trim.SETTLE_CYCLES:]
        return abs(trim.offset(bits) - 256 * u)

    def test_balanced_start(self):
        worst = max(self.window_error(u, 0.0) for u in self.INPUTS)
        self.assertAlmostEqual(worst, 6.4, delta=0.01)

    def test_any_start(self):
        worst = max(self.window_error(u, start) for u in self.INPUTS for start in self.STARTS)
        self.assertAlmostEqual(worst, 13.72, delta=0.01)

    def test_plain_count_of_the_long_run(self):
        cycles = trim.SETTLE_CYCLES + detector.LONG_TRIM_CYCLES
        worst = max(abs(np.sum(2 * ideal_bits(u, start, cycles)[trim.SETTLE_CYCLES:] - 1) - 256 * u)
                    for u in self.INPUTS[::10] for start in self.STARTS[::4])
        self.assertAlmostEqual(worst, 1.6, delta=0.01)


class Skew(unittest.TestCase):
    def test_late_and_early(self):
        t = np.arange(0, 2e-9 + 10 * T_REF, 5e-12)
        ref = fb_clock(t, 0.0)
        for delay in (30e-12, -45e-12):
            with self.subTest(delay=delay):
                fb = fb_clock(t, delay)
                self.assertAlmostEqual(detector.mean_skew(t, ref, fb, VDD, 2), delay, delta=1e-12)

    def test_missing_fb_edge_raises(self):
        t = np.arange(0, 2e-9 + 10 * T_REF, 5e-12)
        ref = fb_clock(t, 0.0)
        fb = np.where((t > 60e-9) & (t < 85e-9), 0.0, fb_clock(t, 10e-12))
        with self.assertRaises(measure.MeasurementError):
            detector.mean_skew(t, ref, fb, VDD, 0)


class Line(unittest.TestCase):
    def test_known_line_either_order(self):
        dt = np.array([-25e-12, 0.0, 25e-12])
        density = 0.5 + (dt - 5e-12) / (2 * 50e-12)
        for order in (slice(None), slice(None, None, -1)):
            line = detector.transfer_line(dt[order], density[order])
            self.assertAlmostEqual(line["t_lsb"], 50e-12, delta=1e-16)
            self.assertAlmostEqual(line["dt_half"], 5e-12, delta=1e-16)

    def test_settling_error_moves_with_the_trim(self):
        self.assertAlmostEqual(detector.settling_error(50e-12, 0.0, 0.5, 0.0), 0.0, delta=1e-18)
        self.assertAlmostEqual(detector.settling_error(50e-12, 0.0, 0.5, 0.1), 5e-12, delta=1e-18)
        self.assertAlmostEqual(detector.settling_error(50e-12, 0.0, 0.55, 0.0), -5e-12, delta=1e-18)
        self.assertAlmostEqual(detector.settling_error(50e-12, 2e-12, 0.45, -0.2), -3e-12, delta=1e-18)
        self.assertAlmostEqual(detector.settling_error(25e-12, 2e-12, 0.45, -0.2), -0.5e-12, delta=1e-18)

    def test_settling_error_on_a_line(self):
        line = {"t_lsb": 50e-12, "dt_half": 4e-12}
        for dt in (-10e-12, 3e-12, 12e-12):
            density = 0.5 + (dt - line["dt_half"]) / (2 * line["t_lsb"])
            with self.subTest(dt=dt):
                found = detector.settling_error(line["t_lsb"], dt, density, 0.08)
                self.assertAlmostEqual(found, line["dt_half"] + 0.08 * line["t_lsb"], delta=1e-18)

    def test_settling_error_bad_input_raises(self):
        cases = {"offset high": (50e-12, 0.0, 0.5, 1.2), "offset low": (50e-12, 0.0, 0.5, -1.2),
                 "offset nan": (50e-12, 0.0, 0.5, float("nan")), "density": (50e-12, 0.0, 1.3, 0.0),
                 "t_lsb": (-50e-12, 0.0, 0.5, 0.0), "t_lsb nan": (float("nan"), 0.0, 0.5, 0.0)}
        for name, args in cases.items():
            with self.subTest(name), self.assertRaises(measure.MeasurementError):
                detector.settling_error(*args)

    def test_bad_points_raise(self):
        cases = {"falling": ([-1e-12, 1e-12], [0.7, 0.3]), "equal dt": ([1e-12, 1e-12], [0.4, 0.6]),
                 "one point": ([0.0], [0.5]), "unequal": ([0.0, 1e-12], [0.5]),
                 "nan": ([0.0, 1e-12], [0.5, np.nan])}
        for name, (dt, density) in cases.items():
            with self.subTest(name), self.assertRaises(measure.MeasurementError):
                detector.transfer_line(dt, density)


class Transfer(unittest.TestCase):
    def sweep(self):
        dt = np.arange(-60e-12, 61e-12, 2e-12)
        return dt, np.clip(0.5 + (dt - 4e-12) / (2 * 50e-12), 0, 1)

    def test_straight_line(self):
        dt, density = self.sweep()
        found = detector_transfer.summary(dt[::-1], density[::-1])
        self.assertAlmostEqual(found["t_lsb"], 50e-12, delta=1e-15)
        self.assertAlmostEqual(found["dt_half"], 4e-12, delta=1e-15)
        self.assertLess(abs(found["deviation"]), 1e-15)
        self.assertEqual(found["dead_zone"], 0.0)

    def test_dead_zone_and_deviation(self):
        dt, density = self.sweep()
        stuck = (dt > -5e-12) & (dt < 5e-12)
        density = np.where(stuck, 0.5, density)
        found = detector_transfer.summary(dt, density)
        self.assertAlmostEqual(found["dead_zone"], 8e-12, delta=1e-15)
        self.assertGreater(abs(found["deviation"]), 3e-12)

    def test_widest_zone_and_worst_deviation_in_either_place(self):
        dt, line = self.sweep()
        narrow = (dt > -31e-12) & (dt < -25e-12)
        wide = (dt > 15e-12) & (dt < 25e-12)
        for first, second in ((narrow, wide), (wide, narrow)):
            with self.subTest(first=first.nonzero()[0][0]):
                density = np.where(first, line[first][0], line)
                density = np.where(second, line[second][0], density)
                found = detector_transfer.summary(dt, density)
                self.assertAlmostEqual(found["dead_zone"], 8e-12, delta=1e-15)
        for bump in (+0.04, -0.06):
            with self.subTest(bump=bump):
                density = line + np.where(np.abs(dt - 10e-12) < 1e-13, bump, 0.0) \
                    - np.where(np.abs(dt + 10e-12) < 1e-13, bump / 2, 0.0)
                found = detector_transfer.summary(dt, density)
                self.assertEqual(np.sign(found["deviation"]), np.sign(bump))

    def test_bad_sweep_raises(self):
        dt, density = self.sweep()
        with self.assertRaises(measure.MeasurementError):
            detector_transfer.summary(dt, density[:-1])
        with self.assertRaises(measure.MeasurementError):
            detector_transfer.summary(np.r_[dt, dt[-1]], np.r_[density, density[-1]])
        with self.assertRaises(measure.MeasurementError):
            detector_transfer.summary(dt, np.where(dt > 0, 1.0, 0.0))


class PlacingDelay(unittest.TestCase):
    def test_known_line_either_order(self):
        delays = np.array([0.0, 46e-12, -4e-12])
        skews = 0.9 * delays + 8e-12
        for order in (slice(None), slice(None, None, -1)):
            found = detector.placing_delay(delays[order], skews[order], 1e-12)
            self.assertAlmostEqual(found, -7e-12 / 0.9, delta=1e-18)

    def test_two_nearest_runs_only(self):
        # the far run sits off the line of the near two, so using it would move the answer
        delays = np.array([0.0, -4e-12, 46e-12])
        skews = np.array([8e-12, 4e-12, 60e-12])
        self.assertAlmostEqual(detector.placing_delay(delays, skews, 1e-12), -7e-12, delta=1e-18)
        self.assertAlmostEqual(detector.placing_delay(delays, skews, 59e-12), 51e-12 * 46 / 52, delta=1e-18)

    def test_bad_runs_raise(self):
        cases = {"one run": ([0.0], [8e-12], 1e-12), "unequal": ([0.0, 1e-12], [8e-12], 1e-12),
                 "nan skew": ([0.0, -4e-12], [8e-12, np.nan], 1e-12),
                 "nan target": ([0.0, -4e-12], [8e-12, 4e-12], np.nan),
                 "same delay": ([0.0, 0.0], [8e-12, 4e-12], 1e-12),
                 "falling": ([0.0, -4e-12], [4e-12, 8e-12], 1e-12),
                 "flat": ([0.0, -4e-12], [8e-12, 8e-12], 1e-12)}
        for name, (delays, skews, target) in cases.items():
            with self.subTest(name), self.assertRaises(measure.MeasurementError):
                detector.placing_delay(delays, skews, target)


class Leak(unittest.TestCase):
    def test_larger_magnitude_either_order(self):
        self.assertEqual(detector.larger_magnitude(2e-9, -5e-9), 5e-9)
        self.assertEqual(detector.larger_magnitude(-5e-9, 2e-9), 5e-9)
        with self.assertRaises(measure.MeasurementError):
            detector.larger_magnitude(float("nan"), 1e-9)


class Deck(unittest.TestCase):
    def test_saved_vectors_hold_every_vector_the_runs_read(self):
        deck = detector.circuit("header.spice", "cells.spice", VDD)
        saved = [line.split()[1:] for line in deck.splitlines() if line.startswith(".save")]
        self.assertEqual(len(saved), 1)
        plan = detector.trim_plan() + [("zero", 24, 0, 0.0, "pins"), ("late", 24, 0, 25e-12, "centre")]
        read = set(re.findall(r"v\([^)]*\)", detector.control(plan, VDD)))
        self.assertIn("v(xdet.intp)", read)
        self.assertLessEqual(read, set(saved[0]))

    def test_bypass_in_the_trim_run_alone(self):
        plan = detector.trim_plan() + [("zero", 24, 0, 0.0, "pins"), ("late", 24, 0, 25e-12, "centre")]
        lines = detector.control(plan, VDD).splitlines()
        resets = [index for index, line in enumerate(lines) if line == "reset"]
        self.assertEqual(len(resets), 3)
        self.assertEqual([lines[index + 1] for index in resets],
                         [f"option bypass={detector.TRIM_BYPASS}", "option bypass=0", "option bypass=0"])
        self.assertEqual(detector.TRIM_BYPASS, 1)

    def test_fb_during_the_trim(self):
        def trim_lines(trim_fb):
            plan = detector.trim_plan(trim_fb) + [("zero", 24, 0, 0.0, "pins")]
            lines = detector.control(plan, VDD, trim_fb=trim_fb).splitlines()
            runs, current = [], []
            for line in lines:
                current.append(line)
                if line.startswith("tran "):
                    runs.append(current)
                    current = []
            return runs

        free = trim_lines("free")
        self.assertEqual(len(free), 2)
        self.assertIn(f"alterparam tfb={T_REF * (1 + detector.FB_SLIP):.6e}", free[0])
        self.assertIn(f"alterparam tfb={T_REF:.6e}", free[1])
        self.assertFalse(any("fbrun" in line for run in free for line in run))

        synchronous = trim_lines("synchronous")
        self.assertIn(f"alterparam tfb={T_REF:.6e}", synchronous[0])
        self.assertIn("alterparam calv=1", synchronous[0])

        still = trim_lines("still")
        self.assertEqual(len(still), 3)
        self.assertEqual([("alterparam fbrun=1" in run, "alterparam fbrun=0" in run, "alterparam calv=1" in run)
                          for run in still], [(True, False, False), (False, True, True), (True, False, False)])

    def test_hold_starts_where_the_early_run_left(self):
        runs = [("zero", 24, 0, 0.0, "pins"), ("late", 24, 0, 25e-12, "centre"), ("early", 24, 0, -25e-12, "centre")]
        plan = detector.trim_plan() + runs + [("hold", 100, 0, -6.5e-12, "pins")]
        lines = detector.control(plan, VDD).splitlines()
        early = lines.index(f"tran 10p {2e-9 + 24 * T_REF + 1.5e-9:.6e} 0 {detector.T_MAX_STEP:.3e}")
        hold = lines.index(f"tran 10p {2e-9 + 100 * T_REF + 1.5e-9:.6e} 0 {detector.T_MAX_STEP:.3e}")
        between = lines[early:hold]
        self.assertIn(f"meas tran icp_early FIND v(xdet.intp) AT={2e-9 + 24 * T_REF - 1e-9:.6e}", between)
        self.assertIn("alterparam icp=$&icp_early", between)
        self.assertIn("alterparam icn=$&icn_early", between)
        self.assertIn(f"let delay_hold = $fb_zero + {-6.5e-12:.6e}", between)
        self.assertIn("print delay_hold", between)
        self.assertIn("alterparam calv=0", between)
        self.assertIn("option bypass=0", between)
        self.assertEqual(lines[hold + 1], "wrdata hold.dat " + detector.VECTORS)

    def test_fb_still_needs_a_run_before_the_trim(self):
        with self.assertRaises(ValueError):
            detector.control(detector.trim_plan(), VDD, trim_fb="still")
        with self.assertRaises(ValueError):
            detector.control(detector.trim_plan(), VDD, trim_fb="slow")

    def test_fb_source_follows_fbrun(self):
        deck = detector.circuit("header.spice", "cells.spice", VDD)
        self.assertIn("PULSE(0 {vdd * fbrun} {tdfb}", deck)
        self.assertRegex(deck, r"\.param .*\bfbrun=1\b")


class Recovery(unittest.TestCase):
    def test_count_after_saturation(self):
        bits = [0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 1, 0]
        self.assertEqual(detector_recovery.recovery_cycles(bits, 8), 4)
        self.assertEqual(detector_recovery.recovery_cycles([0, 0, 0, 1, 0], 2), 1)
        self.assertEqual(detector_recovery.recovery_cycles([1, 1, 0, 1], 2), 0)

    def test_no_recovery_or_bad_bits_raise(self):
        with self.assertRaises(measure.MeasurementError):
            detector_recovery.recovery_cycles([1, 1, 1, 1], 2)
        with self.assertRaises(measure.MeasurementError):
            detector_recovery.recovery_cycles([1, 2, 0], 1)
        with self.assertRaises(measure.MeasurementError):
            detector_recovery.recovery_cycles([1, 0, 1], 0)
        with self.assertRaises(measure.MeasurementError):
            detector_recovery.recovery_cycles([], 0)


if __name__ == "__main__":
    unittest.main()
