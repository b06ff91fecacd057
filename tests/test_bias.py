import math
import pathlib
import tempfile
import unittest

import numpy as np

from bench import bias, spice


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


class ErrorAt(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 2e-6, 2001)

    def test_rise_at_one_time_constant(self):
        tau = 200e-9
        value = 10e-6 * (1 - np.exp(-self.time / tau))
        self.assertAlmostEqual(bias.error_at(self.time, value, 10e-6, tau), -100 * math.exp(-1), delta=0.01)

    def test_sign_follows_the_side(self):
        value = np.full_like(self.time, 10.2e-6)
        self.assertAlmostEqual(bias.error_at(self.time, value, 10e-6, 1e-6), 2.0, delta=1e-9)
        self.assertAlmostEqual(bias.error_at(self.time, value, 10.4e-6, 1e-6), -100 * 0.2 / 10.4, delta=1e-9)

    def test_reads_the_instant_not_the_end(self):
        value = np.where(self.time < 1.29e-6, 9.95e-6, 9.0e-6)
        self.assertAlmostEqual(bias.error_at(self.time, value, 10e-6, 1.28e-6), -0.5, delta=1e-9)
        self.assertAlmostEqual(bias.error_at(self.time, value, 10e-6, 1.5e-6), -10.0, delta=1e-9)

    def test_interpolates_between_samples(self):
        time = np.array([0.0, 1e-6, 2e-6])
        value = np.array([0.0, 8e-6, 10e-6])
        self.assertAlmostEqual(bias.error_at(time, value, 10e-6, 1.5e-6), -10.0, delta=1e-9)

    def test_garbled_input_fails(self):
        value = np.full_like(self.time, 1e-6)
        with self.assertRaises(ValueError):
            bias.error_at(self.time, value[:10], 1e-6, 1e-6)
        with self.assertRaises(ValueError):
            bias.error_at(self.time, value, 0.0, 1e-6)
        with self.assertRaises(ValueError):
            bias.error_at(self.time, value, float("nan"), 1e-6)
        with self.assertRaises(ValueError):
            bias.error_at(self.time, np.full_like(self.time, np.nan), 1e-6, 1e-6)
        with self.assertRaises(ValueError):
            bias.error_at(self.time[::-1], value, 1e-6, 1e-6)
        with self.assertRaises(ValueError):
            bias.error_at(self.time, value, 1e-6, 3e-6)
        with self.assertRaises(ValueError):
            bias.error_at([], [], 1e-6, 0.0)


class Worst(unittest.TestCase):
    def test_largest_magnitude_in_both_orders(self):
        self.assertEqual(bias.worst([0.2, -0.7]), -0.7)
        self.assertEqual(bias.worst([-0.7, 0.2]), -0.7)
        self.assertEqual(bias.worst([0.9, -0.3]), 0.9)
        self.assertEqual(bias.worst([-0.3, 0.9]), 0.9)

    def test_empty_or_garbled_fails(self):
        with self.assertRaises(ValueError):
            bias.worst([])
        with self.assertRaises(ValueError):
            bias.worst([0.1, float("nan")])
        with self.assertRaises(ValueError):
            bias.worst([0.1, float("inf")])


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


