import unittest

import numpy as np

from model import trim


class TrimTest(unittest.TestCase):
    def test_weights_are_a_triangle(self):
        self.assertEqual(trim.WEIGHTS[0], 1)
        self.assertEqual(trim.WEIGHTS[15], 16)
        self.assertEqual(trim.WEIGHTS[16], 16)
        self.assertEqual(trim.WEIGHTS[-1], 1)
        self.assertEqual(trim.WEIGHT_SUM, 272)

    def test_known_densities(self):
        # a full window is held at 3/4 of t_lsb
        self.assertEqual(trim.offset(np.zeros(32, int)), -192)
        self.assertEqual(trim.offset(np.ones(32, int)), 192)
        self.assertEqual(trim.offset(np.arange(32) % 2), 0)
        # three ones in four: o near +128
        bits = (np.arange(32) % 4 != 0).astype(int)
        self.assertLessEqual(abs(trim.offset(bits) - 128), 4)

    def test_edge_weight_against_centre_weight(self):
        alternating = np.arange(32) % 2
        first = alternating.copy()
        first[0] = 1
        centre = alternating.copy()
        centre[16] = 1
        self.assertEqual(trim.weighted_ones(first) - trim.weighted_ones(alternating), 1)
        self.assertEqual(trim.weighted_ones(centre) - trim.weighted_ones(alternating), 16)
        self.assertEqual((trim.offset(first), trim.offset(centre)), (2, 30))

    def test_rounding_follows_the_exact_offset(self):
        for weighted in range(trim.WEIGHT_SUM + 1):
            exact = min(max(512 * weighted / 272 - 256, -trim.LIMIT), trim.LIMIT)
            self.assertLessEqual(abs(trim.offset_from_sum(weighted) - exact), 0.63)

    def test_measured_offset_reaches_both_ends_before_the_limit(self):
        self.assertEqual(trim.measured_from_sum(0), -256)
        self.assertEqual(trim.measured_from_sum(trim.WEIGHT_SUM), 256)
        self.assertEqual(trim.measured_from_sum(136), 0)
        with self.assertRaises(ValueError):
            trim.measured_from_sum(-1)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            trim.offset(np.ones(31, int))
        with self.assertRaises(ValueError):
            trim.offset(np.full(32, 2))
        with self.assertRaises(ValueError):
            trim.offset_from_sum(273)


if __name__ == "__main__":
    unittest.main()
