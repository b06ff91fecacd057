import math
import pathlib
import re
import sys
import tempfile
import types
import unittest
from unittest import mock

import numpy as np

from bench import model, spice
from bench import model_measure as measure


def sine_clock(frequency, cycles, steps=200, shifts=()):
    """A 0.9 V +- 0.9 V sine whose timing moves by each (time, shift) from that time on; later edges for a
    positive shift."""
    time = np.arange(int(cycles * steps) + 1) / (steps * frequency)
    delay = np.zeros_like(time)
    for moment, shift in shifts:
        delay += np.where(time >= moment, shift, 0.0)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * frequency * (time - delay))


def square_clock(frequency, cycles, steps=50):
    time = np.arange(int(cycles * steps) + 1) / (steps * frequency)
    phase = (time * frequency) % 1.0
    return time, np.where(phase < 0.5, 1.8, 0.0) * np.clip(phase / 0.05, 0, 1)


class Frequency(unittest.TestCase):
    def test_rising_edges_of_a_sine(self):
        time, value = sine_clock(1e9, 10)
        np.testing.assert_allclose(measure.rising_edges(time, value, 0.9), np.arange(1, 10) * 1e-9, atol=1e-14)

    def test_falling_edges_are_not_taken(self):
        time, value = sine_clock(1e9, 10)
        np.testing.assert_allclose(measure.rising_edges(time, -value + 1.8, 0.9), np.arange(10) * 1e-9 + 0.5e-9,
                                   atol=1e-14)

    def test_segment_frequency(self):
        edges = np.arange(40) / 800e6
        self.assertAlmostEqual(measure.segment_frequency(edges, 0, 20e-9, 3, 6) / 800e6, 1, places=12)

    def test_segment_frequency_of_two_segments(self):
        first = np.arange(12) / 500e6
        second = first[-1] + np.arange(1, 12) / 600e6
        edges = np.concatenate([first, second])
        self.assertAlmostEqual(measure.segment_frequency(edges, 0, first[-1] - 1e-12, 2, 6), 500e6, delta=1)
        self.assertAlmostEqual(measure.segment_frequency(edges, first[-1] + 1e-12, 1, 2, 6), 600e6, delta=1)

    def test_segment_needs_an_even_count(self):
        with self.assertRaises(measure.MeasurementError):
            measure.segment_frequency(np.arange(40) / 800e6, 0, 1, 3, 5)

    def test_segment_with_too_few_edges_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.segment_frequency(np.arange(8) / 800e6, 0, 1, 3, 6)

    def test_a_lost_edge_fails(self):
        edges = np.delete(np.arange(20) / 800e6, 7)
        with self.assertRaises(measure.MeasurementError):
            measure.segment_frequency(edges, 0, 1, 3, 6)

    def test_garbled_waveform_fails(self):
        time, value = sine_clock(1e9, 4)
        value[5] = np.nan
        with self.assertRaises(measure.MeasurementError):
            measure.rising_edges(time, value, 0.9)
        with self.assertRaises(measure.MeasurementError):
            measure.rising_edges(time[::-1], value, 0.9)

    def test_steps_per_cycle(self):
        time, _ = square_clock(1e9, 10, steps=50)
        self.assertAlmostEqual(measure.steps_per_cycle(time, 1e9, 2e-9, 8e-9), 50, delta=0.5)


class BandTable(unittest.TestCase):
    def test_gain_at_mid_code(self):
        codes = [512, 1024, 1536]
        values = [700e6 + 90e3 * code + 1e-3 * (code - 1024) ** 2 for code in codes]
        self.assertAlmostEqual(measure.slope_at_middle(codes, values), 90e3, delta=1e-6)

    def test_gain_sign(self):
        self.assertLess(measure.slope_at_middle([512, 1024, 1536], [3, 2, 1]), 0)

    def test_gain_needs_even_spacing(self):
        with self.assertRaises(measure.MeasurementError):
            measure.slope_at_middle([0, 1024, 1536], [1, 2, 3])

    def test_code_for_a_target(self):
        codes = [0, 512, 1024, 1536, 2047]
        frequencies = [700e6 + 100e3 * code for code in codes]
        self.assertAlmostEqual(measure.code_for(codes, frequencies, 800e6), 1000, places=6)

    def test_code_outside_the_band_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.code_for([0, 2047], [700e6, 900e6], 950e6)

    def test_falling_band_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.code_for([0, 1024, 2047], [700e6, 690e6, 900e6], 800e6)

    def test_drift_ratios(self):
        ratios = measure.drift_ratios([-40, 27, 125], [780e6, 800e6, 840e6])
        np.testing.assert_allclose(ratios, [0.975, 1.0, 1.05])

    def test_drift_needs_a_run_at_27(self):
        with self.assertRaises(measure.MeasurementError):
            measure.drift_ratios([-40, 125], [780e6, 840e6])

    def test_worst_drift_either_order(self):
        self.assertAlmostEqual(model.worst_drift([0.97, 1.0, 1.02]), 0.03)
        self.assertAlmostEqual(model.worst_drift([1.03, 1.0, 0.98]), 0.03)


