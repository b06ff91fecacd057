import pathlib
import tempfile
import unittest

import numpy as np

from bench import divider, spice

VDD = 1.8
STEP = 5e-12


def levels(rises, falls, stop, start_high=False, edge=50e-12):
    """A 0 to VDD waveform on a 5 ps grid with linear edges centred on the given times."""
    changes = sorted([(time, VDD) for time in rises] + [(time, 0.0) for time in falls])
    points, level = [(0.0, VDD if start_high else 0.0)], VDD if start_high else 0.0
    for time, new in changes:
        points += [(time - edge / 2, level), (time + edge / 2, new)]
        level = new
    points.append((stop, level))
    grid = np.arange(0, stop, STEP)
    return grid, np.interp(grid, [p[0] for p in points], [p[1] for p in points])


def chain(modulus, period=1.25e-9, fb_early=False, count=None):
    """Waveforms of a working chain: clk, div2 output, fb, rst_n and supply current."""
    count = count or 2 * modulus
    stop = period * (divider.RESET_CYCLES + 2 * (divider.RELEASE_CYCLES + 1) + 8 * modulus + 6)
    clock_rises = np.arange(0.5, stop / period) * period
    time, clock = levels(clock_rises, clock_rises - period / 2, stop)
    divider_rises = clock_rises[::2] + 150e-12
    _, div2 = levels(divider_rises, divider_rises + period, stop)
    release = divider.RESET_CYCLES * period
    _, reset = levels([release], [], stop)
    seen = divider_rises[divider_rises > release][0]
    fb_rises = list(seen + 2 * period * divider.RELEASE_CYCLES + 250e-12 + np.arange(6) * count * period)
    if fb_early:
        fb_rises.insert(0, release - 3 * period)
    fb_rises = [edge for edge in fb_rises if edge < stop - period]
    _, fb = levels(fb_rises, [edge + 4 * period for edge in fb_rises], stop)
    tag = str(modulus)
    return {"time": time, f"v(clk{tag})": clock, f"v(q{tag})": div2, f"v(fb{tag})": fb,
            f"v(rst{tag})": reset, f"i(vdiv{tag})": np.full_like(time, -1e-4)}


class Edges(unittest.TestCase):
    def test_rising_edges_only(self):
        time, wave = levels([1e-9, 5e-9, 9e-9], [2e-9, 6e-9, 10e-9], 12e-9)
        edges = divider.rising_edges(time, wave, VDD / 2)
        np.testing.assert_allclose(edges, [1e-9, 5e-9, 9e-9], atol=1e-12)

    def test_level_is_used(self):
        time = np.array([0.0, 1e-9])
        np.testing.assert_allclose(divider.rising_edges(time, [0.0, VDD], 0.45), [0.25e-9])

    def test_garbled_waveforms_fail(self):
        time, wave = levels([1e-9], [2e-9], 3e-9)
        broken = wave.copy()
        broken[10] = np.nan
        with self.assertRaises(divider.MeasurementError):
            divider.rising_edges(time, broken, VDD / 2)
        with self.assertRaises(divider.MeasurementError):
            divider.rising_edges(time[::-1], wave, VDD / 2)
        with self.assertRaises(divider.MeasurementError):
            divider.rising_edges(time[:-1], wave, VDD / 2)
        with self.assertRaises(divider.MeasurementError):
            divider.rising_edges([], [], VDD / 2)


class Counts(unittest.TestCase):
    clock = np.arange(200) * 1.25e-9

    def fb(self, cycles, delay=300e-12, periods=4):
        return self.clock[5] + delay + np.arange(periods + 1) * cycles * 1.25e-9

    def test_known_count(self):
        counts = divider.cycle_counts(self.clock, self.fb(16))
        self.assertEqual(counts, [16, 16, 16, 16])
        self.assertEqual(divider.count_errors(counts, 16), 0)

    def test_off_by_one(self):
        self.assertEqual(divider.count_errors(divider.cycle_counts(self.clock, self.fb(17)), 16), 4)
        self.assertEqual(divider.count_errors(divider.cycle_counts(self.clock, self.fb(15)), 16), 4)

    def test_factor_of_two(self):
        self.assertEqual(divider.count_errors(divider.cycle_counts(self.clock, self.fb(8)), 16), 4)
        self.assertEqual(divider.count_errors(divider.cycle_counts(self.clock, self.fb(16)), 8), 4)

    def test_one_wrong_period(self):
        fb = self.fb(16)
        fb[3:] += 1.25e-9
        self.assertEqual(divider.cycle_counts(self.clock, fb), [16, 16, 17, 16])
        self.assertEqual(divider.count_errors(divider.cycle_counts(self.clock, fb), 16), 1)

    def test_missing_periods_count(self):
        self.assertEqual(divider.count_errors(divider.cycle_counts(self.clock, self.fb(16, periods=2)), 16), 2)
        self.assertEqual(divider.count_errors(divider.cycle_counts(self.clock, []), 16), 4)

    def test_edges_out_of_order_fail(self):
        with self.assertRaises(divider.MeasurementError):
            divider.cycle_counts(self.clock[::-1], self.fb(16))


