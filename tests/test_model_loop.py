import math
import unittest

import control
import numpy as np

from model import loop
from model import params as parameters
from model import plant as plant_model
from model import step


class LinearLoop(unittest.TestCase):

    def setUp(self):
        self.params = parameters.typical()

    def test_tracking_bandwidth_and_margin_match_the_plan(self):
        crossover, margin = loop.margins(self.params)
        self.assertAlmostEqual(crossover / 1.5e6, 1.0, delta=0.05)
        self.assertAlmostEqual(margin / 54.0, 1.0, delta=0.05)

    def test_acquisition_bandwidth_and_margin_match_the_plan(self):
        crossover, margin = loop.margins(self.params, gear="acquisition")
        self.assertAlmostEqual(crossover / 2.2e6, 1.0, delta=0.05)
        self.assertAlmostEqual(margin / 44.0, 1.0, delta=0.05)

    def test_each_register_costs_eleven_degrees(self):
        later = dict(self.params, loop_delay_cycles=self.params["loop_delay_cycles"] + 1)
        _, margin = loop.margins(self.params)
        _, margin_later = loop.margins(later)
        self.assertAlmostEqual(margin - margin_later, 360 * 1.5e6 / 50e6, delta=1.0)

    def test_crossover_follows_the_dco_gain(self):
        low, _ = loop.margins(self.params, kdco_hz=47e3)
        high, _ = loop.margins(self.params, kdco_hz=94e3)
        self.assertAlmostEqual(high / low, 2.0, delta=0.25)

    def test_acquisition_holds_its_crossover_in_every_range(self):
        first = loop.margins(self.params, gear="acquisition")
        for multiplier in parameters.RANGES[1:]:
            found = loop.margins(self.params, gear="acquisition", range_multiplier=multiplier)
            self.assertAlmostEqual(found[0] / first[0], 1.0, places=6)
            self.assertAlmostEqual(found[1], first[1], places=4)


class Crossing(unittest.TestCase):
    """An integrator with a cycle of delay, K z^-1 / (1 - z^-1), whose gain is K / (2 sin(wT/2)) and phase
    -90 degrees - wT/2: it crosses where sin(wT/2) = K/2, with 90 degrees - wT/2 of margin."""

    PERIOD = 20e-9

    def integrator(self, gain, delay=0):
        z = control.tf([1, 0], [1], self.PERIOD)
        return gain * z ** -1 / (1 - z ** -1) * z ** -delay

    def test_by_hand(self):
        # K = 0.5: wT/2 = asin(0.25) = 0.25268 rad, 4.0215 MHz, 75.52 degrees
        crossover, margin = loop.crossing(self.integrator(0.5))
        self.assertAlmostEqual(crossover / 4.0215e6, 1.0, delta=1e-4)
        self.assertAlmostEqual(margin, 75.52, delta=0.01)

    def test_each_cycle_of_delay_takes_its_phase(self):
        # two more cycles take 2 wT = 57.91 degrees at the same crossover
        crossover, margin = loop.crossing(self.integrator(0.5, delay=2))
        self.assertAlmostEqual(crossover / 4.0215e6, 1.0, delta=1e-4)
        self.assertAlmostEqual(margin, 75.52 - 57.91, delta=0.02)

    def test_gain_doubles_the_crossover_nearly(self):
        # K = 0.25: asin(0.125) = 0.12533 rad, 1.9947 MHz, 82.82 degrees
        crossover, margin = loop.crossing(self.integrator(0.25))
        self.assertAlmostEqual(crossover / 1.9947e6, 1.0, delta=1e-4)
        self.assertAlmostEqual(margin, 82.82, delta=0.01)

    def test_a_loop_that_never_crosses_fails(self):
        # K = 3 keeps the gain above 1.5 up to half the sampling rate, and a flat 0.5 never reaches 1
        for gain in (self.integrator(3.0), control.tf([0.5], [1], self.PERIOD)):
            with self.assertRaises(ValueError):
                loop.crossing(gain)

    def test_a_continuous_loop_fails(self):
        with self.assertRaises(ValueError):
            loop.crossing(control.tf([1], [1, 0]))

    def test_the_model_loop_is_unity_at_its_crossover(self):
        params = parameters.typical()
        crossover, margin = loop.margins(params)
        gain = loop.loop_gain(params)
        value = complex(gain(np.exp(2j * math.pi * crossover / params["f_ref_hz"])))
        self.assertAlmostEqual(abs(value), 1.0, places=6)
        self.assertAlmostEqual(180 + math.degrees(np.angle(value)), margin, places=4)