class ImpulseSensitivity(unittest.TestCase):
    PERIOD = 1.25e-9
    CHARGE = 1e-15

    def isf(self, phase):
        return 2e3 * np.sin(2 * np.pi * phase) + 5e2   # s/C

    def kicked_clock(self, kicks):
        """Each kick lands at its phase of the clock as earlier kicks have left it."""
        shifts, delay = [], 0.0
        for start, phase in kicks:
            shift = self.isf(phase) * self.CHARGE
            shifts.append(((start + phase) * self.PERIOD + delay, shift))
            delay += shift
        return sine_clock(1 / self.PERIOD, 4 * len(kicks) + 8, shifts=shifts), shifts

    def test_known_sinusoid(self):
        phases = ((np.arange(12) + 0.5) * (math.sqrt(5) - 1) / 2) % 1.0
        kicks = [(4 + 4 * index, phase) for index, phase in enumerate(phases)]
        (time, value), shifts = self.kicked_clock(kicks)
        edges = measure.rising_edges(time, value, 0.9)
        times = np.array([moment for moment, _ in shifts])
        found_phases, found_shifts = measure.kick_response(edges, times, [edges] * len(times))
        np.testing.assert_allclose(found_phases, phases, atol=2e-3)
        np.testing.assert_allclose(found_shifts / self.CHARGE, self.isf(phases), atol=20)

    def test_later_edges_read_positive(self):
        (time, value), shifts = self.kicked_clock([(4, 0.25)])
        edges = measure.rising_edges(time, value, 0.9)
        _, found = measure.kick_response(edges, np.array([shifts[0][0]]), [edges])
        self.assertGreater(found[0], 0)
        self.assertAlmostEqual(found[0], self.isf(0.25) * self.CHARGE, delta=2e-14)

    def test_kicks_too_close_fail(self):
        edges = np.arange(30) * self.PERIOD
        with self.assertRaises(measure.MeasurementError):
            measure.kick_response(edges, np.array([10.2, 11.5]) * self.PERIOD, [edges, edges])

    def test_kick_at_the_start_fails(self):
        edges = np.arange(30) * self.PERIOD
        with self.assertRaises(measure.MeasurementError):
            measure.kick_response(edges, np.array([0.5]) * self.PERIOD, [edges])

    def test_kick_times_spread_over_the_cycle(self):
        times, nodes = model.kick_times(1.0)
        shares = np.sort(times % 1.0)
        self.assertLess(np.max(np.diff(shares)), 2.0 / model.KICKS * 1.5)
        self.assertEqual(sorted(set(nodes)), [1, 2, 3])
        self.assertTrue(np.all(np.diff(times) > model.KICK_SPACING - 1))

    def test_periodic_resample_wraps(self):
        found = measure.periodic_resample([0.1, 0.9], [1.0, 3.0], [0.0, 0.3, 0.95])
        np.testing.assert_allclose(found, [2.0, 1.5, 2.5], atol=1e-12)

    def test_resample_rejects_a_phase_out_of_range(self):
        with self.assertRaises(measure.MeasurementError):
            measure.periodic_resample([0.1, 1.2], [1, 2], [0.5])


class RingNoise(unittest.TestCase):
    FREQUENCIES = np.array([1e4, 1e5, 1e6])
    PHASES = (np.arange(8) + 0.5) / 8

    def run_noise(self, isf, white, flicker):
        isf_phases = (np.arange(50) + 0.5) / 50
        shape = (self.PHASES.size, self.FREQUENCIES.size)
        return measure.ring_time_noise(self.FREQUENCIES, isf_phases, isf(isf_phases), self.PHASES,
                                       {"m.xdco.a": np.full(shape, white)}, {"m.xdco.a": np.full(shape, flicker)}, 3)

    def test_white_noise_with_a_flat_isf(self):
        found = self.run_noise(lambda phase: np.full_like(phase, 1e3), 1e-22, 0.0)
        expected = 3 * 1e3 ** 2 * 1e-22 / (2 * np.pi * self.FREQUENCIES) ** 2
        np.testing.assert_allclose(found, expected, rtol=1e-9)

    def test_white_noise_takes_the_mean_square(self):
        found = self.run_noise(lambda phase: 1e3 * np.sqrt(2) * np.sin(2 * np.pi * phase), 1e-22, 0.0)
        expected = 3 * 1e3 ** 2 * 1e-22 / (2 * np.pi * self.FREQUENCIES) ** 2
        np.testing.assert_allclose(found, expected, rtol=1e-2)

    def test_flicker_takes_the_mean(self):
        symmetric = self.run_noise(lambda phase: 1e3 * np.sin(2 * np.pi * phase), 0.0, 1e-20)
        np.testing.assert_allclose(symmetric, 0.0, atol=1e-40)
        offset = self.run_noise(lambda phase: 1e3 * np.sin(2 * np.pi * phase) + 200, 0.0, 1e-20)
        np.testing.assert_allclose(offset, 3 * 200 ** 2 * 1e-20 / (2 * np.pi * self.FREQUENCIES) ** 2, rtol=1e-3)

    def test_negative_noise_fails(self):
        with self.assertRaises(measure.MeasurementError):
            self.run_noise(lambda phase: np.ones_like(phase), -1e-22, 0.0)

    def test_white_noise_end_to_end(self):
        # 1 fC moves the edges by 1 ps at every phase; 1e-22 A^2/Hz of white current on one node
        timing = measure.ring_time_noise([1e6], [0.25, 0.75], [1e3, 1e3], [0.25, 0.75],
                                         {"m.xdco.a": np.full((2, 1), 1e-22)}, {"m.xdco.a": np.zeros((2, 1))}, 1)
        self.assertAlmostEqual(measure.timing_to_phase_noise([1e6], timing, 800e6)[0], -104.95, delta=0.02)

    def test_phase_noise_from_timing(self):
        found = measure.timing_to_phase_noise([1e6], [1e-30], 800e6)
        expected = 10 * math.log10((2 * math.pi * 800e6) ** 2 * 1e-30 / 2)
        self.assertAlmostEqual(found[0], expected, places=9)


RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise.m.xdco.xp1.msky130_fd_pr__pfet_01v8\tvoltage-density
\t3\tonoise.m.xdco.xp1.msky130_fd_pr__pfet_01v8.1overf\tvoltage-density
\t4\tonoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8\tvoltage-density
Values:
 0\t1.0e3
\t5.0e-12
\t4.0e-12
\t3.0e-12
\t3.0e-12
 1\t1.0e4
\t2.0e-12
\t1.0e-12
\t0.0
\t1.7320508e-12
"""


class NoiseFiles(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = pathlib.Path(folder) / "noise.raw"
        path.write_text(text)
        return path

    def test_read_raw(self):
        vectors = measure.read_raw(self.write(RAW))
        np.testing.assert_allclose(vectors["frequency"], [1e3, 1e4])
        np.testing.assert_allclose(vectors["onoise.m.xdco.xp1.msky130_fd_pr__pfet_01v8"], [4e-12, 1e-12])

    def test_device_noise_splits_flicker(self):
        devices = measure.device_noise(measure.read_raw(self.write(RAW)))
        white, flicker = devices["m.xdco.xp1.msky130_fd_pr__pfet_01v8"]
        np.testing.assert_allclose(flicker, [9e-24, 0.0])
        np.testing.assert_allclose(white, [7e-24, 1e-24])
        self.assertNotIn("m.xdco.xp1.msky130_fd_pr__pfet_01v8.1overf", devices)

    def test_groups(self):
        devices = measure.device_noise(measure.read_raw(self.write(RAW)))
        groups = measure.group_noise(devices, {"ring": ["xdco"], "bias": ["xbias"]})
        np.testing.assert_allclose(groups["ring"], [16e-24, 1e-24])
        np.testing.assert_allclose(groups["bias"], [9e-24, 3e-24], rtol=1e-6)
        white, flicker = measure.group_parts(devices, ["xdco"])
        np.testing.assert_allclose(white + flicker, [16e-24, 1e-24])

    def test_added_noise(self):
        before = {"m.xgm.a": (np.array([1.0, 1.0]), np.array([0.0, 2.0]))}
        after = {"m.xgm.a": (np.array([3.0, 1.0]), np.array([1.0, 2.0])), "m.xbias.b": (np.ones(2), np.ones(2))}
        white, flicker = measure.added_noise(before, after)
        np.testing.assert_allclose(white, [3.0, 1.0])
        np.testing.assert_allclose(flicker, [2.0, 1.0])
        with self.assertRaises(measure.MeasurementError):
            measure.added_noise(before, {})

    def test_missing_group_fails(self):
        devices = measure.device_noise(measure.read_raw(self.write(RAW)))
        with self.assertRaises(measure.MeasurementError):
            measure.group_noise(devices, {"dac": ["xdac"]})
        with self.assertRaises(measure.MeasurementError):
            measure.group_parts(devices, ["xdac"])

    def test_truncated_raw_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_raw(self.write(RAW.rsplit("\n", 3)[0]))

    def test_raw_without_values_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_raw(self.write(RAW.split("Values:")[0]))

    def test_garbled_number_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_raw(self.write(RAW.replace("2.0e-12", "2.0e-1x")))

    def test_no_device_vectors_fail(self):
        with self.assertRaises(measure.MeasurementError):
            measure.device_noise({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


class Integration(unittest.TestCase):
    FREQUENCIES = np.logspace(3, 9, 31)

    def test_white(self):
        found = measure.integrate_psd(self.FREQUENCIES, np.full(31, 2e-18), 1e4, 1e7)
        self.assertAlmostEqual(found / (2e-18 * (1e7 - 1e4)), 1, places=9)

    def test_one_over_f(self):
        found = measure.integrate_psd(self.FREQUENCIES, 1e-12 / self.FREQUENCIES, 1e4, 1e7)
        self.assertAlmostEqual(found / (1e-12 * math.log(1e3)), 1, places=9)

    def test_one_over_f_squared(self):
        found = measure.integrate_psd(self.FREQUENCIES, 1e-6 / self.FREQUENCIES ** 2, 1e4, 1e7)
        self.assertAlmostEqual(found / (1e-6 * (1 / 1e4 - 1 / 1e7)), 1, places=9)

    def test_band_outside_the_data_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.integrate_psd(self.FREQUENCIES, np.ones(31), 10, 1e6)

    def test_zero_psd_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.integrate_psd(self.FREQUENCIES, np.zeros(31), 1e4, 1e6)


class DetectorInput(unittest.TestCase):
    def test_continuous_current(self):
        # 1 pA/sqrt(Hz) summed over 20 ns against 2 x 200 uA per second of error
        found = measure.continuous_current_to_time(np.array([1e-24]), 20e-9, 200e-6)
        self.assertAlmostEqual(found[0] / (1e-24 * (20e-9 / 400e-6) ** 2), 1, places=12)

    def test_pulsed_current(self):
        found = measure.pulsed_current_to_time(np.array([1e-24]), np.array([4e-24]), 150e-12, 20e-9, 200e-6)
        expected = (150e-12 * 20e-9 * 1e-24 + 150e-12 ** 2 * 4e-24) / 400e-6 ** 2
        self.assertAlmostEqual(found[0] / expected, 1, places=12)

    def test_pulse_longer_than_the_period_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.pulsed_current_to_time(np.ones(1), np.ones(1), 30e-9, 20e-9, 200e-6)

    def test_quantiser_noise_is_shaped(self):
        found = measure.quantiser_noise_to_time([1e3, 25e6], 2e-3, 80e-3, 50e-12, 20e-9)
        sigma = 2e-3 / 80e-3 * 50e-12
        self.assertAlmostEqual(found[1] / (2 * sigma ** 2 * 20e-9 * 4), 1, places=9)
        self.assertLess(found[0], found[1] * 1e-6)

    def test_edge_noise(self):
        frequencies = np.logspace(3, 10, 36)
        psd = np.full(36, 1e-16)
        found = measure.edge_noise_to_time(frequencies, psd, 1e10, 20e-9)
        folded = 1e-16 * (1e10 - 25e6)
        self.assertAlmostEqual(found[0] / ((1e-16 + 2 * 20e-9 * folded) / 1e20), 1, places=6)

    def test_edge_noise_needs_the_folding_band(self):
        with self.assertRaises(measure.MeasurementError):
            measure.edge_noise_to_time(np.logspace(3, 7, 5), np.ones(5), 1e10, 20e-9)


class Decks(unittest.TestCase):
    def test_timed_pwl_holds_each_value(self):
        bounds = model.segments(10, 9, 3)
        self.assertEqual(bounds, [(0, 10), (10, 19), (19, 28)])
        lines = model.timed_pwl("idac", [1e-6, 2e-6, 3e-6], bounds, "$unit_band0")
        self.assertEqual(lines[:2], ["let idac_0 = $unit_band0*10", "let idac_0_edge = $unit_band0*10+1e-10"])
        self.assertEqual(lines[-1], "alter @idac[pwl] = [ 0 1.000000e-06 $&idac_0 1.000000e-06 "
                                    "$&idac_0_edge 2.000000e-06 $&idac_1 2.000000e-06 $&idac_1_edge 3.000000e-06 ]")

    def test_probe_holds_the_sources_and_the_run_times_them(self):
        bounds = model.segments(10, 8, 2)
        lines = model.probed_run("band3", 1.8, 18, ["option temp=27"], ["v(out)"], {"idac": ([1e-6, 2e-6], bounds)})
        probe = next(index for index, line in enumerate(lines) if line.startswith("tran 4e-11"))
        held = lines.index(model.held_pwl("idac", 1e-6))
        timed = lines.index("alter @idac[pwl] = [ 0 1.000000e-06 $&idac_0 1.000000e-06 $&idac_0_edge 2.000000e-06 ]")
        run = lines.index("tran $&step $&stop 0 $&step")
        self.assertLess(lines.index("option temp=27"), held)
        self.assertTrue(held < probe < timed < run)
        self.assertNotIn("reset", lines)

    def test_chain_probes_two_bands_and_times_the_rest(self):
        bounds = model.segments(8.5, 7.5, 2)
        lines = model.chain_control(1.8, [4, 5, 6], 16, {"idac": ([1e-6, 2e-6], bounds)})
        probes = [index for index, line in enumerate(lines) if line.startswith(f"tran {model.PROBE_STEP:.4g}")]
        runs = [index for index, line in enumerate(lines) if line == "tran $&step $&stop 0 $&step"]
        self.assertEqual(len(probes), 2)
        self.assertEqual(len(runs), 3)
        self.assertLess(probes[1], runs[1])
        self.assertIn("let estimate = 2*$unit_band5 - $unit_band4", lines[runs[1]:runs[2]])
        # band 6 sets bits 1 and 2, whose inverters take a low input
        self.assertIn("alter vband1 dc=0", lines[runs[1]:runs[2]])
        self.assertIn("alter vband0 dc=1.8", lines[runs[1]:runs[2]])

    def test_code_levels(self):
        self.assertEqual(model.levels(1029, 11), [1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 1])
        with self.assertRaises(measure.MeasurementError):
            model.levels(2048, 11)

    def test_code_lines_reach_every_dac_input(self):
        _, ports = model.code_lines(5, 1.8)
        self.assertEqual(len(ports.split()), 68)

    def test_unit_must_be_printed(self):
        with self.assertRaises(spice.SimulationError):
            model.unit_of({}, "band0")
        with self.assertRaises(measure.MeasurementError):
            model.unit_of({"unit_band0": 0.0}, "band0")


class Model(unittest.TestCase):
    def stand_in(self, jitter, starts):
        package = types.ModuleType("model")
        run = types.ModuleType("model.run")

        def figures(params, ns):
            worst = max(ns, key=lambda n: starts[n])
            return {"jitter_rms_ps": jitter, "tie_pp_ps": 9.0, "n": params["n"],
                    "cold_start_us": starts[worst], "cold_start_n": worst}

        run.figures = figures
        package.run = run
        return mock.patch.dict(sys.modules, {"model": package, "model.run": run})

    def test_figures_at_16_and_cold_start_over_every_n(self):
        for starts in ({14: 12.0, 16: 9.0, 18: 15.0}, {14: 15.0, 16: 9.0, 18: 12.0}):
            with self.stand_in(3.0, starts):
                figures = model.run_model({"n": 14})
            self.assertEqual((figures["jitter_rms_ps"], figures["n"], figures["cold_start_us"]), (3.0, 16, 15.0))

    def test_missing_figure_fails(self):
        with self.stand_in(float("nan"), {14: 1.0, 16: 1.0, 18: 1.0}):
            with self.assertRaises(measure.MeasurementError):
                model.run_model({"n": 16})
        with self.stand_in(3.0, {14: float("nan"), 16: float("nan"), 18: float("nan")}):
            with self.assertRaises(measure.MeasurementError):
                model.run_model({"n": 16})

    def test_missing_model_fails(self):
        with mock.patch.dict(sys.modules, {"model": None}):
            with self.assertRaises(spice.SimulationError):
                model.run_model({"n": 16})

    def test_cold_start_that_never_settles(self):
        self.assertEqual(model.cold_start_figure(12.5, 28.0), (12.5, None))
        value, note = model.cold_start_figure(float("inf"), 28.0)
        self.assertEqual(value, 28.0)
        self.assertIn("28", note)
        with self.assertRaises(measure.MeasurementError):
            model.cold_start_figure(-1.0, 28.0)

    def test_noise_entries(self):
        found = model.entries("ring", "phase", [1e3, 1e4], [-60.0, -80.0])
        self.assertEqual(found[1], {"source": "ring", "kind": "phase", "offset_hz": 1e4, "psd": -80.0})
        with self.assertRaises(measure.MeasurementError):
            model.entries("bias", "fm", [1e3, 1e4], [1e-14, 0.0])
        with self.assertRaises(measure.MeasurementError):
            model.entries("bias", "fm", [1e3, 1e4], [1e-14])


class StepParameters(unittest.TestCase):
    """The parameters that the loop bench measures for its step comparison."""

    T_LSB = 50e-12
    DT_HALF = 3e-12

    def line(self):
        """detector_line on transfer runs whose density is one half at dt = DT_HALF."""
        def read_run(path, vdd, discard):
            skew = {"zero": 0.0, "late": 25e-12, "early": -25e-12}[pathlib.Path(path).stem]
            return {"skew": skew, "corrected": 0.5 + (skew - self.DT_HALF) / (2 * self.T_LSB), "v_lsb": 0.08}, {}

        with mock.patch.object(model, "simulate"), mock.patch("bench.detector.read_run", side_effect=read_run):
            return model.detector_line(pathlib.Path("."), "header", "cells", 1.8)

    def test_offset_is_the_negative_of_the_half_density_point(self):
        line = self.line()
        self.assertAlmostEqual(line["t_lsb"] / self.T_LSB, 1.0, places=9)
        self.assertAlmostEqual(line["offset"] / -self.DT_HALF, 1.0, places=9)

    def test_the_model_settles_where_the_trim_puts_the_detector(self):
        from model import loop as model_loop, params as parameters
        line = self.line()
        params = dict(parameters.typical(), t_lsb_s=line["t_lsb"], offset_s=line["offset"])
        # the trim's count with both inputs at the reference, o / 256 = -dt_half / t_lsb
        trimmed = round(-self.DT_HALF / self.T_LSB * 256)
        record = model_loop.simulate(params, 600, error_s=0.0, offset=trimmed)
        self.assertLess(abs(np.mean(record["error_s"][-256:])), 2e-12)
        swapped = model_loop.simulate(dict(params, offset_s=-line["offset"]), 600, error_s=0.0, offset=trimmed)
        self.assertGreater(abs(np.mean(swapped["error_s"][-256:])), 4e-12)

    def measured(self, chain=None):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        codes = [0, 512, 1024, 1536, 2047]
        table = [[400e6 + 1e5 * code + 3e7 * (15 - band) for code in codes] for band in range(16)]
        dac = mock.Mock(return_value=(np.array([0.0, 5e-6, 10e-6, 15e-6, 20e-6]), np.array([10e-6])))
        chain = chain or mock.Mock(side_effect=lambda folder, header, netlist, vdd, bands, currents:
                                   [table[band] for band in bands])
        line = {"t_lsb": 52e-12, "offset": -1e-12, "v_lsb": 0.08}
        with mock.patch.object(model, "dac_currents", dac), mock.patch.object(model, "band_chain", chain), \
                mock.patch.object(model, "detector_line", return_value=line):
            params = model.step_parameters({"name": "slow", "vdd": 1.71, "temp": 125}, pathlib.Path(folder.name),
                                           "header", "cells", 410e-12)
        return params, dac, table

    def test_parameters_from_the_runs(self):
        from model import params as parameters
        params, dac, table = self.measured()
        parameters.check(params)
        self.assertEqual(params["band_f_hz"], table)
        self.assertEqual((params["t_lsb_s"], params["offset_s"], params["divider_delay_s"]), (52e-12, -1e-12, 410e-12))
        self.assertEqual((params["corner"], params["vdd"], params["temp_c"]), ("slow", 1.71, 125.0))
        self.assertEqual(params["drift"], {"temp_c": [125.0], "f_ratio": [1.0]})
        self.assertEqual(dac.call_args.args[5], [125.0])

    def test_a_failed_band_run_fails(self):
        chain = mock.Mock(side_effect=measure.MeasurementError("band3, segment 0: 41.0 time steps a cycle"))
        with self.assertRaises(measure.MeasurementError):
            self.measured(chain)



def subcircuit_devices(path, name):
    """Instance names of the devices and subcircuits directly inside a .subckt of a netlist."""
    inside, names = False, []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return names
        elif inside and words and words[0][0].lower() == "x":
            names.append(words[0].lower())
    raise AssertionError(f"no subcircuit {name} in {path}")


ROOT = pathlib.Path(__file__).resolve().parents[1]


class Groups(unittest.TestCase):
    """Every device of the DCO, the DAC and the bias block falls into exactly one noise group."""

    def device(self, block, local):
        return f"m.{block}.{local}.msky130_fd_pr__nfet_01v8"

    def test_dco_roles_by_name(self):
        expected = {"xbase": "base", "xrbase": "base", "xdiode": "pdiode", "xpcopy": "pcopy", "xndiode": "ndiode",
                    "xrndiode": "ndiode", "xps2": "pstarve", "xns1": "nstarve", "xrns3": "nstarve", "xp1": "inverter",
                    "xn3": "inverter", "xs2c": "other", "xc1a": "other", "xop": "other", "xbn1": "other"}
        for local, role in expected.items():
            self.assertEqual(measure.group_of(self.device("xdco", local), model.GROUPS_FM), f"mirror_{role}", local)
            self.assertEqual(measure.group_of(self.device("xdco", local), model.GROUPS_RING), f"ring_{role}", local)

    def test_dac_groups_by_name(self):
        expected = {"xref1": "reference", "xnd2": "reference", "xpc1": "reference", "xt0": "cells", "xt62": "cells",
                    "xd4": "cells", "xdumpbase": "dump", "xdumpdiode": "dump", "xcf": "other"}
        for local, group in expected.items():
            self.assertEqual(measure.group_of(f"m.xdac.{local}.xsink.m0", model.GROUPS_FM), f"dac_{group}", local)

    def test_netlists_fall_into_one_group_each(self):
        for block, cell in (("xdco", "dco"), ("xdac", "dac"), ("xbias", "bias")):
            names = subcircuit_devices(ROOT / f"analog/{cell}.spice", cell)
            names += [f"xr{name[1:]}" for name in names]
            for name in names:
                for groups in (model.GROUPS_FM, model.GROUPS_RING):
                    if block not in groups:
                        continue
                    patterns = [group for group, pattern in groups[block][:-1]
                                if re.fullmatch(f"xr?(?:{pattern})", name)]
                    self.assertLessEqual(len(patterns), 1, f"{name} in {patterns}")
                    self.assertIsNotNone(measure.group_of(self.device(block, name), groups))

    def test_overlapping_patterns_fail(self):
        blocks = {"xdco": (("wide", r"n\w*"), ("narrow", r"ns\d+"), ("rest", None))}
        with self.assertRaises(measure.MeasurementError):
            measure.group_of(self.device("xdco", "xns1"), blocks)
        self.assertEqual(measure.group_of(self.device("xdco", "xp1"), blocks), "rest")
        with self.assertRaises(measure.MeasurementError):
            measure.group_of(self.device("xdco", "xp1"), {"xdco": (("only", r"p\d"),)})

    def noise(self, *names, level=1.0):
        return {name: (np.array([level, level]), np.array([0.5 * level, 0.0])) for name in names}

    def test_partition_sums_each_group(self):
        devices = self.noise("m.xdco.xbase.m0", "m.xdco.xrbase.r0", "m.xdco.xns1.m0", "m.xdco.xn1.m0",
                             "m.xbias.xm1.m0", "m.xfast.xn.m0")
        groups = {"xbias": (("bias", None),), "xdco": (("base", r"base"), ("nstarve", r"ns\d+"), ("rest", None))}
        sums = measure.partition_noise(devices, groups, {"xfast"})
        np.testing.assert_allclose(sums["base"], [3.0, 2.0])
        np.testing.assert_allclose(sums["nstarve"], [1.5, 1.0])
        np.testing.assert_allclose(sums["rest"], [1.5, 1.0])
        np.testing.assert_allclose(sums["bias"], [1.5, 1.0])

    def test_members_of_each_group(self):
        groups = {"xbias": (("bias", None),), "xdco": (("base", r"base"), ("rest", None))}
        found = measure.members(["m.xdco.xbase.m0", "m.xdco.xrbase.r0", "m.xbias.xm1.m0", "m.xfast.xn.m0"],
                                groups, {"xfast"})
        self.assertEqual(found, {"bias": ["m.xbias.xm1.m0"], "base": ["m.xdco.xbase.m0", "m.xdco.xrbase.r0"],
                                 "rest": []})
        with self.assertRaises(measure.MeasurementError):
            measure.members(["m.xdac.xt0.xsink.m0"], groups, {"xfast"})
        with self.assertRaises(measure.MeasurementError):
            measure.members(["m.xdco.xbase.m0"], {"xdco": (("rest", r"base"), ("rest", None))}, set())

    def test_partition_drops_nothing(self):
        groups = {"xdco": (("base", r"base"), ("rest", None))}
        with self.assertRaises(measure.MeasurementError):
            measure.partition_noise(self.noise("m.xdco.xbase.m0", "m.xdac.xt0.xsink.m0"), groups, {"xfast"})
        with self.assertRaises(measure.MeasurementError):
            measure.partition_noise(self.noise("m.xdco.xn1.m0"), groups, set())
        sums = measure.partition_noise(self.noise("m.xdco.xbase.m0"), groups, set())
        np.testing.assert_allclose(sums["rest"], [0.0, 0.0])


def vectors(devices, resistors=(), missing=0.0):
    """Noise vectors as ngspice writes them: transistors as onoise.NAME with .1overf, resistors as
    onoise_NAME with _thermal and _1overf, and their sum as onoise_spectrum, short by missing."""
    found = {"frequency": np.array([1e3, 1e6])}
    total = np.zeros(2)
    for name, (white, flicker) in devices.items():
        found[f"onoise.{name}"] = np.sqrt(white + flicker)
        found[f"onoise.{name}.1overf"] = np.sqrt(flicker)
        found[f"onoise.{name}.id"] = np.sqrt(white)
        total += white + flicker
    for name, white in resistors:
        found[f"onoise_{name}"] = np.sqrt(white)
        found[f"onoise_{name}_thermal"] = np.sqrt(white)
        found[f"onoise_{name}_1overf"] = np.zeros(2)
        total += white
    found["onoise_spectrum"] = np.sqrt(total * (1 - missing))
    return found


class DeviceNoise(unittest.TestCase):
    def test_resistors_are_read(self):
        found = measure.device_noise(vectors({"m.xdco.xbase.m0": (np.array([4.0, 1.0]), np.array([5.0, 0.0]))},
                                             [("r.xdco.xrbase.rbody", np.array([2.0, 2.0]))]))
        self.assertEqual(set(found), {"m.xdco.xbase.m0", "r.xdco.xrbase.rbody"})
        np.testing.assert_allclose(found["r.xdco.xrbase.rbody"][0], [2.0, 2.0])
        np.testing.assert_allclose(found["r.xdco.xrbase.rbody"][1], [0.0, 0.0])
        np.testing.assert_allclose(found["m.xdco.xbase.m0"][1], [5.0, 0.0])

    def test_a_missed_generator_fails(self):
        devices = {"m.xdco.xbase.m0": (np.array([4.0, 1.0]), np.array([5.0, 0.0]))}
        with self.assertRaises(measure.MeasurementError):
            measure.device_noise(vectors(devices, missing=0.02))
        with self.assertRaises(measure.MeasurementError):
            measure.device_noise(vectors(devices, missing=-0.02))
        without = vectors(devices)
        del without["onoise_spectrum"]
        with self.assertRaises(measure.MeasurementError):
            measure.device_noise(without)


class FmNoise(unittest.TestCase):
    """The FM groups of the model bench, from both held lines into the model's total."""

    GAIN_ITUNE = 6e12
    GAIN_NSTARVE = 4e12
    CARRIER = 800e6

    def devices(self, scale):
        names = ["m.xbias.xm1.m0", "r.xbias.xrd1.rbody", "m.xdco.xbase.m0", "r.xdco.xrbase.rbody", "m.xdco.xdiode.m0",
                 "m.xdco.xpcopy.m0", "m.xdco.xndiode.m0", "m.xdco.xps1.m0", "m.xdco.xns2.m0", "m.xdco.xn1.m0",
                 "m.xdco.xs1a.m0", "m.xdac.xref1.m0", "m.xdac.xt5.xsink.m0", "m.xdac.xdumpbase.m0", "m.xcode3.xn.m0"]
        return {name: (np.array([1.0, 2.0]) * scale * (index + 1), np.array([0.5, 0.0]) * scale)
                for index, name in enumerate(names)}

    def measured(self):
        transistors = {"itune": {}, "nstarve": {}}
        resistors = {"itune": [], "nstarve": []}
        for line, scale in (("itune", 1e-24), ("nstarve", 3e-24)):
            for name, (white, flicker) in self.devices(scale).items():
                if name.startswith("r."):
                    resistors[line].append((name, white + flicker))
                else:
                    transistors[line][name] = (white, flicker)
        raws = {f"fm_{line}.raw": vectors(transistors[line], resistors[line]) for line in transistors}
        with mock.patch.object(model, "simulate"), \
                mock.patch.object(measure, "read_raw", side_effect=lambda path: raws[pathlib.Path(path).name]):
            return model.fm_noise(pathlib.Path("."), "header", "cells", 1.8, 5, 768, self.GAIN_ITUNE,
                                  self.GAIN_NSTARVE, self.CARRIER)

    def test_every_group_and_device_reaches_the_model(self):
        frequencies, found = self.measured()
        groups = [group for block in model.GROUPS_FM.values() for group, _ in block]
        self.assertEqual(list(found), groups)
        product = sum(white + flicker for name, (white, flicker) in self.devices(1.0).items() if "xcode" not in name)
        expected = ((self.GAIN_ITUNE / self.CARRIER) ** 2 * 1e-24 + (self.GAIN_NSTARVE / self.CARRIER) ** 2 * 3e-24) \
            * product
        np.testing.assert_allclose(sum(found.values()), expected, rtol=1e-9)
        # the base source with its resistor, 3 + 4 units of white noise and two of flicker
        base = (self.GAIN_ITUNE / self.CARRIER) ** 2 * 1e-24 + (self.GAIN_NSTARVE / self.CARRIER) ** 2 * 3e-24
        np.testing.assert_allclose(found["mirror_base"], base * np.array([3.5 + 4.5, 6.0 + 8.0]), rtol=1e-9)
        np.testing.assert_allclose(found["dac_other"], [0.0, 0.0])

        from model import noise, params as parameters
        params = parameters.typical()
        offsets = np.logspace(3, 8, 6)
        psd = {group: np.interp(np.log10(offsets), np.log10(frequencies), value) for group, value in found.items()}
        params["noise"] = model.noise_list([(group, "fm", offsets, value) for group, value in psd.items()])
        _, sources = noise.by_source(params)
        self.assertEqual(set(sources), set(groups) | {"quantisation", "dac_truncation"})

    def test_a_name_twice_fails(self):
        offsets = [1e3, 1e8]
        with self.assertRaises(measure.MeasurementError):
            model.noise_list([("bias", "fm", offsets, [1e-16, 1e-18]), ("bias", "fm", offsets, [1e-16, 1e-18])])


