import io
import math
import unittest
from unittest import mock

import numpy as np

from model import params as parameters
from model import run as model_run
from model import sequencer
from model import trim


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
        cls.early = sequencer.run(cls.params, 1200, phase=0.0)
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
        # without the guard the loop needs far longer than the 1200 cycles of the guarded runs
        record = sequencer.run(self.params, 2000, phase=0.0, pfd_guard=False)
        reading, error = first_reading(record)
        period = 1 / self.params["f_ref_hz"]
        self.assertAlmostEqual(reading, period + error, delta=1e-12)
        self.assertGreater(sequencer.settled_cycle(record), sequencer.settled_cycle(self.early) + 50)

    def test_settled_cycle_needs_the_end_inside(self):
        self.assertIsNone(sequencer.settled_cycle({"error_s": np.array([0.0, 0.0, 40e-12])}))
        self.assertEqual(sequencer.settled_cycle({"error_s": np.array([40e-12, math.nan, 0.0, 1e-12])}), 2)


class ColdStartFigure(unittest.TestCase):

    def test_worst_over_n_in_both_orders(self):
        params = parameters.typical()
        single = {n: sequencer.cold_start(params, phases=1, offsets=(0.0,), ns=(n,)) for n in (14, 16)}
        self.assertNotEqual(single[14]["cold_start_us"], single[16]["cold_start_us"])
        expected = max(single.values(), key=lambda case: case["cold_start_us"])
        for ns in ((14, 16), (16, 14)):
            found = sequencer.cold_start(params, phases=1, offsets=(0.0,), ns=ns)
            self.assertEqual((found["n"], found["cold_start_us"]), (expected["n"], expected["cold_start_us"]))
            self.assertEqual(found["lock_us"], max(case["lock_us"] for case in single.values()))

    def test_release_phase_and_residual_of_the_worst_case(self):
        params = parameters.typical()
        found = sequencer.cold_start(params, phases=1, offsets=(0.004,), ns=(16,))
        record = sequencer.run(params, 1400, freq_offset_hz=0.004 * 800e6)
        error, residual = sequencer.release(record, 800e6)
        self.assertAlmostEqual(found["release_ps"], error * 1e12)
        self.assertAlmostEqual(found["residual_pct"], residual * 100)
        # counted from rst_n, two edges ahead of the logic's first edge out of reset
        self.assertAlmostEqual(found["cold_start_us"], (sequencer.settled_cycle(record) + 2) / 50)
        # the preset leaves less than a count of the 128-cycle window
        self.assertLess(abs(found["residual_pct"]), 100 / 128)

    def test_settling_too_near_the_end_is_not_a_cold_start(self):
        params = parameters.typical()
        found = sequencer.cold_start(params, phases=1, offsets=(0.0,), ns=(16,), cycles=700)
        self.assertEqual(found["cold_start_us"], math.inf)

    def test_missing_parameter_fails(self):
        params = parameters.typical()
        del params["t_lsb_s"]
        with self.assertRaises(parameters.ParameterError):
            sequencer.cold_start(params, phases=1, offsets=(0.0,), ns=(16,))

    def test_no_release_fails(self):
        with self.assertRaises(ValueError):
            sequencer.release({"div_rst_n": np.zeros(10), "error_s": np.zeros(10), "f_dco_hz": np.ones(10)}, 1.0)

    def test_lock_cycle_needs_lock_to_the_end(self):
        self.assertEqual(sequencer.lock_cycle({"lock": np.array([0, 1, 0, 1, 1])}), 3)
        self.assertIsNone(sequencer.lock_cycle({"lock": np.array([1, 1, 0])}))

    def test_figures_take_the_worst_over_every_n_and_print_nothing(self):
        calls = []
        original = sequencer.cold_start
        sequencer.cold_start = lambda params, ns: calls.append(ns) or {
            "cold_start_us": 12.0, "n": 18, "release_ps": -300.0, "residual_pct": 0.2, "lock_us": 13.0}
        try:
            with mock.patch("sys.stdout", new_callable=io.StringIO) as printed:
                figures = model_run.figures(parameters.typical())
        finally:
            sequencer.cold_start = original
        self.assertEqual(calls, [(14, 16, 18)])
        self.assertEqual((figures["cold_start_us"], figures["cold_start_n"], figures["cold_start_lock_us"]),
                         (12.0, 18, 13.0))
        self.assertEqual(printed.getvalue(), "")


