import pathlib
import tempfile
import unittest

import numpy as np

from bench import detector, loop, measure, spice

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

    def test_no_deck_bypasses_devices(self):
        for kind in ("settling", "slice", "dco"):
            with self.subTest(kind):
                options = [line for line in self.deck(kind).splitlines() if line.startswith(".options")]
                self.assertEqual(len(options), 1)
                self.assertNotIn("bypass", options[0])



class DacStart(unittest.TestCase):
    def values(self, code):
        found = {}
        for line in loop.dac_initial_lines(code, 1.8):
            self.assertTrue(line.startswith(".ic "))
            for item in line.split()[1:]:
                node, value = item.split("=")
                found[node[2:-1]] = float(value)
        return found

    def test_lines_and_driver_inputs_at_the_code(self):
        values = self.values(1040)
        self.assertEqual(len(values), 2 * len(loop.DAC_LINES))
        self.assertEqual((values["t31"], values["t32"], values["d4"], values["d0"]), (1.8, 0.0, 1.8, 0.0))
        for line in loop.DAC_LINES:
            self.assertEqual(values[line] + values[f"{line}_n"], 1.8)

    def test_binary_bits_in_order(self):
        values = self.values(1035)
        self.assertEqual([values[f"d{bit}"] for bit in range(5)], [1.8, 1.8, 0.0, 1.8, 0.0])
        self.assertEqual(sum(values[f"t{k}"] > 0 for k in range(63)), 32)

def ring_table(phases, gain=0.9, settled=(-0.05, -0.06, -0.04), short=0.35, band=2, node_offset=0.02):
    """Three ring nodes as raised cosines with their plates as gain * node + offset, the plates of every node
    that starts high short by the given voltage, and dco_out as the first node."""
    time = np.arange(0, 40e-9, 10e-12)
    table = {"time": time}
    for stage, phase in enumerate(phases, start=1):
        node = 0.9 * (1 - np.cos(2 * np.pi * 800e6 * time + phase))
        node += node_offset * (stage == 2)
        table[f"xtop.xdco.n{stage}"] = node
        low = node[0] < 0.9
        for bit, plate in enumerate(loop.PLATES):
            if band >> bit & 1:
                table[f"xtop.xdco.b{stage}{plate}"] = np.zeros_like(time)
            else:
                offset = settled[min(bit, 2)] - (0 if low else short)
                table[f"xtop.xdco.b{stage}{plate}"] = gain * node + offset
    table["xtop.dco_out"] = table["xtop.xdco.n1"]
    return table


class Plates(unittest.TestCase):
    MOMENT = 30e-9

    def level(self, table, band=2):
        state = {node: float(np.interp(self.MOMENT, table["time"], values)) for node, values in table.items()
                 if node.startswith("xtop.xdco.b")}
        return state, loop.level_plates(table, state, band, 1.8, self.MOMENT)

    def test_plates_of_the_high_node_take_their_twins_level(self):
        state, (levelled, shifts) = self.level(ring_table([0, np.pi, 0.3]))
        self.assertEqual(sorted(shifts), ["xtop.xdco.b2a", "xtop.xdco.b2c", "xtop.xdco.b2d"])
        for name, shift in shifts.items():
            # without the node's gain the 20 mV offset of node 2 would read 18 mV short
            self.assertAlmostEqual(shift, 0.35, delta=1e-3)
            self.assertAlmostEqual(levelled[name] - state[name], shift, delta=1e-12)
        for name in ("xtop.xdco.b1a", "xtop.xdco.b3c", "xtop.xdco.b2b"):
            self.assertEqual(levelled[name], state[name])

    def test_the_high_node_is_found_in_either_order(self):
        _, (_, shifts) = self.level(ring_table([np.pi, 0, 0.3], band=5), band=5)
        self.assertEqual(sorted(shifts), ["xtop.xdco.b1b", "xtop.xdco.b1d"])
        for shift in shifts.values():
            self.assertAlmostEqual(shift, 0.35, delta=1e-3)

    def test_every_node_low_needs_no_shift(self):
        _, (_, shifts) = self.level(ring_table([0, 0.3, -0.3]))
        self.assertEqual(shifts, {})

    def test_unusable_rings_raise(self):
        table = ring_table([0, np.pi, 0.3])
        del table["xtop.xdco.b3d"]
        with self.assertRaises(spice.SimulationError):
            self.level(table)
        with self.assertRaises(measure.MeasurementError):
            self.level(ring_table([np.pi, np.pi - 0.3, np.pi + 0.3]))
        twins = ring_table([0, np.pi, 0.3])
        twins["xtop.xdco.b3a"] = twins["xtop.xdco.b3a"] + 0.02
        with self.assertRaises(measure.MeasurementError):
            self.level(twins)
        table = ring_table([0, np.pi, 0.3])
        state = {node: 0.0 for node in table if node.startswith("xtop.xdco.b")}
        with self.assertRaises(measure.MeasurementError):
            loop.level_plates(table, state, 2, 1.8, 5e-9)


