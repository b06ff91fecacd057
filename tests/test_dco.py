import unittest

import numpy as np

from bench import dco


def sine(frequency, cycles=20, steps=50, phase=0.0, offset=0.9, amplitude=0.9):
    time = np.arange(cycles * steps + 1) / (steps * frequency)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def square(frequency, cycles=20, steps=50, rise=0.1):
    """Trapezoid wave with rising edges through 0.9 V exactly at k / frequency."""
    time = np.arange(cycles * steps + 1) / (steps * frequency)
    phase = (time * frequency + 0.5 * rise) % 1.0
    value = np.clip(np.minimum(phase / rise, (0.5 + rise - phase) / rise), 0, 1) * 1.8
    return time, value


def band_table(low, high):
    return [{"band": band, "code": code, "f": f, "i_dco": 3e-4, "i_dac": 5e-5}
            for band, (f_low, f_high) in enumerate(zip(low, high))
            for code, f in ((0, f_low), (dco.MID_CODE, f_low + (f_high - f_low) * dco.MID_CODE / dco.FULL_CODE),
                            (dco.FULL_CODE, f_high))]


class Edges(unittest.TestCase):
    def test_rising_crossings_of_a_sine(self):
        time, value = sine(1e9)
        edges = dco.crossings(time, value, 0.9)
        np.testing.assert_allclose(edges, np.arange(1, 20) * 1e-9, atol=2e-13)

    def test_falling_edges_are_not_counted(self):
        time, value = sine(1e9, phase=np.pi)
        edges = dco.crossings(time, value, 0.9)
        np.testing.assert_allclose(edges, (np.arange(20) + 0.5) * 1e-9, atol=2e-13)

    def test_square_wave_edges(self):
        time, value = square(800e6)
        edges = dco.crossings(time, value, 0.9)
        self.assertGreaterEqual(edges.size, 19)
        np.testing.assert_allclose(edges, np.arange(1, edges.size + 1) / 800e6, atol=1e-13)


class Frequency(unittest.TestCase):
    def test_sine_known_answer(self):
        time, value = sine(1.25e9)
        self.assertAlmostEqual(dco.frequency(time, value, 0.9) / 1.25e9, 1, delta=1e-5)

    def test_square_known_answer(self):
        time, value = square(700e6)
        self.assertAlmostEqual(dco.frequency(time, value, 0.9) / 700e6, 1, delta=1e-5)

    def test_factor_of_two(self):
        slow = dco.frequency(*square(500e6), 0.9)
        fast = dco.frequency(*square(1e9), 0.9)
        self.assertAlmostEqual(slow / 500e6, 1, delta=1e-5)
        self.assertAlmostEqual(fast / slow, 2, delta=1e-5)

    def test_even_number_of_periods(self):
        time, value = square(1e9, cycles=20)
        edges = dco.measured_edges(time, value, 0.9, skip=4, cycles=8)
        self.assertEqual((edges.size - 1) % 2, 0)
        self.assertEqual(edges.size, 15)

    def test_too_few_cycles_fail(self):
        time, value = square(1e9, cycles=10)
        with self.assertRaises(dco.MeasurementError):
            dco.frequency(time, value, 0.9, skip=4, cycles=8)

    def test_flat_signal_fails(self):
        time = np.linspace(0, 10e-9, 501)
        with self.assertRaises(dco.MeasurementError):
            dco.frequency(time, np.full_like(time, 1.8), 0.9)

    def test_lost_edge_fails(self):
        time, value = square(1e9, cycles=30)
        value[(time > 12.2e-9) & (time < 13.8e-9)] = 0.0
        with self.assertRaises(dco.MeasurementError):
            dco.frequency(time, value, 0.9)

    def test_garbled_input_fails(self):
        time, value = sine(1e9)
        with_nan = value.copy()
        with_nan[100] = np.nan
        backwards = time.copy()
        backwards[[10, 11]] = backwards[[11, 10]]
        for args in ((time, with_nan), (backwards, value), (time[:-1], value), (time[:2], value[:2])):
            with self.assertRaises(dco.MeasurementError):
                dco.frequency(*args, 0.9)

    def test_steps_per_cycle(self):
        time, value = sine(1e9, steps=60)
        edges = dco.measured_edges(time, value, 0.9)
        self.assertAlmostEqual(dco.steps_per_cycle(time, edges), 60, delta=0.5)


