import pathlib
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

    def test_code_at_known_answer(self):
        codes = [0, 1024, 2047]
        self.assertAlmostEqual(dco.code_at(codes, [700e6, 800e6, 900e6 - 100e6 / 1024], 800e6), 1024, delta=1e-6)
        # f = 700 MHz + 0.1 MHz per code + 2e-5 MHz per code squared crosses 800 MHz at code 854.1
        values = [700e6 + 0.1e6 * code + 20.0 * code ** 2 for code in codes]
        self.assertAlmostEqual(dco.code_at(codes, values, 800e6), (-0.1e6 + (0.01e12 + 8e9) ** 0.5) / 40, delta=1e-3)

    def test_code_at_outside_the_band_holds_the_end(self):
        codes = [0, 1024, 2047]
        self.assertEqual(dco.code_at(codes, [820e6, 900e6, 980e6], 800e6), 0)
        self.assertEqual(dco.code_at(codes, [620e6, 700e6, 780e6], 800e6), 2047)
        with self.assertRaises(dco.MeasurementError):
            dco.code_at([0, 0, 2047], [620e6, 700e6, 780e6], 800e6)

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
        results = band_table(low, high)
        chosen = dco.chosen_band(results)
        mid = next(run for run in results if (run["band"], run["code"]) == (chosen, dco.MID_CODE))
        found = dco.figures(results, 1.8, mid)
        self.assertAlmostEqual(found["f_low_mhz"], low[-1] / 1e6, delta=1e-9)
        self.assertAlmostEqual(found["f_high_mhz"], high[0] / 1e6, delta=1e-9)
        self.assertEqual(found["band_800"], chosen)
        self.assertAlmostEqual(found["kdco_khz"], (high[chosen] - low[chosen]) / dco.FULL_CODE / 1e3, delta=1e-6)
        self.assertGreater(found["kdco_khz"], 0)
        self.assertAlmostEqual(found["fine_pct"], 100 * 0.2 / 1.1, delta=0.01)

    def test_chosen_band_by_interpolated_mid(self):
        low = [1300e6 / (1 + 0.12 * band) for band in range(16)]
        high = [1.2 * f for f in low]
        mids = dco.interpolated_mid(low, high)
        self.assertAlmostEqual(mids[0] / (1.1 * low[0]), 1, delta=1e-3)
        self.assertEqual(dco.chosen_band(band_table(low, high)), int(np.argmin(np.abs(np.array(mids) - 800e6))))

    def test_band_without_both_ends_fails(self):
        low = [1300e6 / (1 + 0.12 * band) for band in range(16)]
        results = [run for run in band_table(low, [1.2 * f for f in low]) if (run["band"], run["code"]) != (5, 0)]
        with self.assertRaises(dco.MeasurementError):
            dco.chosen_band(results)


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


def chirp_edges(start_hz, end_hz, stop, count=4000):
    """Rising edges of a clock whose frequency moves linearly from start_hz to end_hz over stop seconds."""
    time = np.linspace(0, stop, count * 20)
    phase = start_hz * time + 0.5 * (end_hz - start_hz) * time ** 2 / stop
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


class Settling(unittest.TestCase):
    def test_window_frequency_known_answer(self):
        edges = np.arange(100) / 800e6
        self.assertAlmostEqual(dco.window_frequency(edges, 10e-9, 100e-9) / 800e6, 1, delta=1e-9)

    def test_window_without_edges_fails(self):
        with self.assertRaises(dco.MeasurementError):
            dco.window_frequency(np.arange(100) / 800e6, 200e-9, 300e-9)

    def test_steady_clock_has_no_tail(self):
        edges = np.arange(1, 49) / 800e6
        late, tail = dco.settling_tail(edges, 60e-9)
        self.assertAlmostEqual(late / 800e6, 1, delta=1e-9)
        self.assertAlmostEqual(tail, 0, delta=1)

    def test_tail_of_a_rising_clock(self):
        # 800 to 802 MHz over 60 ns: the last fifth centres on 54 ns and the earlier one on 30 ns
        late, tail = dco.settling_tail(chirp_edges(800e6, 802e6, 60e-9), 60e-9)
        self.assertAlmostEqual(tail / (2e6 * 24 / 60), 1, delta=0.1)
        self.assertAlmostEqual(late / 1e6, 800 + 2 * 54 / 60, delta=0.1)

    def test_tail_keeps_its_sign(self):
        _, tail = dco.settling_tail(chirp_edges(802e6, 800e6, 60e-9), 60e-9)
        self.assertLess(tail, -0.5e6)


