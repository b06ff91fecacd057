import unittest

import numpy as np

from bench import refrx


def clock(time, period, high, rise, fall, delay=0.0, vdd=1.8):
    """Trapezoidal clock: the 50 % points of the edges are delay and delay + high."""
    phase = np.mod(time - delay, period)
    value = np.zeros_like(time)
    up = phase < rise / 2
    value[up] = 0.5 + phase[up] / rise
    flat = (phase >= rise / 2) & (phase < high - fall / 2)
    value[flat] = 1.0
    down = (phase >= high - fall / 2) & (phase < high + fall / 2)
    value[down] = 0.5 - (phase[down] - high) / fall
    tail = phase >= period - rise / 2
    value[tail] = 0.5 + (phase[tail] - period) / rise
    return vdd * value


class Waveforms(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 100e-9, 200001)

    def test_duty_cycle(self):
        value = clock(self.time, 20e-9, 8e-9, 200e-12, 200e-12, delay=1e-9)
        self.assertAlmostEqual(refrx.duty_cycle(self.time, value, 0.9), 0.40, delta=1e-4)

    def test_rise_and_fall_are_not_swapped(self):
        value = clock(self.time, 20e-9, 10e-9, 100e-12, 300e-12, delay=1e-9)
        rises, falls = refrx.transitions(self.time, value, 0.18, 1.62)
        self.assertAlmostEqual(rises.mean(), 80e-12, delta=1e-12)
        self.assertAlmostEqual(falls.mean(), 240e-12, delta=1e-12)

    def test_worst_edge_either_order(self):
        slow_fall = clock(self.time, 20e-9, 10e-9, 100e-12, 300e-12, delay=1e-9)
        slow_rise = clock(self.time, 20e-9, 10e-9, 300e-12, 100e-12, delay=1e-9)
        self.assertAlmostEqual(refrx.worst_edge(self.time, slow_fall, 1.8), 240e-12, delta=1e-12)
        self.assertAlmostEqual(refrx.worst_edge(self.time, slow_rise, 1.8), 240e-12, delta=1e-12)

    def test_delays_by_edge(self):
        source = clock(self.time, 20e-9, 10e-9, 200e-12, 200e-12, delay=1e-9)
        target = clock(self.time, 20e-9, 10.1e-9, 80e-12, 80e-12, delay=1.15e-9)
        rise, fall = refrx.delays(self.time, source, target, 0.9)
        self.assertAlmostEqual(rise, 150e-12, delta=1e-12)
        self.assertAlmostEqual(fall, 250e-12, delta=1e-12)

    def test_inverted_delays(self):
        source = clock(self.time, 20e-9, 10e-9, 200e-12, 200e-12, delay=1e-9)
        target = 1.8 - clock(self.time, 20e-9, 10e-9, 80e-12, 80e-12, delay=1.1e-9)
        rise, fall = refrx.delays(self.time, source, target, 0.9, invert=True)
        self.assertAlmostEqual(rise, 100e-12, delta=1e-12)
        self.assertAlmostEqual(fall, 100e-12, delta=1e-12)

    def test_separate_target_level(self):
        source = clock(self.time, 20e-9, 10e-9, 200e-12, 200e-12, delay=1e-9)
        target = clock(self.time, 20e-9, 10e-9, 200e-12, 200e-12, delay=1.1e-9, vdd=2.0)
        rise, _ = refrx.delays(self.time, source, target, 0.9, 1.0)
        self.assertAlmostEqual(rise, 100e-12, delta=1e-12)

    def test_glitch_is_counted(self):
        value = clock(self.time, 20e-9, 10e-9, 200e-12, 200e-12, delay=1e-9)
        glitched = value.copy()
        glitched[(self.time > 5e-9) & (self.time < 5.05e-9)] = 0.0
        self.assertEqual(refrx.edge_count(self.time, glitched, 0.9) - refrx.edge_count(self.time, value, 0.9), 2)

    def test_flat_or_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            refrx.duty_cycle(self.time, np.zeros_like(self.time), 0.9)
        with self.assertRaises(ValueError):
            refrx.worst_edge(self.time, np.full_like(self.time, 1.8), 1.8)
        value = clock(self.time, 20e-9, 10e-9, 200e-12, 200e-12)
        value[10] = np.nan
        with self.assertRaises(ValueError):
            refrx.crossings(self.time, value, 0.9)
        with self.assertRaises(ValueError):
            refrx.crossings(self.time[:5], value, 0.9)


class Results(unittest.TestCase):
    def test_missing_table_fails(self):
        import pathlib
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                refrx.results(pathlib.Path(folder), 1.8)


if __name__ == "__main__":
    unittest.main()