class Averages(unittest.TestCase):
    def test_mean_over_whole_periods(self):
        time, value = sine(1e9, offset=0.3, amplitude=1.0)
        self.assertAlmostEqual(dco.mean_over(time, value, 2e-9, 12e-9), 0.3, delta=1e-4)

    def test_mean_of_a_ramp(self):
        time = np.linspace(0, 1, 11)
        self.assertAlmostEqual(dco.mean_over(time, 2 * time, 0.25, 0.75), 1.0, delta=1e-12)

    def test_window_outside_fails(self):
        time = np.linspace(0, 1, 11)
        with self.assertRaises(dco.MeasurementError):
            dco.mean_over(time, time, 0.5, 1.5)


class Bands(unittest.TestCase):
    def test_overlap_known_answer(self):
        # bands 0 and 1 overlap by 10 of 40 MHz, bands 1 and 2 by 20 of 40 MHz
        low, high = [1000e6, 900e6, 800e6], [1040e6, 1010e6, 920e6]
        self.assertAlmostEqual(dco.band_overlap(low, high), 10 / 40 * 40 / 110, delta=1e-9)

    def test_overlap_least_in_both_orders(self):
        first = dco.band_overlap([1000, 950, 800], [1100, 1010, 990])
        second = dco.band_overlap([1000, 850, 800], [1200, 1050, 860])
        self.assertAlmostEqual(first, 10 / 100, delta=1e-12)
        self.assertAlmostEqual(second, 10 / 200, delta=1e-12)

    def test_overlap_takes_the_wider_range(self):
        self.assertAlmostEqual(dco.band_overlap([100, 85], [140, 110]), 10 / 40, delta=1e-12)
        self.assertAlmostEqual(dco.band_overlap([100, 70], [115, 110]), 10 / 40, delta=1e-12)

    def test_gap_is_negative(self):
        self.assertLess(dco.band_overlap([1000, 800], [1100, 900]), 0)

    def test_bad_band_tables_fail(self):
        for low, high in (([1000, 900], [1100]), ([1000, 900], [990, 1000]), ([900, 1000], [1000, 1100]),
                          ([1000, np.nan], [1100, 950]), ([1000], [1100])):
            with self.assertRaises(dco.MeasurementError):
                dco.band_overlap(low, high)

    def test_nearest_in_both_orders(self):
        self.assertEqual(dco.nearest([900e6, 810e6, 700e6], 800e6), 1)
        self.assertEqual(dco.nearest([700e6, 790e6, 900e6], 800e6), 1)
        self.assertEqual(dco.nearest([805e6, 770e6], 800e6), 0)
        self.assertEqual(dco.nearest([770e6, 805e6], 800e6), 1)
        with self.assertRaises(dco.MeasurementError):
            dco.nearest([], 800e6)

    def test_nearest_band_by_bisection(self):
        table = [1500e6 / (1 + 0.14 * band) for band in range(16)]
        for target in (1600e6, 1000e6, 800e6, 500e6, 300e6):
            calls = []

            def measure(band):
                calls.append(band)
                return table[band]

            chosen = dco.nearest_band(measure, target)
            self.assertEqual(chosen, int(np.argmin(np.abs(np.array(table) - target))))
            self.assertLessEqual(len(calls), 6)
            self.assertEqual(len(calls), len(set(calls)))


