import math
import unittest

from bench import line_return


class ChangePct(unittest.TestCase):
    def test_known_step(self):
        self.assertAlmostEqual(line_return.change_pct(100e-6, 91.2e-6), -8.8, places=9)

    def test_both_orders(self):
        up = line_return.change_pct(90e-6, 99e-6)
        down = line_return.change_pct(99e-6, 90e-6)
        self.assertAlmostEqual(up, 10.0, places=9)
        self.assertAlmostEqual(down, -100 / 11, places=9)

    def test_no_change(self):
        self.assertEqual(line_return.change_pct(98e-6, 98e-6), 0.0)

    def test_garbled_input_fails(self):
        for before, after in ((0.0, 1e-6), (1e-6, 0.0), (-1e-6, 1e-6), (math.nan, 1e-6), (1e-6, math.inf)):
            with self.assertRaises(ValueError):
                line_return.change_pct(before, after)
        with self.assertRaises(ValueError):
            line_return.change_pct("garbled", 1e-6)


class RingCurrent(unittest.TestCase):
    def test_sum_of_mirror_and_dac(self):
        printed = {"i_base_0": 81.88e-6, "i_dac_0": -16.28e-6, "i_base_1": 83.52e-6, "i_dac_1": -16.59e-6}
        self.assertAlmostEqual(line_return.ring_current(printed, 0), 98.16e-6, places=12)
        self.assertAlmostEqual(line_return.ring_current(printed, 1), 100.11e-6, places=12)

    def test_missing_point_fails(self):
        with self.assertRaises(ValueError):
            line_return.ring_current({"i_base_0": 81.88e-6}, 0)
        with self.assertRaises(ValueError):
            line_return.ring_current({"i_base_0": 81.88e-6, "i_dac_0": 16e-6}, 1)


class Deck(unittest.TestCase):
    def bias_line(self, line_return_name):
        text = line_return.deck("header.spice", "cells.spice", 1.8, line_return_name)
        return next(line for line in text.splitlines() if line.startswith("xbias ")).split()

    def test_line_ground(self):
        self.assertEqual(self.bias_line("vsso")[-2:], ["vsso", "bias"])
        self.assertEqual(self.bias_line("vssa")[-2:], ["0", "bias"])
        self.assertEqual(self.bias_line("vsso")[6:8], ["vdda", "0"])

    def test_step_moves_the_oscillator_pair(self):
        text = line_return.deck("header.spice", "cells.spice", 1.8, "vsso")
        self.assertIn("vosc vddo vsso 1.8", text)
        self.assertIn(f"alter vbounce dc={line_return.STEP_V}", text)

    def test_unknown_return_fails(self):
        with self.assertRaises(KeyError):
            line_return.deck("header.spice", "cells.spice", 1.8, "vssc")


if __name__ == "__main__":
    unittest.main()
