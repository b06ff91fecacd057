import math
import pathlib
import tempfile
import unittest

import numpy as np

from bench import comp, measure

VDD = 1.8


def ramp(time, start, edge, low, high):
    """Linear edge from low to high whose midpoint is at start."""
    return np.interp(time, [time[0], start - edge / 2, start + edge / 2, time[-1]], [low, low, high, high])


class Decision(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 12e-9, 120001)
        self.clk = ramp(self.time, 2e-9, 50e-12, VDD, 0)

    def test_known_delay(self):
        winner = ramp(self.time, 2.4e-9, 60e-12, 0, VDD)
        loser = np.full_like(self.time, 0.1)
        delay = comp.decision_time(self.time, self.clk, winner, loser, VDD, 2e-9)
        self.assertAlmostEqual(delay, 400e-12, delta=0.1e-12)

    def test_both_outputs_high_fails(self):
        winner = ramp(self.time, 2.4e-9, 60e-12, 0, VDD)
        with self.assertRaises(measure.MeasurementError):
            comp.decision_time(self.time, self.clk, winner, winner, VDD, 2e-9)

    def test_no_decision_fails(self):
        flat = np.zeros_like(self.time)
        with self.assertRaises(measure.MeasurementError):
            comp.decision_time(self.time, self.clk, flat, flat, VDD, 2e-9)

    def test_rising_clock_is_not_the_strobe(self):
        clk = ramp(self.time, 2e-9, 50e-12, 0, VDD)
        winner = ramp(self.time, 2.4e-9, 60e-12, 0, VDD)
        with self.assertRaises(measure.MeasurementError):
            comp.decision_time(self.time, clk, winner, np.zeros_like(self.time), VDD, 2e-9)


class Kickback(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 20e-9, 20001)
        self.cm = np.full_like(self.time, 0.9)

    def test_known_charge_and_sign(self):
        # 4 mV more on inp than on inn for a while: 1 fC into 250 fF
        bump = 4e-3 * ((self.time > 2.1e-9) & (self.time < 2.5e-9))
        charge = comp.kickback(self.time, self.cm + bump, self.cm, 250e-15, 2e-9, 12e-9)
        self.assertAlmostEqual(charge, 1e-15, delta=1e-18)
        charge = comp.kickback(self.time, self.cm, self.cm + bump, 250e-15, 2e-9, 12e-9)
        self.assertAlmostEqual(charge, -1e-15, delta=1e-18)

    def test_common_mode_is_not_kickback(self):
        bump = 50e-3 * ((self.time > 2.1e-9) & (self.time < 2.5e-9))
        charge = comp.kickback(self.time, self.cm + bump, self.cm + bump, 250e-15, 2e-9, 12e-9)
        self.assertAlmostEqual(charge, 0.0, delta=1e-20)

    def test_net_charge(self):
        step = 2e-3 * (self.time > 3e-9)
        charge = comp.net_kickback(self.time, self.cm + step, self.cm, 250e-15, 2e-9, 19e-9)
        self.assertAlmostEqual(charge, 0.5e-15, delta=1e-18)

    def test_empty_window_fails(self):
        with self.assertRaises(measure.MeasurementError):
            comp.kickback(self.time, self.cm, self.cm, 250e-15, 5e-9, 5e-9)
        with self.assertRaises(measure.MeasurementError):
            comp.net_kickback(self.time, self.cm, self.cm, 250e-15, 2e-9, 30e-9)

    def test_worst_in_either_order(self):
        self.assertEqual(comp.worst([0.2e-15, -0.5e-15]), -0.5e-15)
        self.assertEqual(comp.worst([-0.5e-15, 0.2e-15]), -0.5e-15)
        with self.assertRaises(measure.MeasurementError):
            comp.worst([])


class Noise(unittest.TestCase):
    def test_known_answer(self):
        # 10 nV/sqrt(Hz) over 50 ps: bandwidth 10 GHz, 1 mV rms
        self.assertAlmostEqual(comp.integrated_noise(10e-9, 50e-12), 1e-3, delta=1e-9)

    def test_longer_window_is_quieter(self):
        self.assertAlmostEqual(comp.integrated_noise(10e-9, 200e-12), 0.5e-3, delta=1e-9)

    def test_bad_input_fails(self):
        for density, window in ((0.0, 50e-12), (10e-9, -1e-12), (math.nan, 50e-12)):
            with self.assertRaises(measure.MeasurementError):
                comp.integrated_noise(density, window)