class Gains(unittest.TestCase):
    def test_slope_of_a_parabola(self):
        codes = [0, 1024, 2047]
        values = [700e6 + 80e3 * code - 5.0 * code ** 2 for code in codes]
        self.assertAlmostEqual(dco.slope_at(codes, values, 1024), 80e3 - 10.0 * 1024, delta=1e-3)

    def test_slope_sign(self):
        self.assertLess(dco.slope_at([0, 1024, 2047], [900e6, 800e6, 700e6], 1024), 0)
        with self.assertRaises(dco.MeasurementError):
            dco.slope_at([0, 0, 2047], [1, 2, 3], 1024)

    def test_square_law(self):
        volts = np.linspace(1.0, 1.3, 6)
        vth, beta = dco.square_law(volts, 2e-3 / 2 * (volts - 0.9) ** 2)
        self.assertAlmostEqual(vth, 0.9, delta=1e-9)
        self.assertAlmostEqual(beta, 2e-3, delta=1e-12)
        with self.assertRaises(dco.MeasurementError):
            dco.square_law(volts, -volts)

    def test_dac_figures(self):
        lsb = 15e-9
        currents = {code: code * lsb for code in (0, 1, 31, 32, 1023, 1024, 2047)}
        currents[32] = 31.5 * lsb
        found = dco.dac_figures(currents)
        self.assertAlmostEqual(found["dac_lsb_na"], 15, delta=1e-9)
        self.assertAlmostEqual(found["dac_min_step_lsb"], 0.5, delta=1e-9)
        currents[32] = 30.5 * lsb
        self.assertLess(dco.dac_figures(currents)["dac_min_step_lsb"], 0)
        with self.assertRaises(dco.MeasurementError):
            dco.dac_figures({code: -code * lsb for code in currents})
        del currents[1024]
        with self.assertRaises(dco.MeasurementError):
            dco.dac_figures(currents)

    def test_dac_least_step_in_both_orders(self):
        lsb = 15e-9
        first = {code: code * lsb for code in (0, 31, 32, 1023, 1024, 2047)}
        first[1] = 0.6 * lsb
        first[1024] = 1023.8 * lsb
        last = dict(first)
        last[1] = 0.8 * lsb
        last[1024] = 1023.6 * lsb
        self.assertAlmostEqual(dco.dac_figures(first)["dac_min_step_lsb"], 0.6, delta=1e-9)
        self.assertAlmostEqual(dco.dac_figures(last)["dac_min_step_lsb"], 0.6, delta=1e-9)
        self.assertAlmostEqual(dco.dac_figures(last)["dac_max_step_lsb"], 1.0, delta=1e-9)

    def test_figures_from_a_band_table(self):
        low = [1300e6 / (1 + 0.12 * band) for band in range(16)]
        high = [1.2 * f for f in low]
        found = dco.figures(band_table(low, high), 1.8)
        self.assertAlmostEqual(found["f_low_mhz"], low[-1] / 1e6, delta=1e-9)
        self.assertAlmostEqual(found["f_high_mhz"], high[0] / 1e6, delta=1e-9)
        chosen = int(found["band_800"])
        self.assertAlmostEqual(found["kdco_khz"], (high[chosen] - low[chosen]) / dco.FULL_CODE / 1e3, delta=1e-6)
        self.assertGreater(found["kdco_khz"], 0)


class Codes(unittest.TestCase):
    def test_code_levels_set_the_code(self):
        for code in (0, 1, 31, 32, 1023, 1024, 1500, 2047):
            levels = dco.code_levels(code)
            unary = sum(len(group) for bit, group in enumerate(dco.UNARY_GROUPS) if levels[bit + 5])
            binary = sum(levels[bit] << bit for bit in range(5))
            self.assertEqual(32 * unary + binary, code)

    def test_every_unary_cell_once(self):
        cells = sorted(index for group in dco.UNARY_GROUPS for index in group)
        self.assertEqual(cells, list(range(63)))

    def test_out_of_range_fails(self):
        for code in (-1, 2048, 3.5):
            with self.assertRaises(dco.MeasurementError):
                dco.code_levels(code)
        for band in (-1, 16):
            with self.assertRaises(dco.MeasurementError):
                dco.band_levels(band)
        self.assertEqual(dco.band_levels(6), [0, 1, 1, 0])


class Timing(unittest.TestCase):
    def test_every_run_is_stepped_from_a_faster_run(self):
        runs = dco.sweep_runs()
        for (band, code), (step, ratio) in zip(runs, dco.timing(runs)):
            if step is None:
                self.assertEqual((band, code), runs[0])
                continue
            source_band, source_code = runs[step]
            self.assertTrue((source_band == band and source_code > code)
                            or (source_band == band - 1 and source_code == code))
            if ratio is not None:
                self.assertTrue(all(index < runs.index((band, code)) for index in ratio))

    def test_fit_runs_use_the_previous_ratio(self):
        runs = [(3, code) for code in sorted(dco.FIT_CODES, reverse=True)]
        plan = dco.timing(runs)
        self.assertEqual(plan[0], (None, None))
        self.assertEqual(plan[1], (0, None))
        self.assertEqual(plan[3], (2, (2, 1)))


if __name__ == "__main__":
    unittest.main()