class Temperature(unittest.TestCase):
    def test_drift_known_answer(self):
        self.assertAlmostEqual(dco.drift_pct(800e6, 784e6, 808e6), 2.0, delta=1e-9)

    def test_drift_worst_end_in_both_orders(self):
        self.assertAlmostEqual(dco.drift_pct(800e6, 776e6, 808e6), 3.0, delta=1e-9)
        self.assertAlmostEqual(dco.drift_pct(800e6, 808e6, 776e6), 3.0, delta=1e-9)

    def test_drift_of_bad_input_fails(self):
        for values in ((0, 800e6, 800e6), (800e6, float("nan"), 800e6), (800e6, -1, 800e6)):
            with self.assertRaises(dco.MeasurementError):
                dco.drift_pct(*values)

    def test_bands_in_use(self):
        low = [1000e6, 900e6, 800e6, 650e6, 500e6]
        high = [1200e6, 1050e6, 950e6, 760e6, 600e6]
        self.assertEqual(dco.bands_in_use(low, high), [1, 2, 3])

    def test_largest_step_in_both_orders(self):
        mid = [1000e6, 900e6, 800e6, 700e6]
        self.assertAlmostEqual(dco.largest_step_pct(mid, [1, 2, 3]), 100 * (800 / 700 - 1), delta=1e-9)
        mid = [1000e6, 960e6, 800e6, 770e6]
        self.assertAlmostEqual(dco.largest_step_pct(mid, [1, 2, 3]), 20.0, delta=1e-9)
        with self.assertRaises(dco.MeasurementError):
            dco.largest_step_pct(mid, [2])

    def test_budget_known_answer(self):
        # F = 20 %, D = 3 %, S = 8 %: 10 - 3 - 4 - 0.8 - 1 = 1.2 %
        self.assertAlmostEqual(dco.budget_margin_pct(20, 3, 8), 1.2, delta=1e-9)
        self.assertLess(dco.budget_margin_pct(20, 6, 8), 0)

    def test_other_temperatures_in_order(self):
        self.assertEqual(dco.temperatures(27), [-40, 125])
        self.assertEqual(dco.temperatures(125), [27, -40])
        self.assertEqual(dco.temperatures(-40.0), [27, 125])

    def test_target_deck_runs_long_first_then_other_temperatures(self):
        text = dco.target_deck("header.spice", "cells.spice", 1.71, 7, 125, 1.25e-9)
        lines = text.splitlines()
        options = [line for line in lines if line.startswith("option temp=")]
        self.assertEqual(options, ["option temp=27", "option temp=-40"])
        step = 1.25e-9 / (dco.STEP_DIVIDER * dco.MID_MARGIN)
        self.assertIn(f"tran {step:.6g} {dco.SETTLED_STOP:.4g} 0 {step:.6g}", text)
        self.assertLess(lines.index("wrdata settled.txt v(out) i(vdco) i(vdac)"), lines.index("option temp=27"))
        steps = [line for line in lines if line.startswith("let step = ")]
        self.assertEqual(steps, [f"let step = $period_mid/{dco.STEP_DIVIDER * dco.TEMPERATURE_MARGIN:.4g}"] * 2)
        self.assertIn("alter vband3 dc=1.71", text)
        self.assertIn("alter vcode10 dc=0", text)

    def test_opening_edges_of_a_long_run(self):
        edges = np.concatenate(([0.2e-9, 0.9e-9], 1.6e-9 + np.arange(60) / 800e6))
        opening = dco.opening_edges(edges)
        self.assertEqual(opening.size, dco.CYCLES + 1)
        self.assertAlmostEqual(opening[0], edges[dco.SKIP], delta=1e-18)
        self.assertAlmostEqual(dco.CYCLES / (opening[-1] - opening[0]) / 800e6, 1, delta=1e-9)
        with self.assertRaises(dco.MeasurementError):
            dco.opening_edges(edges[:dco.SKIP + dco.CYCLES])


def ring_node(period=1e-9, cycles=8, steps=400, rise=200e-12, fall=100e-12, vdd=1.8):
    """Trapezoid from 0 to vdd with linear edges of the given full durations, rising at k periods."""
    time = np.arange(cycles * steps + 1) * period / steps
    phase = time % period
    high = period / 2
    value = np.where(phase < rise, phase / rise,
                     np.where(phase < high, 1.0, np.where(phase < high + fall, 1 - (phase - high) / fall, 0.0)))
    return time, vdd * value


