import importlib.util
import pathlib
import unittest

from model import params as parameters
from model import sequencer

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("startup_plot", ROOT / "doc" / "plots" / "startup.py")
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)

RUNNING = ("gear", "acquire", "track")


class Spans(unittest.TestCase):

    def test_known_sequence(self):
        states = ["bias"] * 3 + ["search"] * 5 + ["preset"] * 2 + ["gear"] * 6 + ["acquire"] * 2 + ["track"] * 4
        gears = [0] * 10 + [3, 3, 3, 2, 2, 1] + [0] * 6
        self.assertEqual(startup.spans(states, gears), [
            ("bias wait", 0, 2), ("band search", 3, 7), ("preset", 8, 9), ("m = 32", 10, 12), ("m = 8", 13, 14),
            ("m = 2", 15, 15), ("acquire", 16, 17), ("track", 18, 21)])

    def test_gears_in_the_other_order(self):
        found = startup.spans(["gear"] * 4, [1, 2, 2, 3])
        self.assertEqual(found, [("m = 2", 0, 0), ("m = 8", 1, 2), ("m = 32", 3, 3)])

    def test_edge_times_count_the_reset_synchroniser(self):
        self.assertAlmostEqual(startup.edge_us(63, 50e6), 1.30)
        self.assertAlmostEqual(startup.edge_us(0, 50e6), 0.04)

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            startup.spans([], [])
        with self.assertRaises(ValueError):
            startup.spans(["bias", "serch"], [0, 0])
        with self.assertRaises(ValueError):
            startup.spans(["bias", "gear"], [0, 0])
        with self.assertRaises(ValueError):
            startup.spans(["bias", "track"], [0, 3])
        with self.assertRaises(ValueError):
            startup.spans(["bias", "search"], [0])


class ModelRun(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.record, cls.lines, cls.states, cls.gears = startup.recorded_run(
            dict(parameters.typical(), n=16), startup.CYCLES)

    def test_lines_follow_the_state_one_edge_late(self):
        for cycle in range(1, startup.CYCLES):
            before = self.states[cycle - 1]
            self.assertEqual(self.lines["cal"][cycle], int(before not in RUNNING), cycle)
            self.assertEqual(self.lines["fast"][cycle], int(before == "bias"), cycle)
            self.assertEqual(self.lines["range_sel"][cycle], self.gears[cycle - 1], cycle)

    def test_sequence_of_a_cold_start(self):
        labels = [label for label, _, _ in startup.spans(self.states, self.gears)]
        self.assertEqual(labels, ["bias wait", "band search", "preset", "m = 32", "m = 8", "m = 2", "acquire",
                                  "track"])
        found = dict((label, (first, last)) for label, first, last in startup.spans(self.states, self.gears))
        self.assertEqual(found["bias wait"], (0, sequencer.BIAS_CYCLES - 2))
        self.assertEqual(found["preset"][1] - found["preset"][0] + 1, sequencer.PRESET_CYCLES)

    def test_model_left_unchanged(self):
        self.assertEqual(sequencer.Sequencer.clock.__name__, "clock")


if __name__ == "__main__":
    unittest.main()
