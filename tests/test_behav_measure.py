import contextlib
import io
import unittest

import numpy as np

from bench.behav import check, measure

PS = 1e-12


def square(period, high, delay, stop, step=1 * PS, edge=20 * PS, level=1.8):
    """Trapezoid clock: rises at delay + k*period, mid-swing width high."""
    time = np.arange(round(stop / step)) * step
    phase = np.mod(time - delay + edge, period) - edge
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((phase - high + edge / 2) / edge, 0, 1)
    wave = level * (rise - fall)
    wave[time < delay - edge / 2] = 0
    return time, wave


class Crossings(unittest.TestCase):
    def test_ramp_crossing_is_interpolated(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        wave = np.array([0.0, 0.5, 1.5, 2.0])
        self.assertAlmostEqual(measure.crossings(time, wave, 1.0, "rise")[0], 1.5)

    def test_rise_and_fall_are_not_swapped(self):
        time, wave = square(1000 * PS, 300 * PS, 100 * PS, 2500 * PS)
        rises = measure.crossings(time, wave, 0.9, "rise")
        falls = measure.crossings(time, wave, 0.9, "fall")
        np.testing.assert_allclose(rises, [100 * PS, 1100 * PS, 2100 * PS], atol=0.01 * PS)
        np.testing.assert_allclose(falls, [400 * PS, 1400 * PS, 2400 * PS], atol=0.01 * PS)

    def test_garbled_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 1, 2], [0, 1], 0.5, "rise")
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5, "rise")
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 2, 1], [0, 1, 2], 0.5, "rise")
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 1, 2], [0, 1, 2], 0.5, "up")
        with self.assertRaises(measure.MeasureError):
            measure.crossings([], [], 0.5, "rise")


class Pulses(unittest.TestCase):
    def test_period_and_width(self):
        time, wave = square(2000 * PS, 500 * PS, 300 * PS, 9000 * PS)
        rises = measure.crossings(time, wave, 0.9, "rise")
        np.testing.assert_allclose(measure.periods(rises), 2000 * PS, atol=0.01 * PS)
        np.testing.assert_allclose(measure.pulse_widths(time, wave, 0.9), 500 * PS, atol=0.01 * PS)

    def test_too_few_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.periods([1.0])
        with self.assertRaises(measure.MeasureError):
            measure.periods([1.0, 2.0], count=3)
        with self.assertRaises(measure.MeasureError):
            measure.pulse_widths([0, 1, 2], [0, 0, 0], 0.5)

    def test_transition_time(self):
        time = np.linspace(0, 100 * PS, 101)
        wave = np.clip((time - 20 * PS) / (50 * PS), 0, 1)
        rise = measure.transition_times(time, wave, 0.1, 0.9, "rise")
        self.assertAlmostEqual(rise[0] / PS, 40, places=6)
        with self.assertRaises(measure.MeasureError):
            measure.transition_times(time, wave, 0.9, 0.1, "rise")
        with self.assertRaises(measure.MeasureError):
            measure.transition_times(time, wave, 0.1, 0.9, "fall")


class Bits(unittest.TestCase):
    def test_sampled_bits_and_density(self):
        time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        wave = np.array([1.8, 1.8, 0.0, 1.8, 1.8])
        values = measure.bits(time, wave, [0.0, 2.0, 3.5], 0.9, 0.3)
        np.testing.assert_array_equal(values, [1, 0, 1])
        self.assertAlmostEqual(measure.density(values), 1 / 3)
        self.assertAlmostEqual(measure.density([0, 0, 0, 1]), -0.5)

    def test_unclear_or_outside_samples_fail(self):
        time = np.array([0.0, 1.0, 2.0])
        wave = np.array([0.0, 1.8, 0.0])
        with self.assertRaises(measure.MeasureError):
            measure.bits(time, wave, [0.5], 0.9, 0.3)
        with self.assertRaises(measure.MeasureError):
            measure.sample(time, wave, [2.5])
        with self.assertRaises(measure.MeasureError):
            measure.sample(time, wave, [])

    def test_bad_bits_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.density([])
        with self.assertRaises(measure.MeasureError):
            measure.density([0, 1, 2])


class Integral(unittest.TestCase):
    def test_charge_of_a_pulse(self):
        time = np.array([0.0, 1.0, 1.0, 3.0, 3.0, 5.0])
        wave = np.array([0.0, 0.0, 2.0, 2.0, 0.0, 0.0])
        self.assertAlmostEqual(measure.integral(time, wave, 0.0, 5.0), 4.0)
        self.assertAlmostEqual(measure.integral(time, wave, 2.0, 5.0), 2.0)

    def test_window_outside_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.integral([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)
        with self.assertRaises(measure.MeasureError):
            measure.integral([0.0, 1.0], [1.0, 1.0], 0.8, 0.2)


class Worst(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertEqual(measure.worst([0.01, -0.03, 0.02], 0), -0.03)
        self.assertEqual(measure.worst([0.02, -0.03, 0.01][::-1], 0), -0.03)
        self.assertEqual(measure.worst([0.04, -0.03], 0), 0.04)
        self.assertEqual(measure.worst([-0.03, 0.04], 0), 0.04)
        with self.assertRaises(measure.MeasureError):
            measure.worst([], 0)


class Verdict(unittest.TestCase):
    def run_checks(self, checks, names):
        saved = dict(check.CHECKS)
        check.CHECKS.clear()
        check.CHECKS.update(checks)
        try:
            with contextlib.redirect_stdout(io.StringIO()) as output:
                code = check.main(names)
        finally:
            check.CHECKS.clear()
            check.CHECKS.update(saved)
        return code, output.getvalue()

    def test_in_range_passes_and_out_of_range_fails(self):
        code, output = self.run_checks({"good": lambda: [("good_figure", 1.0, 0.5, 1.5)]}, [])
        self.assertEqual(code, 0)
        self.assertIn("good_figure = 1", output)
        code, _ = self.run_checks({"bad": lambda: [("bad_figure", 2.0, 0.5, 1.5)]}, [])
        self.assertEqual(code, 1)

    def test_a_check_that_cannot_run_fails(self):
        def broken():
            raise measure.MeasureError("no whole pulse")

        code, output = self.run_checks({"broken": broken}, [])
        self.assertEqual(code, 1)
        self.assertIn("FAIL", output)

    def test_unknown_check_fails(self):
        code, _ = self.run_checks({"good": lambda: []}, ["nokit"])
        self.assertEqual(code, 2)

    def test_oscillator_table_slope(self):
        self.assertAlmostEqual(check.osc_frequency(10e-6), 800e6)
        self.assertAlmostEqual(check.osc_frequency(11.25e-6), 810e6)


if __name__ == "__main__":
    unittest.main()