class Modulator(unittest.TestCase):

    def test_clamp_by_hand(self):
        # 3 LSB a cycle from a balanced integrator with b = 0: 0 + 3 + 1 = 4, then 4 + 3 - 1 = 6, clamped to 5
        state, bit = 0.0, 0
        trace = []
        for charge in (3, 3, 3, -2, -2, -2):
            state, bit = plant_model.modulator_step(state, charge, bit, 5.0)
            trace.append((state, bit))
        # out of the clamp: 5 - 2 - 1 = 2, 2 - 2 - 1 = -1, -1 - 2 + 1 = -2
        self.assertEqual(trace, [(4, 1), (5, 1), (5, 1), (2, 1), (-1, 0), (-2, 0)])

    def test_density_measures_the_error(self):
        state, bit, ones = 0.0, 0, 0
        for _ in range(1000):
            state, bit = plant_model.modulator_step(state, 0.25, bit, 5.0)
            ones += bit
        self.assertAlmostEqual((2 * ones - 1000) / 1000, 0.25, delta=0.01)


class Plant(unittest.TestCase):

    def test_fb_edges_count_the_dco(self):
        params = parameters.typical()
        band, code = parameters.operating_point(params)
        plant = plant_model.Plant(params, noisy=False)
        plant.frequency_offset_hz = 1.01 * parameters.f_out(params) - parameters.frequency(params, band, code)
        edges = sum(len(plant.step(band, code, 0, 1, 1, 1, 1)["fb_edges"]) for _ in range(1000))
        self.assertLessEqual(abs(edges - 1010), 1)

    def test_held_divider_gives_no_edges(self):
        params = parameters.typical()
        plant = plant_model.Plant(params, noisy=False)
        results = [plant.step(5, 1000, 0, 1, 1, 0, 1) for _ in range(20)]
        self.assertTrue(all(not result["fb_edges"] for result in results))
        self.assertTrue(all(math.isnan(result["phase_error_s"]) for result in results))

    def test_held_pfd_reads_early_and_late_first_edges(self):
        params = parameters.typical()
        early = plant_model.release_readings(params, -500e-12, held=True)
        late = plant_model.release_readings(params, 300e-12, held=True)
        self.assertAlmostEqual(early[0], -500e-12, delta=1e-12)
        self.assertAlmostEqual(late[0], 300e-12, delta=1e-12)

    def test_pfd_with_up_set_reads_a_cycle_late(self):
        params = parameters.typical()
        period = 1 / params["f_ref_hz"]
        early = plant_model.release_readings(params, -500e-12, held=False)
        late = plant_model.release_readings(params, 300e-12, held=False)
        # the early edge pairs with the reference a cycle before its own, and stays so
        self.assertTrue(all(abs(reading - (period - 500e-12)) < 1e-12 for reading in early))
        # a late edge costs one saturated reading, then reads right
        self.assertGreater(late[0], period / 2)
        self.assertAlmostEqual(late[1], 300e-12, delta=1e-12)


