import pathlib
import tempfile
import unittest

from bench import loop

CORNER = {"name": "tt", "vdd": 1.8}
PRESETS = {"band": 5, "fit": None, "divider_delay": 400e-12}


class DeckOptions(unittest.TestCase):
    def deck(self, kind, behavioural=()):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = pathlib.Path(folder.name)
        cells = path / "cells.spice"
        cells.write_text("")
        return loop.deck(kind, CORNER, path / "header.spice", cells, PRESETS, [], ["v(fb)"], 1e-6, 400e-12,
                         behavioural)

    def control(self, text):
        return text[text.index(".control"):text.index(".endc")].splitlines()

    def test_xspice_decks_take_the_default_trtol_back(self):
        for kind in ("settling", "slice"):
            with self.subTest(kind):
                lines = self.control(self.deck(kind))
                self.assertIn(f"set xtrtol={loop.TRTOL:g}", lines)
                self.assertLess(lines.index(f"set xtrtol={loop.TRTOL:g}"),
                                next(index for index, line in enumerate(lines) if line.startswith("tran")))

    def test_detector_stand_ins_keep_trtol_one(self):
        self.assertFalse(any("xtrtol" in line for line in self.control(self.deck("settling", ["gm", "integ"]))))
        self.assertTrue(any("xtrtol" in line for line in self.control(self.deck("settling", ["bias"]))))

    def test_ring_deck_keeps_its_own_trtol(self):
        self.assertFalse(any("xtrtol" in line for line in self.control(self.deck("dco"))))

    def test_bypass_in_the_settling_run_alone(self):
        for kind, expected in (("settling", loop.BYPASS), ("slice", False), ("dco", False)):
            with self.subTest(kind):
                options = [line for line in self.deck(kind).splitlines() if line.startswith(".options")]
                self.assertEqual(len(options), 1)
                self.assertEqual("bypass=1" in options[0], expected)


if __name__ == "__main__":
    unittest.main()


class StepComparison(unittest.TestCase):
    """The settling run against the model, started alike."""

    def setUp(self):
        import numpy as np
        from model import params as parameters
        from model import step
        self.np = np
        self.params = parameters.typical()
        band, code = parameters.operating_point(self.params)
        code = round(code)
        # the fitted oscillator 50 kHz fast at the preset code
        fit_table = [(0, 0.0, 800.05e6 - 94e3 * code), (2047, 20e-6, 800.05e6 + 94e3 * (2047 - code))]
        self.presets = {"band": band, "code": code, "offset": 0, "fit_scale": 1.0,
                        "fit": {"table": fit_table}}
        self.assertAlmostEqual(loop.preset_error_hz(self.presets), 50e3, delta=1)
        # the settling run's lock shows the oscillator 30 kHz slow at the preset code instead
        self.code_at_target = code + 30e3 / parameters.kdco(self.params, band, code)
        self.model = step.response(self.params, 40e-12, -30e3, code, 0, 30, band=band)
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)

    def figures(self, errors, params=None):
        return loop.step_figures(self.folder, params or self.params, self.presets, errors, self.code_at_target)

    def test_the_model_agrees_with_itself(self):
        figures = self.figures(self.model)
        self.assertEqual(figures["step_error_pct"], 0.0)
        self.assertAlmostEqual(figures["model_t_lsb_ps"], 50.0)
        self.assertAlmostEqual(figures["step_freq_error_khz"], -30.0)
        saved = self.np.loadtxt(self.folder / "step.txt")
        self.np.testing.assert_allclose(saved[:, 0], saved[:, 1])

    def test_another_band_is_another_loop(self):
        shifted = dict(self.presets, band=self.presets["band"] + 2)
        figures = loop.step_figures(self.folder, self.params, shifted, self.model, self.code_at_target)
        self.assertGreater(figures["step_error_pct"], 5.0)
        self.assertNotAlmostEqual(figures["model_kdco_khz"], self.figures(self.model)["model_kdco_khz"], places=1)

    def test_a_fifth_more_gain_reads_either_way(self):
        from model import step
        faster = dict(self.params, kp_code=77, ki_code=59)
        response = step.response(faster, 40e-12, -30e3, self.presets["code"], 0, 30, band=self.presets["band"])
        self.assertGreater(step.error_pct(response, self.model), 15.0)
        self.assertGreater(self.figures(response)["step_error_pct"], 15.0)

    def test_gains_unlike_the_logic_fail(self):
        from bench import measure
        for gains in ({"kp_code": 77}, {"ki_code": 59}):
            with self.subTest(**gains):
                with self.assertRaises(measure.MeasurementError):
                    self.figures(self.model, dict(self.params, **gains))

    def test_the_presets_error_is_not_the_start(self):
        from model import step
        preset = step.response(self.params, 40e-12, 50e3, self.presets["code"], 0, 30, band=self.presets["band"])
        self.assertGreater(step.error_pct(preset, self.model), 5.0)

    def test_code_at_the_target_from_the_locked_cycles(self):
        rows = ([{"integral": 64 * 700, "lock": 0}] * 10 + [{"integral": 64 * 793 + 32, "lock": 1}] * 20
                + [{"integral": 64 * 794 + 32, "lock": 1}] * 20)
        self.assertEqual(loop.locked_code(rows), 794.0)
        self.assertEqual(loop.locked_code(rows[::-1]), 794.0)

    def test_too_few_locked_cycles_or_a_garbled_line_fail(self):
        from bench import measure
        with self.assertRaises(measure.MeasurementError):
            loop.locked_code([{"integral": 64 * 793, "lock": 1}] * 31 + [{"integral": 64 * 793, "lock": 0}] * 60)
        with self.assertRaises(measure.MeasurementError):
            loop.locked_code([{"integral": 64 * 793, "lock": 1}] * 40 + [{"lock": 1}])

    def test_a_short_or_broken_run_fails(self):
        with self.assertRaises(ValueError):
            self.figures(self.model[:6])
        broken = self.model.copy()
        broken[2] = float("nan")
        with self.assertRaises(ValueError):
            self.figures(broken)
