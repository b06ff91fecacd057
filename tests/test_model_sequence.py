import math
import unittest

import numpy as np

from model import params as parameters
from model import run as model_run
from model import sequencer


def first_reading(record):
    """PFD reading and true error in the first cycle whose window can hold an fb edge after the release."""
    released = np.flatnonzero(np.diff(record["div_rst_n"]) == 1)
    release = int(released[-1]) + 1
    return record["pfd_s"][release + 1], record["error_s"][release + 1]


class ColdStart(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.params = parameters.typical()
        # the DCO's phase at reset sets where the first fb edge lands after the release
        cls.early = sequencer.run(cls.params, 1200, phase=0.5)
        cls.late = sequencer.run(cls.params, 1200, phase=0.75)

    def test_first_edges_are_early_and_late(self):
        reading, error = first_reading(self.early)
        self.assertLess(error, -100e-12)
        self.assertAlmostEqual(reading, error, delta=1e-12)
        reading, error = first_reading(self.late)
        self.assertGreater(error, 100e-12)
        self.assertAlmostEqual(reading, error, delta=1e-12)

    def test_both_settle_within_the_specification(self):
        for record in (self.early, self.late):
            settled = sequencer.settled_cycle(record)
            self.assertIsNotNone(settled)
            self.assertLess(settled / self.params["f_ref_hz"], 20e-6)
            self.assertTrue(record["lock"][-1])
            self.assertFalse(record["cal_fail"])

    def test_up_set_at_the_release_reads_a_cycle_late(self):
        record = sequencer.run(self.params, 1200, phase=0.5, pfd_guard=False)
        reading, error = first_reading(record)
        period = 1 / self.params["f_ref_hz"]
        self.assertAlmostEqual(reading, period + error, delta=1e-12)
        self.assertGreater(sequencer.settled_cycle(record), sequencer.settled_cycle(self.early) + 50)

    def test_settled_cycle_needs_the_end_inside(self):
        self.assertIsNone(sequencer.settled_cycle({"error_s": np.array([0.0, 0.0, 40e-12])}))
        self.assertEqual(sequencer.settled_cycle({"error_s": np.array([40e-12, math.nan, 0.0, 1e-12])}), 2)


class Calibration(unittest.TestCase):

    def test_reference_out_of_range_fails_at_both_ends(self):
        params = dict(parameters.typical(), n=18)
        for offset, band in ((-0.6, 0), (0.9, 15)):
            record = sequencer.run(params, 700, freq_offset_hz=offset * 900e6)
            self.assertTrue(record["cal_fail"])
            self.assertEqual(record["state"][-1], "fail")
            self.assertEqual(record["band"][-1], band)

    def test_preset_from_the_count(self):
        search = sequencer.BandSearch(66)
        self.assertEqual(search.preset_from(128), 1024)
        # one count slow raises the code by 66 * 128 / 127
        self.assertEqual(search.preset_from(127), 1024 + 66)
        self.assertEqual(search.preset_from(129), 1024 - 65)

    def test_n_sel_write_restarts_and_relocks(self):
        record = sequencer.run(parameters.typical(), 2000, events={900: "n_sel=2"})
        self.assertEqual(record["restarts"], 1)
        self.assertEqual(record["n"][-1], 18)
        self.assertTrue(record["lock"][-1])
        self.assertIsNotNone(sequencer.settled_cycle(record))


class TemperatureRamp(unittest.TestCase):

    def test_compensated_drift_holds_lock_both_ways(self):
        params = parameters.typical()
        for start, end in ((-40.0, 125.0), (125.0, -40.0)):
            summary = sequencer.ramp_summary(sequencer.temperature_ramp(params, start, end))
            self.assertTrue(summary["lock_held"], summary)
            self.assertEqual(summary["band_hops_in_lock"], 0)
            self.assertFalse(summary["relock_req"])

    def test_wide_drift_raises_relock_request_before_any_loss(self):
        # drift of +-7 %, about twice what the fine range can take
        params = dict(parameters.typical(), drift={"temp_c": [-40.0, 27.0, 125.0], "f_ratio": [0.93, 1.0, 1.07]})
        record = sequencer.temperature_ramp(params, 125.0, -40.0, ramp_cycles=16000)
        summary = sequencer.ramp_summary(record)
        self.assertTrue(summary["relock_req"])
        self.assertTrue(summary["lock_held"])
        self.assertEqual(summary["band_hops_in_lock"], 0)
        self.assertGreater(record["integral"][np.flatnonzero(record["relock_req"])[0]], 1792)


class Worst(unittest.TestCase):

    def test_worst_in_both_orders(self):
        small, large = {"value": 1.0, "name": "small"}, {"value": 2.0, "name": "large"}
        self.assertEqual(model_run.worst([small, large], "value")["name"], "large")
        self.assertEqual(model_run.worst([large, small], "value")["name"], "large")

    def test_never_settling_is_worst(self):
        settled, never = {"value": 12.0}, {"value": math.inf}
        self.assertEqual(model_run.worst([settled, never], "value"), never)
        self.assertEqual(model_run.worst([never, settled], "value"), never)

    def test_nothing_to_pick_fails(self):
        with self.assertRaises(ValueError):
            model_run.worst([], "value")


if __name__ == "__main__":
    unittest.main()