def ring_run(rise=200e-12, fall=100e-12, sn_peak=0.4, sp_dip=0.3, vdd=1.8, period=1e-9):
    """A run as simulate() keeps it with probes: node n1, a pulse on sn1 and a dip on sp1 once a cycle."""
    time, n1 = ring_node(period, rise=rise, fall=fall, vdd=vdd)
    pulse = np.clip(1 - np.abs((time % period) / period - 0.6) / 0.1, 0, 1)
    edges = np.arange(1, 7) * period + 1e-13
    return {"time": time, "edges": edges, "v(xdco.n1)": n1, "v(xdco.sn1)": sn_peak * pulse,
            "v(xdco.sp1)": vdd - sp_dip * pulse}


class Headroom(unittest.TestCase):
    def test_edge_times_known_answer_in_both_orders(self):
        for rise, fall in ((200e-12, 100e-12), (100e-12, 200e-12)):
            time, value = ring_node(rise=rise, fall=fall)
            found = dco.edge_times(time, value, 1.8, 1e-9, 7e-9)
            # 20 to 80 % of a linear edge is 0.6 of it
            np.testing.assert_allclose(found, (0.6 * rise, 0.6 * fall), rtol=1e-6)

    def test_edge_times_need_whole_edges(self):
        time, value = ring_node()
        with self.assertRaises(dco.MeasurementError):
            dco.edge_times(time, value, 1.8, 1e-9, 1.6e-9)
        with self.assertRaises(dco.MeasurementError):
            dco.edge_times(time, value, 1.8, 1e-9, 7e-9, levels=(0.8, 0.2))
        value[100] = np.nan
        with self.assertRaises(dco.MeasurementError):
            dco.edge_times(time, value, 1.8, 1e-9, 7e-9)

    def test_cycle_extremes_known_answer(self):
        time, value = sine(1e9, offset=0.5, amplitude=0.25)
        edges = np.arange(2, 10) * 1e-9
        self.assertAlmostEqual(dco.cycle_extremes(time, value, edges, np.max), 0.75, delta=1e-3)
        self.assertAlmostEqual(dco.cycle_extremes(time, value, edges, np.min), 0.25, delta=1e-3)
        with self.assertRaises(dco.MeasurementError):
            dco.cycle_extremes(time, value, edges[::-1], np.max)
        with self.assertRaises(dco.MeasurementError):
            dco.cycle_extremes(time, value, np.arange(2, 30) * 1e-9, np.max)

    def test_headroom_known_answer(self):
        found = dco.headroom(ring_run(rise=200e-12, fall=100e-12, sn_peak=0.4, sp_dip=0.3), 1.8)
        self.assertAlmostEqual(found["sn_peak_mv"], 400, delta=1)
        self.assertAlmostEqual(found["sp_dip_mv"], 300, delta=1)
        self.assertAlmostEqual(found["rise_fall_pct"], 100, delta=0.1)
        found = dco.headroom(ring_run(rise=100e-12, fall=200e-12, sn_peak=0.8, sp_dip=0.15), 1.8)
        self.assertAlmostEqual(found["sn_peak_mv"], 800, delta=2)
        self.assertAlmostEqual(found["sp_dip_mv"], 150, delta=1)
        self.assertAlmostEqual(found["rise_fall_pct"], -50, delta=0.1)

    def test_headroom_missing_or_garbled_fails(self):
        run = ring_run()
        del run["v(xdco.sn1)"]
        with self.assertRaises((dco.MeasurementError, KeyError)):
            dco.headroom(run, 1.8)
        run = ring_run()
        run["v(xdco.sp1)"] = run["v(xdco.sp1)"][:-5]
        with self.assertRaises(dco.MeasurementError):
            dco.headroom(run, 1.8)