class Tie(unittest.TestCase):

    def test_known_answer(self):
        self.assertAlmostEqual(loop.tie_pp([0.0, 10e-12, -5e-12]), 15e-12, delta=1e-18)
        self.assertAlmostEqual(loop.tie_pp([-5e-12, 10e-12, 0.0]), 15e-12, delta=1e-18)

    def test_missing_cycle_fails(self):
        with self.assertRaises(ValueError):
            loop.tie_pp([0.0, math.nan, 1e-12])
        with self.assertRaises(ValueError):
            loop.tie_pp([])

    def test_tie_at_gain_and_lsb_corners(self):
        params = parameters.typical()
        band, code = parameters.operating_point(params)
        nominal = parameters.kdco(params, band, round(code))
        worst = 0.0
        for scale in (0.8, 1.2):
            corner = parameters.with_gain(params, scale * 94.3e3 / nominal)
            for t_lsb in (50e-12, 55e-12):
                corner["t_lsb_s"] = t_lsb
                for offset_ps in (-3.0, -1.5, 0.0, 1.0, 2.0, 4.0):
                    corner["offset_s"] = offset_ps * 1e-12
                    trimmed = 2 * round(offset_ps * 1e-12 / t_lsb * 128)
                    record = loop.simulate(corner, 300, error_s=40e-12, offset=trimmed)
                    worst = max(worst, loop.tie_pp(record["error_s"][-128:]))
        self.assertLess(worst, 25e-12)


class StepError(unittest.TestCase):

    def setUp(self):
        self.params = parameters.typical()
        band, code = parameters.operating_point(self.params)
        self.code = round(code)
        self.nominal = step.response(self.params, 40e-12, 0.0, self.code, 16, 40)

    def scaled(self, scale):
        params = parameters.with_gain(self.params, scale)
        return step.response(params, 40e-12, 0.0, self.code, 16, 40)

    def test_same_loop_agrees(self):
        self.assertEqual(step.error_pct(self.nominal, self.nominal), 0.0)

    def test_half_and_twice_the_gain_fail(self):
        for scale in (0.5, 2.0):
            self.assertGreater(step.error_pct(self.scaled(scale), self.nominal), 20.0)
            self.assertGreater(step.error_pct(self.nominal, self.scaled(scale)), 20.0)

    def test_swapped_sign_fails(self):
        self.assertGreater(step.error_pct(-self.nominal, self.nominal), 150.0)

    def test_response_starts_at_the_step(self):
        self.assertAlmostEqual(self.nominal[0], 40e-12, delta=1e-13)
        self.assertLess(abs(self.nominal[10]), 30e-12)

    def test_garbled_inputs_fail(self):
        with self.assertRaises(ValueError):
            step.error_pct(self.nominal[:5], self.nominal)
        broken = self.nominal.copy()
        broken[3] = math.nan
        with self.assertRaises(ValueError):
            step.error_pct(broken, self.nominal)
        with self.assertRaises(ValueError):
            step.error_pct(self.nominal, np.zeros(20))


class Parameters(unittest.TestCase):

    def test_typical_is_complete_and_round_trips(self):
        import json
        import tempfile
        params = parameters.typical()
        with tempfile.NamedTemporaryFile("w", suffix=".json") as handle:
            parameters.save(params, handle.name)
            self.assertEqual(parameters.load(handle.name), json.loads(json.dumps(params)))

    def test_typical_gain_near_the_bench(self):
        params = parameters.typical()
        band, code = parameters.operating_point(params)
        self.assertAlmostEqual(parameters.kdco(params, band, code) / 94.3e3, 1.0, delta=0.03)
        self.assertTrue(400 <= code <= 1650)

    def test_missing_or_garbled_input_fails(self):
        import tempfile
        params = parameters.typical()
        for key in ("band_f_hz", "t_lsb_s", "noise"):
            broken = dict(params)
            del broken[key]
            with self.assertRaises(parameters.ParameterError):
                parameters.check(broken)
        broken = dict(params, band_f_hz=params["band_f_hz"][:15])
        with self.assertRaises(parameters.ParameterError):
            parameters.check(broken)
        broken = dict(params, n=15)
        with self.assertRaises(parameters.ParameterError):
            parameters.check(broken)
        with tempfile.NamedTemporaryFile("w", suffix=".json") as handle:
            handle.write("{\"corner\": ")
            handle.flush()
            with self.assertRaises(parameters.ParameterError):
                parameters.load(handle.name)


if __name__ == "__main__":
    unittest.main()