class JitterFigures(unittest.TestCase):
    def figures(self):
        figures = {f"jitter_{group}_ps": 1.0 for block in (model.GROUPS_FM, model.GROUPS_RING)
                   for groups in block.values() for group, _ in groups}
        figures.update({"jitter_mirror_ndiode_ps": 3.0, "jitter_ring_ndiode_ps": 4.0, "jitter_quantisation_ps": 2.0,
                        "jitter_rms_ps": 9.0})
        return figures

    def test_sums_of_groups(self):
        found = model.jitter_figures(self.figures())
        self.assertEqual(list(found)[0], "jitter_rms_ps")
        self.assertAlmostEqual(found["jitter_dco_ndiode_ps"], 5.0)
        self.assertAlmostEqual(found["jitter_dac_lines_ps"], 2.0)
        self.assertAlmostEqual(found["jitter_mirror_ps"], math.sqrt(7 + 9))
        self.assertAlmostEqual(found["jitter_ring_ps"], math.sqrt(8 + 16))
        self.assertEqual(found["jitter_quantisation_ps"], 2.0)

    def test_a_missing_group_fails(self):
        figures = self.figures()
        del figures["jitter_dac_dump_ps"]
        with self.assertRaises(measure.MeasurementError):
            model.jitter_figures(figures)
        with self.assertRaises(measure.MeasurementError):
            model.jitter_figures(dict(self.figures(), jitter_mirror_ps=1.0))


class Record(unittest.TestCase):
    def test_parameters_name_their_run(self):
        from model import params as parameters
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = pathlib.Path(folder.name) / "params.json"
        params = parameters.typical()
        with mock.patch.object(model, "commit_name", return_value="0" * 40):
            model.record_parameters(params, "tt", path)
        loaded = parameters.load(path)
        self.assertEqual(loaded["run"]["commit"], "0" * 40)
        self.assertEqual((loaded["run"]["corner"], loaded["kp_code"], loaded["ki_acquire_code"]),
                         ("tt", parameters.KP_CODE, parameters.KI_ACQUIRE_CODE))
        self.assertEqual(loaded["noise"], params["noise"])


if __name__ == "__main__":
    unittest.main()