class BitTiming(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 55e-9, 55001)
        corners, levels = [0.0], [VDD]
        for edge in (2e-9, 22e-9, 42e-9):
            corners += [edge - 50e-12, edge + 50e-12, edge + 10e-9 - 50e-12, edge + 10e-9 + 50e-12]
            levels += [VDD, 0, 0, VDD]
        self.clk = np.interp(self.time, corners + [55e-9], levels + [VDD])

    def bit(self, changes):
        """b starting low, toggling at the given times."""
        value = np.zeros_like(self.time)
        for time in changes:
            value = np.where(self.time >= time, VDD - value, value)
        return value

    def test_known_timing(self):
        b = self.bit([2.5e-9, 23.0e-9, 43.2e-9])
        delay, margin = comp.bit_timing(self.time, self.clk, b, VDD / 2, 1.5e-9, [0, 1])
        self.assertAlmostEqual(delay, 1.2e-9, delta=2e-12)
        self.assertAlmostEqual(margin, 8.8e-9, delta=2e-12)

    def test_worst_in_either_order(self):
        first = comp.bit_timing(self.time, self.clk, self.bit([2.5e-9, 23.5e-9, 43.1e-9]), VDD / 2, 1.5e-9, [0, 1])
        second = comp.bit_timing(self.time, self.clk, self.bit([2.5e-9, 23.1e-9, 43.5e-9]), VDD / 2, 1.5e-9, [0, 1])
        for delay, margin in (first, second):
            self.assertAlmostEqual(delay, 1.5e-9, delta=2e-12)
            self.assertAlmostEqual(margin, 8.5e-9, delta=2e-12)

    def test_wrong_sign_fails(self):
        b = self.bit([2.5e-9, 23.0e-9, 43.2e-9])
        with self.assertRaises(measure.MeasurementError):
            comp.bit_timing(self.time, self.clk, b, VDD / 2, 1.5e-9, [1, 0])

    def test_change_after_the_rising_edge_has_no_margin(self):
        b = self.bit([2.5e-9, 32.5e-9, 43.2e-9])
        delay, margin = comp.bit_timing(self.time, self.clk, b, VDD / 2, 1.5e-9, [0, 1])
        self.assertLess(margin, 0)

    def test_glitch_fails(self):
        b = self.bit([2.5e-9, 23.0e-9, 27e-9, 27.1e-9, 43.2e-9])
        with self.assertRaises(measure.MeasurementError):
            comp.bit_timing(self.time, self.clk, b, VDD / 2, 1.5e-9, [0, 1])

    def test_missing_edges_fail(self):
        b = self.bit([2.5e-9, 23.0e-9, 43.2e-9])
        with self.assertRaises(measure.MeasurementError):
            comp.bit_timing(self.time, self.clk, b, VDD / 2, 1.5e-9, [0, 1, 0])


class InputPair(unittest.TestCase):
    def write(self, text):
        folder = pathlib.Path(tempfile.mkdtemp())
        path = folder / "comp.spice"
        path.write_text(text)
        return path

    def test_pair_alone_is_taken(self):
        path = self.write(".subckt comp_pair a b\nxm a b 0 0 nmos\n.ends comp_pair\n\n.subckt comp x\n.ends comp\n")
        pair = comp.input_pair(path)
        self.assertTrue(pair.startswith(".subckt comp_pair"))
        self.assertIn(".ends comp_pair", pair)
        self.assertNotIn(".subckt comp x", pair)

    def test_schematic_of_the_project(self):
        pair = comp.input_pair(pathlib.Path(comp.ROOT) / "analog" / "comp.spice")
        self.assertEqual(pair.count("sky130_fd_pr__nfet_01v8"), 3)

    def test_missing_pair_fails(self):
        with self.assertRaises(measure.MeasurementError):
            comp.input_pair(self.write(".subckt comp x\n.ends comp\n"))

    def test_unclosed_pair_fails(self):
        with self.assertRaises(measure.MeasurementError):
            comp.input_pair(self.write(".subckt comp_pair a b\nxm a b 0 0 nmos\n"))


if __name__ == "__main__":
    unittest.main()
