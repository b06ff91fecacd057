import math
import unittest

from bench.rtl import logic_bench as bench
from model import params as parameters


def records(errors, locks):
    return [{"cycle": index + 1, "error": error, "lock": lock} for index, (error, lock) in enumerate(zip(errors, locks))]


class SettledTest(unittest.TestCase):
    def test_known_answer(self):
        errors = [200e-12, 40e-12, 10e-12, -20e-12, 5e-12]
        self.assertEqual(bench.settled_from(records(errors, [1] * 5)), 3)

    def test_lock_rising_late(self):
        errors = [10e-12] * 6
        self.assertEqual(bench.settled_from(records(errors, [0, 0, 0, 0, 1, 1])), 5)

    def test_excursion_restarts_the_count(self):
        errors = [10e-12, 10e-12, 31e-12, 10e-12]
        self.assertEqual(bench.settled_from(records(errors, [1] * 4)), 4)
        self.assertEqual(bench.settled_from(records(list(reversed(errors)), [1] * 4)), 3)

    def test_sign_does_not_matter(self):
        self.assertEqual(bench.settled_from(records([-29e-12, 29e-12], [1, 1])), 1)

    def test_missing_edge_is_not_settled(self):
        self.assertEqual(bench.settled_from(records([10e-12, math.nan], [1, 1])), None)


class FirstTest(unittest.TestCase):
    def test_first(self):
        self.assertEqual(bench.first(records([0, 0, 0], [0, 1, 1]), lambda record: record["lock"]), 2)

    def test_never(self):
        self.assertIsNone(bench.first(records([0, 0], [0, 0]), lambda record: record["lock"]))


class CornerTest(unittest.TestCase):
    def test_ends(self):
        for name, corner in bench.CORNERS.items():
            params = bench.corner_params(name)
            self.assertAlmostEqual(parameters.frequency(params, 15, 0) / corner["low"], 1.0, places=9)
            self.assertAlmostEqual(parameters.frequency(params, 0, 2047) / corner["high"], 1.0, places=9)

    def test_fine_range_follows_gain(self):
        slow = bench.corner_params("slow")
        typical = bench.corner_params("tt")
        ratio = ((parameters.kdco(slow, 5, 1024) / parameters.frequency(slow, 5, 1024))
                 / (parameters.kdco(typical, 5, 1024) / parameters.frequency(typical, 5, 1024)))
        self.assertAlmostEqual(ratio, bench.CORNERS["slow"]["gain"] / bench.CORNERS["tt"]["gain"], delta=0.02)

    def test_unknown_corner_fails(self):
        with self.assertRaises(KeyError):
            bench.corner_params("nokit")

    def test_target_at(self):
        for band, code in ((15, 420), (0, 1630)):
            params = bench.target_at(bench.corner_params("tt"), band, code)
            self.assertAlmostEqual(parameters.frequency(params, band, code) / 800e6, 1.0, places=9)


if __name__ == "__main__":
    unittest.main()