class Release(unittest.TestCase):
    divider_edges = 0.3e-9 + np.arange(40) * 2.5e-9

    def test_known_release(self):
        seen = self.divider_edges[5]
        fb = [seen + 4 * 2.5e-9 + 200e-12]
        self.assertEqual(divider.release_cycles(seen - 1e-9, self.divider_edges, fb), 4)
        self.assertEqual(divider.release_cycles(seen - 1e-9, self.divider_edges, [fb[0] + 2.5e-9]), 5)

    def test_fb_before_release_is_ignored(self):
        seen = self.divider_edges[5]
        fb = [seen - 5e-9, seen + 4 * 2.5e-9 + 200e-12]
        self.assertEqual(divider.release_cycles(seen - 1e-9, self.divider_edges, fb), 4)

    def test_no_fb_after_release(self):
        self.assertIsNone(divider.release_cycles(10e-9, self.divider_edges, [5e-9]))

    def test_no_divider_edge_fails(self):
        with self.assertRaises(divider.MeasurementError):
            divider.release_cycles(1e-6, self.divider_edges, [])


class Delay(unittest.TestCase):
    def test_known_delay(self):
        clock = np.arange(100) * 1.25e-9
        divided = clock[1::2] + 150e-12
        fb = divided[3::8] + 250e-12
        self.assertAlmostEqual(divider.fb_delay(clock, divided, fb), 400e-12, delta=0.1e-12)

    def test_delay_longer_than_a_clock_period(self):
        clock = np.arange(100) * 0.4e-9
        divided = clock[1::2] + 0.3e-9
        fb = divided[3::8] + 0.5e-9
        self.assertAlmostEqual(divider.fb_delay(clock, divided, fb), 0.8e-9, delta=0.1e-12)

    def test_nothing_to_time_fails(self):
        with self.assertRaises(divider.MeasurementError):
            divider.fb_delay([1e-9], [2e-9], [])
        with self.assertRaises(divider.MeasurementError):
            divider.fb_delay([5e-9], [2e-9], [3e-9])


class Power(unittest.TestCase):
    def test_known_power(self):
        time = np.linspace(0, 10e-9, 101)
        current = np.where(time < 5e-9, -1e-3, -3e-3)
        self.assertAlmostEqual(divider.mean_power(time, current, 1.8, 0, 4e-9), 1.8e-3, delta=1e-6)
        self.assertAlmostEqual(divider.mean_power(time, current, 1.8, 1e-9, 9e-9), 3.6e-3, delta=0.05e-3)

    def test_window_outside_run_fails(self):
        time = np.linspace(0, 10e-9, 101)
        with self.assertRaises(divider.MeasurementError):
            divider.mean_power(time, -np.ones_like(time), 1.8, 2e-9, 11e-9)
        with self.assertRaises(divider.MeasurementError):
            divider.mean_power(time, -np.ones_like(time), 1.8, 5e-9, 5e-9)


class Frequencies(unittest.TestCase):
    def test_highest_passing_either_order(self):
        verdicts = [(500, True), (800, True), (1600, False), (2000, True)]
        self.assertEqual(divider.highest_passing(dict(verdicts)), 800)
        self.assertEqual(divider.highest_passing(dict(reversed(verdicts))), 800)
        self.assertEqual(divider.highest_passing({500: True, 2000: True}), 2000)
        self.assertEqual(divider.highest_passing({2000: True, 500: True}), 2000)
        self.assertIsNone(divider.highest_passing({500: False, 2000: True}))

    def test_lowest_frequency_brackets_threshold(self):
        tried = []

        def passes(frequency):
            tried.append(frequency)
            return frequency >= 7.0

        found = divider.lowest_frequency(passes, 500)
        self.assertGreaterEqual(found, 7.0)
        self.assertLess(found, 7.0 * 1.8)
        self.assertEqual(tried[:2], [50, 5])
        self.assertEqual(len(tried), 2 + divider.LOW_REFINEMENTS)

    def test_lowest_frequency_without_failure(self):
        self.assertIsNone(divider.lowest_frequency(lambda frequency: True, 500))

    def test_lowest_frequency_first_step_fails(self):
        self.assertLess(divider.lowest_frequency(lambda frequency: frequency >= 100, 500), 500)
        self.assertGreaterEqual(divider.lowest_frequency(lambda frequency: frequency >= 100, 500), 100)


class Evaluate(unittest.TestCase):
    def test_working_chain(self):
        case = divider.evaluate(chain(8), 8, VDD, power_window=True)
        self.assertTrue(case["ok"])
        self.assertEqual(case["counts"], [16, 16, 16, 16])
        self.assertEqual(case["release"], divider.RELEASE_CYCLES)
        self.assertAlmostEqual(case["fb_delay"], 400e-12, delta=1e-12)
        self.assertAlmostEqual(case["power"], 0.18e-3, delta=1e-9)

    def test_wrong_count(self):
        case = divider.evaluate(chain(9, count=17), 9, VDD)
        self.assertFalse(case["ok"])
        self.assertEqual(case["count_errors"], 4)

    def test_fb_high_in_reset(self):
        case = divider.evaluate(chain(7, fb_early=True), 7, VDD)
        self.assertFalse(case["fb_held_low"])
        self.assertFalse(case["ok"])

    def test_missing_waveform_fails(self):
        table = chain(8)
        del table["v(fb8)"]
        with self.assertRaises(divider.MeasurementError):
            divider.evaluate(table, 8, VDD)

    def test_reset_without_edge_fails(self):
        table = chain(8)
        table["v(rst8)"] = np.zeros_like(table["time"])
        with self.assertRaises(divider.MeasurementError):
            divider.evaluate(table, 8, VDD)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "waves.txt"
            path.write_text("time v(clk8) v(q8)\n0 0 0\n1e-9 1.8\n")
            with self.assertRaises((spice.SimulationError, ValueError)):
                spice.read_table(path)


if __name__ == "__main__":
    unittest.main()