class Reach(unittest.TestCase):
    def test_margin_inside_and_outside(self):
        self.assertAlmostEqual(dco.reach_margin_pct(800e6, 760e6, 880e6), 5.0, delta=1e-9)
        self.assertAlmostEqual(dco.reach_margin_pct(800e6, 780e6, 900e6), 2.5, delta=1e-9)
        self.assertLess(dco.reach_margin_pct(900e6, 700e6, 880e6), 0)
        self.assertLess(dco.reach_margin_pct(700e6, 720e6, 880e6), 0)
        with self.assertRaises(dco.MeasurementError):
            dco.reach_margin_pct(800e6, 880e6, 760e6)

    def fake_simulate(self, table):
        calls = []

        def simulate(folder, header, netlist, runs, vdd=None, checks=(), name="dco", probe_stop=dco.PROBE_STOP,
                     estimates=None, probes=()):
            calls.extend(runs)
            found = [{"f": table(band, code)} for band, code in runs]
            if probes:
                for run in found:
                    run.update(ring_run())
            return found, {}
        return simulate, calls

    def reach_with(self, table):
        simulate, calls = self.fake_simulate(table)
        original = dco.simulate
        dco.simulate = simulate
        try:
            return dco.reach(pathlib.Path("/nonexistent"), "header.spice", "cells.spice", 1.8), calls
        finally:
            dco.simulate = original

    def test_window_band_known_answer(self):
        low = {0: 1000e6, 15: 1000e6 / 4}
        high = {0: 1200e6, 15: 1200e6 / 4}
        # 1/f rises by 0.2 of band 0's per band, so band 5 centres on 1100 / 2 = 550 MHz
        self.assertEqual(dco.window_band(low, high, 550e6), 5)
        self.assertEqual(dco.window_band(low, high, 2e9), 0)
        with self.assertRaises(dco.MeasurementError):
            dco.window_band({0: 0.0, 15: 250e6}, high, 550e6)

    def test_band_frequency_between_the_ends(self):
        ends = {0: 1000e6, 15: 250e6}
        # 1/f rises by 0.2 of band 0's per band
        self.assertAlmostEqual(dco.band_frequency(ends, 5) / 500e6, 1, delta=1e-12)
        self.assertAlmostEqual(dco.band_frequency(ends, 15) / 250e6, 1, delta=1e-12)
        with self.assertRaises(dco.MeasurementError):
            dco.band_frequency({0: float("nan"), 15: 250e6}, 5)

    def test_deck_timed_from_estimates_has_no_probe(self):
        text = dco.deck("header.spice", "cells.spice", 1.8, [(6, 1650), (6, 400)], estimates={0: 1e-9, 1: 1.2e-9})
        self.assertNotIn("period_probe", text)
        self.assertIn(f"let step = 1e-09/{dco.STEP_DIVIDER}", text)
        self.assertIn(f"let stop = 1.2e-09*{dco.RUN_LENGTH * dco.ESTIMATE_MARGIN:.4g}", text)
        probed = dco.deck("header.spice", "cells.spice", 1.8, [(6, 1650), (6, 400)])
        self.assertIn("let step = $period_probe/", probed)

    def test_end_bands_and_middle_window(self):
        def table(band, code):
            return 1400e6 / (1 + 0.08 * band) * (0.9 + 0.2 * code / 2047)
        found, calls = self.reach_with(table)
        self.assertAlmostEqual(found["reach_900_pct"], 100 * (table(0, 1650) / 900e6 - 1), delta=1e-9)
        self.assertAlmostEqual(found["reach_700_pct"], 100 * (1 - table(15, 400) / 700e6), delta=1e-9)
        band = int(found["reach_800_band"])
        self.assertLessEqual(table(band, 400), 800e6)
        self.assertGreaterEqual(table(band, 1650), 800e6)
        self.assertAlmostEqual(found["reach_800_pct"],
                               dco.reach_margin_pct(800e6, table(band, 400), table(band, 1650)), delta=1e-9)
        self.assertLessEqual(len(calls), 10)
        self.assertAlmostEqual(found["sn_peak_mv"], 400, delta=1)
        self.assertAlmostEqual(found["rise_fall_pct"], 100, delta=0.1)

    def test_slow_ring_fails_900_and_a_fast_one_fails_700(self):
        found, _ = self.reach_with(lambda band, code: 800e6 / (1 + 0.08 * band) * (0.9 + 0.2 * code / 2047))
        self.assertLess(found["reach_900_pct"], 0)
        found, _ = self.reach_with(lambda band, code: 2000e6 / (1 + 0.08 * band) * (0.9 + 0.2 * code / 2047))
        self.assertLess(found["reach_700_pct"], 0)

    def test_gap_between_windows_fails_800(self):
        # windows of 2 % against steps of 10 %: 800 MHz falls between two bands
        found, _ = self.reach_with(lambda band, code: 1210e6 / (1 + 0.1 * band) * (0.99 + 0.02 * code / 2047))
        self.assertLess(found["reach_800_pct"], 0)

class Crossings(unittest.TestCase):
    def test_crossing_known_answer(self):
        entry = dco.crossing("ff,1.89,125,high")
        self.assertEqual((entry["process"], entry["vdd"], entry["temp"], entry["res"], entry["cap"]),
                         ("ff", 1.89, 125.0, "high", "high"))
        self.assertNotEqual(entry["name"], dco.crossing("ff,1.89,-40,high")["name"])

    def test_garbled_crossing_fails(self):
        for text in ("ss,1.71,-40", "nokit,1.8,27,low", "ss,1.71,-40,middle", "ss,volts,-40,low"):
            with self.assertRaises((dco.MeasurementError, ValueError)):
                dco.crossing(text)


if __name__ == "__main__":
    unittest.main()
