import unittest

import numpy as np

from bench import measure, pfd

VDD = 1.8


def pulse(time, rise, fall, edge=40e-12, vdd=VDD):
    """Trapezoid pulse whose mid-rail crossings are at rise and fall."""
    corners = [time[0], rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2, time[-1]]
    return np.interp(time, corners, [0, 0, vdd, vdd, 0, 0])


class Edges(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 2e-9, 20001)

    def test_pulse_width(self):
        wave = pulse(self.time, 0.5e-9, 0.65e-9)
        self.assertAlmostEqual(pfd.pulse_width(self.time, wave, VDD / 2, 0, 2e-9), 150e-12, delta=0.1e-12)

    def test_edge_time_by_direction(self):
        wave = pulse(self.time, 0.5e-9, 0.8e-9)
        self.assertAlmostEqual(pfd.edge_time(self.time, wave, VDD / 2, 0, 2e-9, rising=True), 0.5e-9, delta=0.1e-12)
        self.assertAlmostEqual(pfd.edge_time(self.time, wave, VDD / 2, 0, 2e-9, rising=False), 0.8e-9, delta=0.1e-12)

    def test_window_excludes_other_pulses(self):
        wave = pulse(self.time, 0.2e-9, 0.3e-9) + pulse(self.time, 1.2e-9, 1.5e-9)
        self.assertAlmostEqual(pfd.pulse_width(self.time, wave, VDD / 2, 1e-9, 2e-9), 300e-12, delta=0.1e-12)

    def test_no_pulse_fails(self):
        with self.assertRaises(measure.MeasurementError):
            pfd.pulse_width(self.time, np.zeros_like(self.time), VDD / 2, 0, 2e-9)

    def test_two_pulses_fail(self):
        wave = pulse(self.time, 0.2e-9, 0.3e-9) + pulse(self.time, 1.2e-9, 1.5e-9)
        with self.assertRaises(measure.MeasurementError):
            pfd.pulse_width(self.time, wave, VDD / 2, 0, 2e-9)

    def test_output_stuck_high_fails(self):
        wave = np.interp(self.time, [0, 0.5e-9, 0.54e-9, 2e-9], [0, 0, VDD, VDD])
        with self.assertRaises(measure.MeasurementError):
            pfd.pulse_width(self.time, wave, VDD / 2, 0, 2e-9)

    def test_garbled_time_fails(self):
        wave = pulse(self.time, 0.5e-9, 0.65e-9)
        with self.assertRaises(measure.MeasurementError):
            pfd.pulse_width(self.time[::-1], wave, VDD / 2, 0, 2e-9)


class Tracking(unittest.TestCase):
    def test_known_error(self):
        dt = [-200e-12, 0.0, 200e-12]
        difference = [-201e-12, 0.5e-12, 203e-12]
        self.assertAlmostEqual(pfd.tracking_error(dt, difference), 3e-12, delta=1e-18)

    def test_worst_in_either_order(self):
        dt = [-50e-12, 50e-12]
        self.assertAlmostEqual(pfd.tracking_error(dt, [-54e-12, 51e-12]), -4e-12, delta=1e-18)
        self.assertAlmostEqual(pfd.tracking_error(dt[::-1], [51e-12, -54e-12]), -4e-12, delta=1e-18)

    def test_swapped_outputs_show(self):
        dt = [-50e-12, 50e-12]
        self.assertAlmostEqual(pfd.tracking_error(dt, [50e-12, -50e-12]), 100e-12, delta=1e-18)

    def test_missing_values_fail(self):
        with self.assertRaises(measure.MeasurementError):
            pfd.tracking_error([0.0, 50e-12], [0.0])
        with self.assertRaises(measure.MeasurementError):
            pfd.tracking_error([], [])


if __name__ == "__main__":
    unittest.main()
