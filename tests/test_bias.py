import math
import unittest

import numpy as np

from bench import bias


class CornerFrequency(unittest.TestCase):
    def test_single_pole(self):
        freq = np.logspace(2, 7, 201)
        gain = 1 / np.sqrt(1 + (freq / 12e3) ** 2)
        self.assertAlmostEqual(bias.corner_frequency(freq, gain) / 12e3, 1.0, delta=0.01)

    def test_flat_gain_is_ignored(self):
        freq = np.logspace(2, 7, 201)
        gain = 0.8 / np.sqrt(1 + (freq / 25e3) ** 2)
        self.assertAlmostEqual(bias.corner_frequency(freq, gain) / 25e3, 1.0, delta=0.01)

    def test_no_corner_fails(self):
        freq = np.logspace(2, 4, 41)
        with self.assertRaises(ValueError):
            bias.corner_frequency(freq, np.ones_like(freq))

    def test_garbled_input_fails(self):
        freq = np.logspace(2, 7, 11)
        gain = 1 / np.sqrt(1 + (freq / 12e3) ** 2)
        gain[3] = np.nan
        with self.assertRaises(ValueError):
            bias.corner_frequency(freq, gain)
        with self.assertRaises(ValueError):
            bias.corner_frequency([], [])
        with self.assertRaises(ValueError):
            bias.corner_frequency(freq[::-1], gain)


class SettleTime(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 2e-6, 20001)

    def test_rise_within_one_percent(self):
        tau = 100e-9
        start = 100e-9
        value = 10e-6 * (1 - np.exp(-np.clip(self.time - start, 0, None) / tau))
        found = bias.settle_time(self.time, value, 10e-6, 0.01, start)
        self.assertAlmostEqual(found / (tau * math.log(100)), 1.0, delta=0.01)

    def test_fall_from_above(self):
        tau = 50e-9
        value = 10e-6 * (1 + np.exp(-self.time / tau))
        found = bias.settle_time(self.time, value, 10e-6, 0.01, 0.0)
        self.assertAlmostEqual(found / (tau * math.log(100)), 1.0, delta=0.01)

    def test_late_step_counts(self):
        value = np.full_like(self.time, 10e-6)
        value[(self.time > 1.2e-6) & (self.time < 1.3e-6)] = 9.8e-6
        self.assertAlmostEqual(bias.settle_time(self.time, value, 10e-6, 0.01, 0.2e-6), 1.1e-6, delta=1e-9)

    def test_unsettled_run_reports_its_length(self):
        value = np.full_like(self.time, 5e-6)
        self.assertAlmostEqual(bias.settle_time(self.time, value, 10e-6, 0.01, 0.5e-6), 1.5e-6)

    def test_dead_core_never_settles(self):
        value = np.zeros_like(self.time)
        self.assertAlmostEqual(bias.settle_time(self.time, value, 10e-6, 0.01, 0.0), 2e-6)

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            bias.settle_time(self.time, np.zeros(3), 10e-6, 0.01, 0.0)
        with self.assertRaises(ValueError):
            bias.settle_time(self.time, np.full_like(self.time, 1e-6), 0.0, 0.01, 0.0)
        with self.assertRaises(ValueError):
            bias.settle_time(self.time, np.full_like(self.time, np.nan), 1e-6, 0.01, 0.0)


class ValueAt(unittest.TestCase):
    def test_flicker_slope(self):
        freq = np.logspace(3, 7, 41)
        density = 1e-6 / np.sqrt(freq / 1e3)
        self.assertAlmostEqual(bias.value_at(freq, density, 1e5) / 1e-7, 1.0, delta=1e-6)
        self.assertAlmostEqual(bias.value_at(freq, density, 3e5) / (1e-6 / math.sqrt(300)), 1.0, delta=1e-6)

    def test_out_of_range_fails(self):
        freq = np.logspace(3, 5, 21)
        with self.assertRaises(ValueError):
            bias.value_at(freq, np.ones_like(freq), 1e6)
        with self.assertRaises(ValueError):
            bias.value_at(freq, np.zeros_like(freq), 1e4)


class Results(unittest.TestCase):
    def test_missing_table_fails(self):
        import tempfile
        import pathlib
        operating = {"i_nbias": 1e-5, "i_pbias": 1e-5, "i_dco": 1e-5, "i_dac": 1e-5, "i_cell": 8e-5,
                     "gm_dco": 1e-4, "vdd": 1.8}
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                bias.results(pathlib.Path(folder), operating)


if __name__ == "__main__":
    unittest.main()