class Acquisition(unittest.TestCase):

    def test_gears_settle_from_saturating_starts(self):
        params = parameters.typical()
        for error_s, share in ((1e-9, 0.0), (-1e-9, 0.0), (0.0, 0.01), (0.0, -0.01), (1.5e-9, 0.03),
                               (-1.5e-9, -0.03)):
            case = sequencer.acquisition(params, error_s, share * 800e6)
            self.assertIsNotNone(case["settled_cycles"], (error_s, share))
            self.assertLessEqual(case["settled_cycles"], 160, (error_s, share))
            self.assertLessEqual(case["lock_cycles"], 200, (error_s, share))
            self.assertTrue(case["record"]["lock"][-1])

    def test_frequency_error_past_the_gears_does_not_settle(self):
        # 20 % is far past what the acquisition gears can pull in 600 cycles
        case = sequencer.acquisition(parameters.typical(), 0.0, 0.2 * 800e6)
        self.assertIsNone(case["lock_cycles"])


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


def in_state(state, gear_index=0):
    machine = sequencer.Sequencer(parameters.typical())
    machine.state, machine.gear_index = state, gear_index
    return machine


def edges_until(machine, condition, bits, integral_code=1024, limit=200, offset=0):
    """Edges clocked until the condition holds after one, with the bit of each edge from bits(edge)."""
    for edge in range(1, limit + 1):
        machine.clock(bits(edge), 0, False, False, integral_code, offset=offset)
        if condition(machine):
            return edge
    return None


def search_with(ratios, slope=66):
    """Band search against a DCO whose fb runs at ratios[band] times the reference."""
    search = sequencer.BandSearch(slope)
    search.clock(0, start=True)
    phase = 0.0
    for _ in range(2000):
        before = phase
        phase += ratios[search.band]
        search.clock(int(phase) - int(before))
        if search.done:
            return search
    raise AssertionError("the search never finished")


class Rules(unittest.TestCase):

    def test_gear_waits_for_a_bit_change(self):
        # a gear of 60 ends on the first change from its 60th edge on, or 16 edges later without one
        steady = edges_until(in_state("gear"), lambda machine: machine.gear_index == 1, lambda edge: 1)
        self.assertEqual(steady, 60 + 16)
        changed = edges_until(in_state("gear"), lambda machine: machine.gear_index == 1,
                              lambda edge: int(edge < 65))
        self.assertEqual(changed, 65)
        early = edges_until(in_state("gear"), lambda machine: machine.gear_index == 1,
                            lambda edge: int(edge < 30))
        self.assertEqual(early, 60 + 16)

    def test_run_of_sixteen_returns_to_the_m2_gear(self):
        machine = in_state("acquire")
        edge = edges_until(machine, lambda machine: machine.state != "acquire", lambda edge: 1)
        self.assertEqual(edge, 17)
        self.assertEqual((machine.state, sequencer.GEARS[machine.gear_index][0]), ("gear", 1))
        self.assertEqual(machine.restarts, 0)

    def test_run_is_weighed_by_the_trimmed_error(self):
        # at o = -192 a 0 weighs 64/256 and a 1 weighs 448/256, so runs of 64 zeros or 10 ones reach 16 LSB
        for bit, edges in ((0, 64), (1, 10)):
            machine = in_state("acquire")
            edge = edges_until(machine, lambda machine: machine.state != "acquire", lambda edge: bit, offset=-192)
            self.assertEqual(edge, edges + 1, bit)
        machine = in_state("acquire")
        edge = edges_until(machine, lambda machine: machine.state != "acquire", lambda edge: 0, offset=192)
        self.assertEqual(edge, 10 + 1)

    def test_run_of_sixteen_near_either_end_restarts(self):
        for code, restarted in ((127, True), (128, False), (1919, False), (1920, True)):
            machine = in_state("acquire")
            edges_until(machine, lambda machine: machine.state != "acquire", lambda edge: 1, integral_code=code)
            self.assertEqual(machine.state, "divider" if restarted else "gear", code)
            self.assertEqual(machine.restarts, int(restarted), code)

    def test_filter_controls_act_one_edge_after_the_state(self):
        top = sequencer.Logic(parameters.typical())
        top.sequencer.state = "acquire"
        top.clock(0, 0)
        self.assertEqual((top.controls["kp"], top.controls["preset"]), (94, False))
        top.sequencer.state = "track"
        top.clock(1, 0)
        self.assertEqual(top.controls["kp"], 64)
        # the filter took the acquisition gain at that edge, and takes the tracking gain at the next
        self.assertEqual(top.filter.registered[1], 94)
        top.clock(0, 0)
        self.assertEqual(top.filter.registered[1], 64)

    def test_preset_is_on_the_dac_at_the_release(self):
        record = sequencer.run(parameters.typical(), 700)
        first = int(np.flatnonzero(np.diff(record["div_rst_n"]) == 1)[-1]) + 1
        self.assertEqual(record["code"][first], record["preset"])
        self.assertNotEqual(record["preset"], 1024)
        self.assertEqual(record["code"][first - 20], 1024)

    def test_lock_falls_on_the_restart_edge(self):
        record = sequencer.run(parameters.typical(), 1000, events={900: "n_sel=0"})
        self.assertTrue(record["lock"][899])
        self.assertFalse(record["lock"][900])