OPERATING = {"i_nbias": 1e-5, "i_pbias": 1e-5, "i_dco": 1e-5, "i_dac": 1e-5, "i_unary": 1.6e-5, "i_cell": 8e-5,
             "gm_dco": 1e-4, "vdd": 1.8}


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_run(folder, offsets):
    """Tables of a bench run whose lines are settled, except for the offsets in % that offsets gives each
    line and ramp until 5 ns after the end of the wait, when the released switches have acted."""
    freq = np.logspace(2, 10, 321)
    for name in bias.FILTERED:
        write_table(folder / f"filter_{name}.txt", ["frequency", "filter"], [freq, 1 / np.sqrt(1 + (freq / 12e3) ** 2)])
    for name in ("unit", "line", "nbias"):
        write_table(folder / f"noise_{name}.txt", ["frequency", "onoise_spectrum"], [freq, 1e-7 / np.sqrt(freq / 1e2)])
    for ramp in bias.RAMPS_NS:
        time = np.linspace(0, (ramp + bias.WAIT_NS + bias.AFTER_NS) * 1e-9, 4001)
        after = time >= (ramp + bias.WAIT_NS + 5) * 1e-9
        columns = [time, np.full_like(time, 1.8), np.where(after, 0.0, 1.8)]
        for name in bias.LINES + ("unary",):
            current = np.full_like(time, -OPERATING[f"i_{name}"])
            current[~after] *= 1 + offsets.get((name, ramp), 0.0) / 100
            columns.append(current)
        names = ["time", "v(vdd)", "v(fast)"] + [f"i(vi{name})" for name in bias.LINES + ("unary",)]
        write_table(folder / f"start_{ramp}.txt", names, columns)


class Results(unittest.TestCase):
    def run_with(self, offsets):
        with tempfile.TemporaryDirectory() as folder:
            write_run(pathlib.Path(folder), offsets)
            return bias.results(pathlib.Path(folder), OPERATING)

    def test_wait_error_of_each_line_and_the_worst(self):
        found = self.run_with({("dco", 10): -0.6, ("unary", 1000): 0.8, ("dac", 1000): 0.3})
        self.assertAlmostEqual(found["wait_error_dco_pct"], -0.6, delta=1e-3)
        self.assertAlmostEqual(found["wait_error_dac_pct"], 0.3, delta=1e-3)
        self.assertAlmostEqual(found["wait_error_unary_pct"], 0.8, delta=1e-3)
        self.assertAlmostEqual(found["wait_error_pct"], 0.8, delta=1e-3)
        self.assertAlmostEqual(found["fc_unary_khz"], 12.0, delta=0.1)

    def test_worst_line_in_both_orders(self):
        found = self.run_with({("dco", 10): -1.7, ("unary", 1000): 0.8})
        self.assertAlmostEqual(found["wait_error_pct"], 1.7, delta=1e-3)
        found = self.run_with({("dco", 10): 0.8, ("unary", 1000): -1.7})
        self.assertAlmostEqual(found["wait_error_pct"], 1.7, delta=1e-3)

    def test_worst_ramp_in_both_orders(self):
        found = self.run_with({("dac", 10): -0.2, ("dac", 1000): 0.5})
        self.assertAlmostEqual(found["wait_error_dac_pct"], 0.5, delta=1e-3)
        found = self.run_with({("dac", 10): 0.5, ("dac", 1000): -0.2})
        self.assertAlmostEqual(found["wait_error_dac_pct"], 0.5, delta=1e-3)

    def test_error_after_the_release_is_not_read(self):
        found = self.run_with({})
        self.assertAlmostEqual(found["wait_error_pct"], 0.0, delta=1e-6)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                bias.results(pathlib.Path(folder), OPERATING)
        with tempfile.TemporaryDirectory() as folder:
            write_run(pathlib.Path(folder), {})
            (pathlib.Path(folder) / "start_1000.txt").unlink()
            with self.assertRaises(OSError):
                bias.results(pathlib.Path(folder), OPERATING)

    def test_missing_line_fails(self):
        operating = {key: value for key, value in OPERATING.items() if key != "i_unary"}
        with tempfile.TemporaryDirectory() as folder:
            write_run(pathlib.Path(folder), {})
            with self.assertRaises(KeyError):
                bias.results(pathlib.Path(folder), operating)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(pathlib.Path(folder), {})
            path = pathlib.Path(folder) / "start_10.txt"
            lines = path.read_text().splitlines()
            lines[1] = lines[1].rsplit(" ", 1)[0]
            path.write_text("\n".join(lines) + "\n")
            with self.assertRaises((ValueError, spice.SimulationError)):
                bias.results(pathlib.Path(folder), OPERATING)


if __name__ == "__main__":
    unittest.main()
