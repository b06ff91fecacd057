import pathlib
import tempfile
import unittest

import numpy as np

from bench import clkdrv
from tests.test_refrx import clock


def write_run(folder, name, period, delay, vdd=1.8, out_vdd=1.8, rise=60e-12, fall=60e-12, current=1e-3):
    time = np.arange(0, clkdrv.CYCLES * period, 0.5e-12)
    source = clock(time, period, period / 2, 100e-12, 100e-12, delay=0.2e-9, vdd=vdd)
    out = clock(time, period, period / 2 + 5e-12, rise, fall, delay=0.2e-9 + delay, vdd=out_vdd)
    supply = np.where(np.mod(time, period) < period / 4, current, 0.0)
    table = np.column_stack([time, source, out, supply])
    np.savetxt(folder / name, table, header="time v(in) v(out) i(vdrv)", comments="")


class AveragePower(unittest.TestCase):
    def test_quarter_duty_current(self):
        period = 1.25e-9
        time = np.arange(0, 10 * period + 0.3e-9, 0.1e-12)
        current = np.where(np.mod(time, period) < period / 4, 2e-3, 0.0)
        self.assertAlmostEqual(clkdrv.average_power(time, current, 1.8, period) / 0.9e-3, 1.0, delta=0.002)

    def test_short_or_garbled_run_fails(self):
        time = np.linspace(0, 1e-9, 101)
        with self.assertRaises(ValueError):
            clkdrv.average_power(time, np.ones_like(time), 1.8, 1.25e-9)
        with self.assertRaises(ValueError):
            clkdrv.average_power(time, np.full_like(time, np.nan), 1.8, 0.1e-9)


class HighTime(unittest.TestCase):
    def test_known_high_time(self):
        time = np.arange(0, 10e-9, 0.1e-12)
        value = clock(time, 1.25e-9, 0.6e-9, 60e-12, 90e-12, delay=0.1e-9)
        self.assertAlmostEqual(clkdrv.high_time(time, value, 0.9), 0.6e-9, delta=0.1e-12)


class Results(unittest.TestCase):
    def test_figures_from_known_runs(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            write_run(folder, "800_nominal.txt", 1.25e-9, 140e-12, fall=80e-12)
            write_run(folder, "900_nominal.txt", 1e-6 / 900, 140e-12, rise=90e-12)
            write_run(folder, "800_plus.txt", 1.25e-9, 139e-12, out_vdd=1.81)
            write_run(folder, "800_minus.txt", 1.25e-9, 141.5e-12, out_vdd=1.79)
            found = clkdrv.results(folder, 1.8)
        self.assertAlmostEqual(found["delay_ps"], 142.5, delta=0.1)
        self.assertAlmostEqual(found["delay_sens_ps_per_10mv"], -1.25, delta=0.05)
        self.assertAlmostEqual(found["edge_ps"], 72, delta=0.5)
        self.assertAlmostEqual(found["edge_900_ps"], 72, delta=0.5)
        self.assertAlmostEqual(found["dcd_ps"], 5, delta=0.1)
        self.assertAlmostEqual(found["duty_pct"], 50.4, delta=0.01)
        self.assertAlmostEqual(found["power_mw"], 0.45, delta=0.005)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            write_run(folder, "800_nominal.txt", 1.25e-9, 140e-12)
            with self.assertRaises(OSError):
                clkdrv.results(folder, 1.8)


if __name__ == "__main__":
    unittest.main()