class Search(unittest.TestCase):

    def test_target_inside_the_window_takes_one_count(self):
        ratios = [1.3 - 0.04 * band for band in range(16)]
        search = search_with(ratios)
        self.assertEqual(search.band, 7)
        self.assertFalse(search.neighbour)
        self.assertFalse(search.fail)
        self.assertEqual(search.preset, search.preset_from(search.last_count))
        self.assertTrue(sequencer.SIZING[0] <= search.preset <= sequencer.SIZING[1])

    def test_neighbour_nearer_mid_code_is_kept(self):
        # band 7 presets near 250, band 8 near mid-code
        ratios = [1.3] * 7 + [1.1, 1.0] + [0.9] * 7
        search = search_with(ratios)
        self.assertTrue(search.neighbour)
        self.assertEqual(search.band, 8)
        self.assertLess(abs(search.preset - 1024), 80)
        # the other way round: band 8 presets near 1800, band 7 near mid-code
        ratios = [1.3] * 7 + [1.01, 0.92] + [0.8] * 7
        search = search_with(ratios)
        self.assertTrue(search.neighbour)
        self.assertEqual(search.band, 7)

    def test_neighbour_further_away_is_dropped(self):
        # band 7 presets near 356, band 8 near 3177
        ratios = [1.3] * 7 + [1.0875, 0.8] + [0.7] * 7
        search = search_with(ratios)
        self.assertTrue(search.neighbour)
        self.assertEqual(search.band, 7)
        self.assertLess(search.preset, sequencer.SIZING[0])
        self.assertFalse(search.fail)

    def test_cal_fail_past_either_end(self):
        fast = search_with([1.2] * 16)
        self.assertEqual((fast.band, fast.fail, fast.preset), (15, True, 0))
        slow = search_with([0.8] * 16)
        self.assertEqual((slow.band, slow.fail, slow.preset), (0, True, 2047))

    def test_stuck_fb_fails_at_band_0(self):
        stuck = search_with([0.0] * 16)
        self.assertEqual((stuck.band, stuck.fail, stuck.preset, stuck.last_count), (0, True, 2047, 0))

    def test_preset_clamps_as_the_rtl(self):
        search = sequencer.BandSearch(66)
        self.assertEqual(search.preset_from(0), 5119)
        self.assertEqual(search.preset_from(2), 5119)
        self.assertEqual(search.preset_from(4000), -3071)
        # a quotient of 4332 is clamped, one of 2176 is not
        self.assertEqual(sequencer.BandSearch(255).preset_from(113), 5119)
        self.assertEqual(sequencer.BandSearch(255).preset_from(120), 1024 + 2176)


class TemperatureRamp(unittest.TestCase):

    def test_compensated_drift_holds_lock_both_ways(self):
        summary = sequencer.temperature_ramp(parameters.typical())
        self.assertTrue(summary["lock_held"], summary)
        self.assertEqual(summary["band_hops"], 0)
        self.assertFalse(summary["relock_req"])
        self.assertLess(summary["worst_error_ps"], 30.0)

    def test_wide_drift_raises_relock_request_before_any_loss(self):
        # drift of +-7 %, about twice what the fine range can take
        params = dict(parameters.typical(), drift={"temp_c": [-40.0, 27.0, 125.0], "f_ratio": [0.93, 1.0, 1.07]})
        record = sequencer.ramp_run(params, 125.0, -40.0, ramp_cycles=16000)
        summary = sequencer.ramp_summary(record)
        self.assertTrue(summary["relock_req"])
        self.assertTrue(summary["lock_held"])
        self.assertEqual(summary["band_hops"], 0)
        # raised on the integral before the edge
        self.assertGreaterEqual(record["integral"][np.flatnonzero(record["relock_req"])[0] - 1], 1792)

    def test_summary_is_the_worst_of_both_ways_in_either_order(self):
        cold = {"lock_at_start": True, "lock_held": True, "band_hops": 0, "relock_req": False, "restarts": 0,
                "code_range": (600, 900), "worst_error_ps": 12.0, "start_c": -40.0}
        hot = {"lock_at_start": True, "lock_held": False, "band_hops": 1, "relock_req": True, "restarts": 1,
               "code_range": (300, 700), "worst_error_ps": 45.0, "start_c": 125.0}
        for order in ((cold, hot), (hot, cold)):
            summary = sequencer.combine(order)
            self.assertEqual((summary["worst_error_ps"], summary["worst_start_c"]), (45.0, 125.0))
            self.assertFalse(summary["lock_held"])
            self.assertTrue(summary["relock_req"])
            self.assertEqual((summary["band_hops"], summary["code_range"]), (1, (300, 900)))

    def test_one_temperature_has_no_ramp(self):
        params = dict(parameters.typical(), drift={"temp_c": [27.0], "f_ratio": [1.0]})
        with self.assertRaises(ValueError):
            sequencer.temperature_ramp(params)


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


