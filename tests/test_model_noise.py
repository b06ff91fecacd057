import json
import math
import unittest

import numpy as np

from model import noise
from model import params as parameters


class Integration(unittest.TestCase):

    def test_flat_psd_known_answer(self):
        frequency = np.linspace(10e3, 25e6, 1001)
        # 1e-12 rad^2/Hz over 24.99 MHz is 5.0e-3 rad rms, 0.994 ps at 800 MHz
        jitter = noise.integrate_ps(frequency, np.full(frequency.size, 1e-12), 800e6)
        self.assertAlmostEqual(jitter, math.sqrt(1e-12 * (25e6 - 10e3)) / (2 * math.pi * 800e6) * 1e12, places=9)
        self.assertAlmostEqual(jitter, 0.9945, delta=0.001)

    def test_jitter_scales_as_the_root_of_the_psd(self):
        frequency = np.linspace(10e3, 25e6, 11)
        one = noise.integrate_ps(frequency, np.full(11, 1e-12), 800e6)
        four = noise.integrate_ps(frequency, np.full(11, 4e-12), 800e6)
        self.assertAlmostEqual(four / one, 2.0, places=9)

    def test_garbled_psd_fails(self):
        frequency = np.linspace(10e3, 25e6, 11)
        with self.assertRaises(ValueError):
            noise.integrate_ps(frequency, np.full(10, 1e-12), 800e6)
        with self.assertRaises(ValueError):
            noise.integrate_ps(frequency[::-1], np.full(11, 1e-12), 800e6)
        broken = np.full(11, 1e-12)
        broken[4] = math.nan
        with self.assertRaises(ValueError):
            noise.integrate_ps(frequency, broken, 800e6)


class Sources(unittest.TestCase):

    def flat(self, kind, value):
        return [{"source": "test", "kind": kind, "offset_hz": f, "psd": value} for f in (1e3, 1e8)]

    def test_phase_entry_is_single_sideband(self):
        frequency = np.array([1e5, 1e6])
        kind, psd = noise.source_psd(self.flat("phase", -100.0), frequency)
        self.assertEqual(kind, "phase")
        np.testing.assert_allclose(psd, 1e-10)

    def test_log_log_interpolation(self):
        entries = [{"source": "test", "kind": "fm", "offset_hz": 1e3, "psd": 1e-10},
                   {"source": "test", "kind": "fm", "offset_hz": 1e8, "psd": 1e-20}]
        _, psd = noise.source_psd(entries, np.array([1e4, 1e6]))
        np.testing.assert_allclose(psd, [1e-12, 1e-16], rtol=1e-9)

    def test_entries_must_cover_the_band(self):
        entries = [{"source": "test", "kind": "phase", "offset_hz": f, "psd": -100.0} for f in (1e5, 1e8)]
        with self.assertRaises(ValueError):
            noise.source_psd(entries, np.array([1e5]))

    def test_loop_shapes_each_kind(self):
        params = parameters.typical()
        params["noise"] = ([dict(entry, source="dco") for entry in self.flat("phase", -100.0)]
                           + [dict(entry, source="reference") for entry in self.flat("input", 1e-30)])
        frequency, sources = noise.by_source(params)
        low, high = 0, -1
        # the DCO is suppressed inside the loop and free outside, the input the other way round
        self.assertLess(sources["dco"][low], 1e-3 * 2e-10)
        self.assertAlmostEqual(sources["dco"][high] / 2e-10, 1.0, delta=0.3)
        to_phase = (2 * math.pi * parameters.f_out(params)) ** 2
        self.assertAlmostEqual(sources["reference"][low] / (1e-30 * to_phase), 1.0, delta=0.02)
        self.assertLess(sources["reference"][high], 0.3 * 1e-30 * to_phase)
        # first-order shaping rises 20 dB a decade inside the loop
        near = np.searchsorted(frequency, 40e3)
        rise = sources["quantisation"][near] / sources["quantisation"][low]
        self.assertAlmostEqual(rise / (frequency[near] / frequency[low]) ** 2, 1.0, delta=0.05)

    def test_mixed_kinds_fail(self):
        params = parameters.typical()
        params["noise"] = self.flat("phase", -100.0) + self.flat("fm", 1e-14)
        with self.assertRaises(ValueError):
            noise.jitter(params)

    def test_typical_figures(self):
        figures = noise.jitter(parameters.typical())
        for name in ("jitter_rms_ps", "jitter_dco_ps", "jitter_bias_ps", "jitter_reference_ps",
                     "jitter_quantisation_ps", "jitter_dac_truncation_ps"):
            self.assertIn(name, figures)
        parts = sum(value ** 2 for name, value in figures.items() if name != "jitter_rms_ps")
        self.assertAlmostEqual(figures["jitter_rms_ps"], math.sqrt(parts), delta=0.01)
        self.assertLess(figures["jitter_rms_ps"], 15.0)


if __name__ == "__main__":
    unittest.main()


class AgainstTheCycleLoop(unittest.TestCase):

    def test_dco_noise_matches_the_noisy_cycle_loop(self):
        from model import loop
        params = parameters.typical()
        params["comparator_noise_lsb"] = 0.0
        points = (1e2, 1e4, 1e6, 1e8)
        params["noise"] = [{"source": "dco", "kind": "phase", "offset_hz": f, "psd": -92 + 20 * math.log10(1e6 / f)}
                           for f in points]
        frequency, sources = noise.by_source(params, band=(200.0, 25e6))
        expected = noise.integrate_ps(frequency, sources["dco"], parameters.f_out(params))

        quiet = loop.simulate(params, 4500, offset=16, noisy=False)["error_s"][500:]
        noisy = [loop.simulate(params, 4500, offset=16, noisy=True, seed=seed)["error_s"][500:] for seed in (1, 2)]
        spread = math.sqrt(np.mean([np.var(run) for run in noisy]) - np.var(quiet)) * 1e12
        self.assertAlmostEqual(spread / expected, 1.0, delta=0.15)