class RingFrequency(unittest.TestCase):
    def ring(self, rate, modulus=loop.N_DIV):
        time = np.arange(0, 100e-9, 5e-12)
        phase = 2 * np.pi * np.cumsum(rate(time)) * 5e-12
        return {"time": time, "xtop.dco_out": 0.9 - 0.9 * np.cos(phase), "fb": 0.9 - 0.9 * np.cos(phase / modulus)}

    def test_each_fb_cycle_after_the_first(self):
        rising = self.ring(lambda time: 800e6 * (1 + 1e-3 * time / 100e-9))
        frequencies = loop.fb_cycle_frequencies(rising, 1.8)
        self.assertGreaterEqual(frequencies.size, 1)
        self.assertTrue(np.all(np.diff(frequencies) > 0))
        self.assertTrue(np.all(np.abs(frequencies / 800e6 - 1) < 1.1e-3))
        steady = loop.fb_cycle_frequencies(self.ring(lambda time: np.full_like(time, 806.8e6)), 1.8)
        np.testing.assert_allclose(steady, 806.8e6, rtol=2e-5)

    def test_wrong_modulus_and_short_runs_raise(self):
        with self.assertRaises(measure.MeasurementError):
            loop.fb_cycle_frequencies(self.ring(lambda time: np.full_like(time, 800e6), modulus=8), 1.8)
        with self.assertRaises(measure.MeasurementError):
            loop.fb_cycle_frequencies(self.ring(lambda time: np.full_like(time, 100e6)), 1.8)


class MovedRing(unittest.TestCase):
    """move_ring with the ring's runs replaced by a ring of known frequency against code."""

    def move(self, frequency, slope):
        def table(code):
            time = np.arange(0, 100e-9, 5e-12)
            phase = 2 * np.pi * frequency(code) * time
            return {"time": time, "xtop.dco_out": 0.9 - 0.9 * np.cos(phase),
                    "fb": 0.9 - 0.9 * np.cos(phase / loop.N_DIV)}

        runs = []

        def ring_run(folder, name, corner, header, cells, band, code, length, state=None):
            runs.append(code)
            return table(code), 10.0

        originals = loop.ring_run, loop.ring_state
        loop.ring_run, loop.ring_state = ring_run, lambda table, cells, vdd: (90e-9, {"xtop.fb": 0.0})
        self.addCleanup(setattr, loop, "ring_run", originals[0])
        self.addCleanup(setattr, loop, "ring_state", originals[1])
        ring = loop.move_ring(pathlib.Path("."), CORNER, None, None, 2, 1278, table(1278), slope)
        return ring, runs

    def test_the_code_moves_onto_800_mhz_by_the_slope(self):
        ring, runs = self.move(lambda code: 800.4e6 + 81.4e3 * (code - 1199), 86.7e3)
        self.assertEqual(runs, [1199])
        self.assertEqual(ring["code"], 1199)
        self.assertAlmostEqual(ring["f_settled"] / 800.4e6, 1, delta=2e-5)
        self.assertAlmostEqual(ring["kdco_measured"] / 81.4e3, 1, delta=1e-2)
        self.assertEqual(ring["cpu_s"], 10.0)

    def test_a_ring_on_frequency_is_not_run_again(self):
        ring, runs = self.move(lambda code: 800e6 + 86e3 * (code - 1278), 86e3)
        self.assertEqual(runs, [])
        self.assertEqual(ring["code"], 1278)
        self.assertIsNone(ring["kdco_measured"])

    def test_a_ring_that_falls_with_the_code_raises(self):
        with self.assertRaises(measure.MeasurementError):
            self.move(lambda code: 806.8e6 - 86e3 * (code - 1278), 86e3)


class TrimPreset(unittest.TestCase):
    def presets(self, behavioural, found):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        original = detector.trim
        detector.trim = lambda *args, **kwargs: found
        self.addCleanup(setattr, detector, "trim", original)
        return loop.presets_at(pathlib.Path(folder.name), "header.spice", "cells.spice", CORNER, behavioural,
                               spice.Slots(1))

    def test_offset_is_the_trims_o(self):
        # a density that rounds to another o must not be what the logic gets
        for offset in (37, -85):
            found = {"offset": offset, "offset_density": 0.5, "intp": 0.9, "intn": 0.9}
            with self.subTest(offset=offset):
                self.assertEqual(self.presets(["dac"], found)["offset"], offset)

    def test_detector_stand_ins_start_untrimmed(self):
        presets = self.presets(["dac"] + loop.DETECTOR, {"offset": 37})
        self.assertEqual(presets["offset"], 0)
        self.assertEqual(presets["trim"]["intp"], CORNER["vdd"] / 2)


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