class TrimmedOffset(unittest.TestCase):

    def test_known_answers_of_both_signs(self):
        t_lsb = 50e-12
        self.assertEqual(model_run.trimmed_offset(0.0, t_lsb), 0)
        self.assertEqual(model_run.trimmed_offset(t_lsb / 2, t_lsb), 128)
        self.assertEqual(model_run.trimmed_offset(-t_lsb / 2, t_lsb), -128)

    def test_values_are_reachable_by_the_trim(self):
        reachable = {trim.offset_from_sum(weighted) for weighted in range(trim.WEIGHT_SUM + 1)}
        for offset_ps in np.arange(-8.0, 8.01, 0.5):
            self.assertIn(model_run.trimmed_offset(offset_ps * 1e-12, 47e-12), reachable)

    def test_offset_past_the_range_is_held_at_its_end(self):
        self.assertEqual(model_run.trimmed_offset(80e-12, 50e-12), 192)
        self.assertEqual(model_run.trimmed_offset(-80e-12, 50e-12), -192)
        self.assertEqual(model_run.trimmed_offset(35e-12, 50e-12), 179)
        self.assertEqual(model_run.trimmed_offset(-35e-12, 50e-12), -179)


class OffsetRange(unittest.TestCase):

    def test_every_offset_the_trim_measures_locks_and_settles(self):
        # static offsets across the trim's whole window, both signs, with the noiseless model
        for code in (-256, -218, -192, -160, -96, 0, 96, 160, 192, 218, 256):
            params = dict(parameters.typical(), offset_s=code / 256 * parameters.typical()["t_lsb_s"])
            record = sequencer.run(params, 1400, phase=0.3)
            locked = sequencer.lock_cycle(record)
            self.assertIsNotNone(locked, code)
            self.assertLessEqual(locked, 1000, code)
            self.assertTrue(record["lock"][locked:].all(), code)
            settled = sequencer.settled_cycle(record)
            self.assertIsNotNone(settled, code)
            self.assertLessEqual(settled, 1000, code)
            self.assertLessEqual(abs(record["offset"]), trim.LIMIT, code)


class HeldRestart(unittest.TestCase):

    def clock(self, top, cycles, restart_at=None):
        for cycle in range(cycles):
            top.sequencer.clock(0, 0, False, False, 1024, restart=(cycle == restart_at))

    def test_restart_in_the_last_edges_of_the_wait_goes_through_the_divider(self):
        for edge in (sequencer.BIAS_CYCLES - 3, sequencer.BIAS_CYCLES - 2, sequencer.BIAS_CYCLES - 1):
            top = sequencer.Logic(parameters.typical())
            self.clock(top, sequencer.BIAS_CYCLES, restart_at=edge)
            self.assertEqual((top.sequencer.state, top.sequencer.restarts), ("divider", 1), edge)

    def test_no_restart_leaves_the_wait_for_the_search(self):
        top = sequencer.Logic(parameters.typical())
        self.clock(top, sequencer.BIAS_CYCLES)
        self.assertEqual((top.sequencer.state, top.sequencer.restarts), ("search", 0))

    def test_wait_is_never_cut_short(self):
        top = sequencer.Logic(parameters.typical())
        self.clock(top, sequencer.BIAS_CYCLES - 1, restart_at=5)
        self.assertEqual(top.sequencer.state, "bias")


if __name__ == "__main__":
    unittest.main()