class EverySource(unittest.TestCase):
    """Every measured source reaches the total once, under its own name, beside the model's own terms."""

    OFFSETS = (1e3, 1e5, 1e7, 1e8)

    def entries(self, source, kind, value):
        return [{"source": source, "kind": kind, "offset_hz": f, "psd": value} for f in self.OFFSETS]

    def measured(self):
        params = parameters.typical()
        params["noise"] = (self.entries("ring_inverter", "phase", -110.0) + self.entries("mirror_ndiode", "fm", 4e-14)
                           + self.entries("dac_reference", "fm", 1e-14) + self.entries("bias", "fm", 1e-16)
                           + self.entries("receiver", "input", 1e-30))
        return params

    def test_every_source_reaches_the_total(self):
        params = self.measured()
        frequency, sources = noise.by_source(params)
        self.assertEqual(set(sources), {"ring_inverter", "mirror_ndiode", "dac_reference", "bias", "receiver",
                                        "quantisation", "dac_truncation"})
        figures = noise.jitter(params)
        f_carrier = parameters.f_out(params)
        self.assertEqual(figures["jitter_rms_ps"], noise.integrate_ps(frequency, noise.total(sources), f_carrier))
        parts = sum(figures[f"jitter_{source}_ps"] ** 2 for source in sources)
        self.assertAlmostEqual(figures["jitter_rms_ps"] / math.sqrt(parts), 1.0, places=9)

    def test_dac_lines_and_truncation_are_apart(self):
        params = self.measured()
        figures = noise.jitter(params)
        without = dict(params, noise=[entry for entry in params["noise"] if entry["source"] != "dac_reference"])
        # the DAC lines' 1e-14 against the truncation, both in the total
        self.assertGreater(figures["jitter_dac_reference_ps"], 5 * figures["jitter_dac_truncation_ps"])
        self.assertAlmostEqual(figures["jitter_dac_truncation_ps"], noise.jitter(without)["jitter_dac_truncation_ps"])
        self.assertAlmostEqual(figures["jitter_rms_ps"] ** 2 - noise.jitter(without)["jitter_rms_ps"] ** 2,
                               figures["jitter_dac_reference_ps"] ** 2, delta=1e-6)

    def test_a_name_given_twice_fails(self):
        params = self.measured()
        for second in (self.entries("bias", "fm", 2e-16),
                       [{"source": "bias", "kind": "fm", "offset_hz": f, "psd": 2e-16} for f in (2e3, 3e7, 2e8)]):
            with self.assertRaises(ValueError):
                noise.jitter(dict(params, noise=params["noise"] + second))
            with self.assertRaises(parameters.ParameterError):
                parameters.check(dict(params, noise=params["noise"] + second))

    def test_a_model_term_by_name_fails(self):
        params = self.measured()
        for name in ("dac_truncation", "quantisation", "rms"):
            with self.assertRaises(ValueError):
                noise.jitter(dict(params, noise=params["noise"] + self.entries(name, "fm", 1e-16)))

    def test_falling_offsets_fail(self):
        params = self.measured()
        falling = self.entries("extra", "fm", 1e-16)[::-1]
        with self.assertRaises(ValueError):
            noise.jitter(dict(params, noise=params["noise"] + falling))

    def test_a_group_without_devices_is_silent(self):
        params = self.measured()
        params["noise"] += self.entries("dac_other", "fm", 0.0)
        figures = noise.jitter(params)
        self.assertEqual(figures["jitter_dac_other_ps"], 0.0)
        self.assertEqual(figures["jitter_rms_ps"], noise.jitter(self.measured())["jitter_rms_ps"])
        partly = self.entries("dac_other", "fm", 0.0)
        partly[1]["psd"] = 1e-16
        with self.assertRaises(ValueError):
            noise.jitter(dict(params, noise=self.measured()["noise"] + partly))


class SavedParameters(unittest.TestCase):
    def test_saved_and_loaded_alike(self):
        import tempfile
        params = parameters.typical()
        with tempfile.TemporaryDirectory() as folder:
            path = f"{folder}/params.json"
            parameters.save(params, path)
            self.assertEqual(parameters.load(path), params)
            with open(path) as handle:
                saved = json.load(handle)
        self.assertEqual([item["source"] for item in saved["noise"]], ["dco", "bias", "reference"])
        self.assertEqual(len(saved["noise"][0]["psd"]), 11)

    def test_a_source_saved_twice_fails(self):
        saved = parameters.to_file(parameters.typical())
        saved["noise"].append(dict(saved["noise"][1]))
        with self.assertRaises(parameters.ParameterError):
            parameters.check(parameters.from_file(saved))

    def test_garbled_saved_noise_fails(self):
        saved = parameters.to_file(parameters.typical())
        for broken in (dict(saved["noise"][0], psd=saved["noise"][0]["psd"][:-1]),
                       dict(saved["noise"][0], offset_hz=1e3), {"source": "dco"}):
            with self.assertRaises(parameters.ParameterError):
                parameters.from_file(dict(saved, noise=[broken]))
