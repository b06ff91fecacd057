import math
import pathlib
import tempfile
import unittest

import numpy as np

from bench import loop, measure, spice

VDD = 1.8
F_REF = 50e6
F_OUT = 800e6
T_REF = 1 / F_REF
T_OUT = 1 / F_OUT


def clock(rising, period, edge=50e-12, vdd=VDD, step=37e-12):
    """Trapezoid clock whose mid-rail crossings are at the given rising edges and half a period later."""
    corners = []
    for time in rising:
        for centre, low_first in ((time, True), (time + period / 2, False)):
            levels = (0.0, vdd) if low_first else (vdd, 0.0)
            corners += [(centre - edge / 2, levels[0]), (centre + edge / 2, levels[1])]
    corners = [(rising[0] - period / 4, 0.0)] + corners
    knots = np.array([time for time, _ in corners])
    values = np.array([level for _, level in corners])
    grid = np.arange(knots[0], knots[-1], step)
    t = np.union1d(knots, grid)
    return t, np.interp(t, knots, values)


def jittered(count, amplitude, f_offset=F_REF, f_out=F_OUT, phase=0.3):
    index = np.arange(count)
    return 1e-9 + index / f_out + amplitude * np.sin(2 * np.pi * f_offset * index / f_out + phase)


class Crossings(unittest.TestCase):
    def test_rising_and_falling_edges(self):
        rising = 2e-9 + np.arange(5) * 4e-9
        t, v = clock(rising, 4e-9)
        np.testing.assert_allclose(measure.crossings(t, v, VDD / 2), rising, atol=1e-15)
        np.testing.assert_allclose(measure.crossings(t, v, VDD / 2, rising=False), rising + 2e-9, atol=1e-15)

    def test_level_moves_crossing_along_the_edge(self):
        t, v = clock([2e-9], 4e-9, edge=100e-12)
        self.assertAlmostEqual(measure.crossings(t, v, 0.9 * VDD)[0], 2e-9 + 40e-12, delta=1e-15)
        self.assertAlmostEqual(measure.crossings(t, v, 0.9 * VDD, rising=False)[0], 4e-9 - 40e-12, delta=1e-15)

    def test_bad_input_raises(self):
        t, v = clock([2e-9], 4e-9)
        cases = {"empty": ([], []), "unequal": (t, v[:-1]), "not increasing": (t[::-1], v),
                 "repeated time": (np.r_[t[:3], t[2:]], np.r_[v[:3], v[2:]]),
                 "nan": (t, np.where(np.arange(v.size) == 5, np.nan, v)), "2-D": (t[None, :], v[None, :])}
        for name, (times, values) in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                measure.crossings(times, values, VDD / 2)


class Frequency(unittest.TestCase):
    def test_known_frequency(self):
        for f in (F_OUT, F_OUT / 2):
            t, v = clock(1e-9 + np.arange(40) / f, 1 / f)
            self.assertAlmostEqual(measure.frequency(t, v, VDD / 2) / f, 1, places=9)

    def test_single_edge_raises(self):
        t, v = clock([1e-9], T_OUT)
        with self.assertRaises(ValueError):
            measure.frequency(t, v, VDD / 2)


class PhaseErrors(unittest.TestCase):
    ref = 5e-9 + np.arange(10) * T_REF

    def test_late_fb_is_positive(self):
        np.testing.assert_allclose(measure.phase_errors(self.ref, self.ref + 20e-12, T_REF), 20e-12, atol=1e-16)
        np.testing.assert_allclose(measure.phase_errors(self.ref, self.ref - 20e-12, T_REF), -20e-12, atol=1e-16)

    def test_each_edge_keeps_its_own_error(self):
        offsets = np.linspace(-3e-9, 4e-9, self.ref.size)
        np.testing.assert_allclose(measure.phase_errors(self.ref, self.ref + offsets, T_REF), offsets, atol=1e-15)

    def test_from_waveforms(self):
        t, v = clock(self.ref, T_REF)
        tf, vf = clock(self.ref + 20e-12, T_REF)
        errors = measure.phase_errors(measure.crossings(t, v, VDD / 2), measure.crossings(tf, vf, VDD / 2), T_REF)
        np.testing.assert_allclose(errors, 20e-12, atol=1e-15)

    def test_fb_outside_the_reference_span_is_ignored(self):
        fb = np.r_[self.ref[0] - T_REF, self.ref + 1e-12, self.ref[-1] + T_REF]
        self.assertEqual(measure.phase_errors(self.ref, fb, T_REF).size, self.ref.size)

    def test_missing_or_extra_edge_raises(self):
        fb = self.ref + 20e-12
        cases = {"missing fb": (self.ref, np.delete(fb, 4)),
                 "extra fb": (self.ref, np.sort(np.r_[fb, fb[4] + 3e-9])),
                 "missing ref": (np.delete(self.ref, 4), fb),
                 "stray fb between windows": (np.r_[self.ref[:5], self.ref[5:] + 0.4 * T_REF],
                                              np.r_[fb[:5], fb[4] + 0.7 * T_REF, fb[5:] + 0.4 * T_REF]),
                 "no fb": (self.ref, []), "nan": (self.ref, np.where(fb == fb[2], np.nan, fb)),
                 "zero period": None}
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                if arguments is None:
                    measure.phase_errors(self.ref, fb, 0)
                else:
                    measure.phase_errors(*arguments, T_REF)


class HeldCycles(unittest.TestCase):
    def test_bad_cycle_early_and_late(self):
        early = np.full(20, 5e-12)
        early[3] = 40e-12
        late = np.full(20, 5e-12)
        late[17] = -40e-12
        locked = np.ones(20, dtype=bool)
        self.assertEqual(measure.held_cycles(early, locked), 16)
        self.assertEqual(measure.held_cycles(late, locked), 2)

    def test_limit(self):
        errors = np.r_[np.full(5, 50e-12), np.full(10, -29e-12)]
        locked = np.ones(15, dtype=bool)
        self.assertEqual(measure.held_cycles(errors, locked), 10)
        self.assertEqual(measure.held_cycles(errors, locked, limit=60e-12), 15)
        self.assertEqual(measure.held_cycles(errors, locked, limit=20e-12), 0)

    def test_flag_rising_late_counts_from_its_own_cycle(self):
        # settled from cycle 40, lock asserted from cycle 76 of 140
        errors = np.r_[np.full(40, 100e-12), np.full(100, 5e-12)]
        flags = np.arange(140) >= 76
        self.assertEqual(measure.held_cycles(errors, flags), 64)
        self.assertEqual(measure.lock_cycle(flags), 76)

    def test_flag_dropping_inside_the_run(self):
        errors = np.full(30, 5e-12)
        flags = np.ones(30, dtype=bool)
        flags[24] = False
        self.assertEqual(measure.held_cycles(errors, flags), 5)
        self.assertEqual(measure.lock_cycle(flags), 25)
        self.assertEqual(measure.held_cycles(errors, ~np.ones(30, dtype=bool)), 0)
        self.assertIsNone(measure.lock_cycle(np.arange(30) < 20))

    def test_bad_input_raises(self):
        locked = np.ones(2, dtype=bool)
        cases = {"empty": ([], []), "nan": ([1e-12, np.nan], locked), "short flags": ([1e-12, 2e-12], locked[:1]),
                 "flags not boolean": ([1e-12, 2e-12], [1.0, 0.5])}
        for name, (errors, flags) in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                measure.held_cycles(errors, flags)
        with self.assertRaises(ValueError):
            measure.lock_cycle(np.array([], dtype=bool))


class Tie(unittest.TestCase):
    def test_sinusoidal_jitter(self):
        self.assertAlmostEqual(measure.tie_pp(jittered(1024, 7e-12), T_OUT), 14e-12, delta=0.3e-12)
        self.assertAlmostEqual(measure.tie_pp(jittered(1024, 14e-12), T_OUT), 28e-12, delta=0.6e-12)

    def test_clean_clock_off_frequency_reads_its_drift(self):
        # 0.5 % slow over 160 edges drifts by 159 * 6.25 ps
        edges = 1e-9 + np.arange(160) * T_OUT * 1.005
        self.assertAlmostEqual(measure.tie_pp(edges, T_OUT), 159 * T_OUT * 0.005, delta=1e-15)
        self.assertAlmostEqual(measure.tie_pp(edges, T_OUT * 1.005), 0, delta=1e-15)

    def test_only_the_mean_is_removed(self):
        edges = 1e-9 + np.arange(100) * T_OUT + 40e-12
        error = measure.tie(edges, T_OUT)
        np.testing.assert_allclose(error, 0, atol=1e-16)
        edges[:50] += 10e-12
        error = measure.tie(edges, T_OUT)
        np.testing.assert_allclose(error[:50], 5e-12, atol=1e-16)
        np.testing.assert_allclose(error[50:], -5e-12, atol=1e-16)

    def test_late_edge_is_positive(self):
        edges = 1e-9 + np.arange(100) * T_OUT
        edges[50] += 10e-12
        error = measure.tie(edges, T_OUT)
        self.assertEqual(int(np.argmax(error)), 50)
        self.assertAlmostEqual(error[50] - error[49], 10e-12, delta=1e-16)

    def test_missing_edge_and_garbled_input_raise(self):
        edges = 1e-9 + np.arange(100) * T_OUT
        cases = {"missing edge": (np.delete(edges, 40), T_OUT), "period of twice": (edges, 2 * T_OUT),
                 "no period": (edges, 0), "too few": (edges[:2], T_OUT),
                 "nan": (np.where(edges == edges[7], np.nan, edges), T_OUT)}
        for name, (values, period) in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                measure.tie(values, period)
        with self.assertRaises(TypeError):
            measure.tie(edges)


class Spur(unittest.TestCase):
    def test_known_amplitude(self):
        expected = 20 * math.log10(math.pi * F_OUT * 7e-12)
        self.assertAlmostEqual(expected, -35.09, delta=0.01)
        self.assertAlmostEqual(measure.spur_dbc(jittered(1024, 7e-12), F_OUT), expected, delta=0.5)
        self.assertAlmostEqual(measure.spur_dbc(jittered(64, 7e-12, phase=1.9), F_OUT), expected, delta=0.5)

    def test_double_amplitude_adds_6_db(self):
        single = measure.spur_dbc(jittered(1024, 7e-12), F_OUT)
        double = measure.spur_dbc(jittered(1024, 14e-12), F_OUT)
        self.assertAlmostEqual(double - single, 20 * math.log10(2), delta=0.05)

    def test_other_tones_are_rejected(self):
        index = np.arange(1024)
        edges = jittered(1024, 7e-12) + 20e-12 * np.sin(2 * np.pi * 25e6 * index / F_OUT)
        self.assertAlmostEqual(measure.spur_dbc(edges, F_OUT), measure.spur_dbc(jittered(1024, 7e-12), F_OUT),
                               delta=0.05)

    def test_clock_off_frequency_fails_the_row(self):
        # a clean clock 0.5 % slow, ten reference cycles
        edges = 1e-9 + np.arange(160) * T_OUT * 1.005
        self.assertGreater(measure.spur_dbc(edges, F_OUT), -35)
        self.assertGreater(measure.spur_dbc(1e-9 + np.arange(160) * T_OUT / 1.005, F_OUT), -35)

    def test_clean_clock_is_far_down(self):
        self.assertLess(measure.spur_dbc(jittered(1024, 0.0), F_OUT), -150)

    def test_bad_window_raises(self):
        edges = jittered(1024, 7e-12)
        cases = {"part period": (edges[:1000], F_OUT), "too few periods": (edges[:48], F_OUT),
                 "wrong f_out": (jittered(1024, 7e-12, f_out=F_OUT * 18 / 16), F_OUT),
                 "half f_out": (jittered(1024, 7e-12, f_out=F_OUT / 2), F_OUT),
                 "missing edge": (np.delete(edges, 300)[:1008], F_OUT), "no f_out": (edges, 0)}
        for name, (values, f_out) in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                measure.spur_dbc(values, f_out)


class Power(unittest.TestCase):
    def test_constant_supply(self):
        t = np.linspace(0, 100e-9, 101)
        self.assertAlmostEqual(measure.power_mw(t, np.full(t.size, VDD), np.full(t.size, 1e-3), 10e-9, 90e-9),
                               1.8, places=9)

    def test_time_weighted_over_uneven_steps(self):
        t = np.r_[np.linspace(0, 50e-9, 1001), np.linspace(51e-9, 100e-9, 50)]
        current = np.where(t <= 50e-9, 0.0, 2e-3)
        power = measure.power_mw(t, np.full(t.size, VDD), current, 0, 100e-9)
        self.assertAlmostEqual(power, 1.8 * 2 * 49.5 / 100, delta=1e-9)

    def test_sign_and_window_errors_raise(self):
        t = np.linspace(0, 100e-9, 101)
        v = np.full(t.size, VDD)
        cases = {"ngspice sign": (-1e-3, 10e-9, 90e-9), "before data": (1e-3, -1e-9, 90e-9),
                 "after data": (1e-3, 10e-9, 101e-9), "reversed": (1e-3, 90e-9, 10e-9)}
        for name, (current, start, stop) in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                measure.power_mw(t, v, np.full(t.size, current), start, stop)
        with self.assertRaises(ValueError):
            measure.power_mw(t, v, np.full(t.size - 1, 1e-3), 10e-9, 90e-9)


class LockFlag(unittest.TestCase):
    t = np.array([0, 1e-6, 1.1e-6, 2e-6])
    v = np.array([0, 0, VDD, VDD])

    def test_levels(self):
        self.assertFalse(measure.lock_flag(self.t, self.v, 0.5e-6, VDD))
        self.assertTrue(measure.lock_flag(self.t, self.v, 1.5e-6, VDD))
        flags = measure.lock_flags(self.t, self.v, [0.2e-6, 1.5e-6, 0.9e-6, 1.9e-6], VDD)
        self.assertEqual(flags.tolist(), [False, True, False, True])

    def test_between_thresholds_or_outside_raises(self):
        for time in (1.035e-6, 1.065e-6, 3e-6, -1e-9):
            with self.subTest(time=time), self.assertRaises(ValueError):
                measure.lock_flag(self.t, self.v, time, VDD)
        with self.assertRaises(ValueError):
            measure.lock_flags(self.t, self.v, [0.5e-6, 1.05e-6], VDD)


class CycleCounts(unittest.TestCase):
    clock = 1e-9 + np.arange(200) * T_OUT
    fb = clock[5::16][:10] + 0.3 * T_OUT

    def test_count_of_sixteen(self):
        self.assertEqual(measure.cycle_counts(self.clock, self.fb).tolist(), [16] * 9)

    def test_missing_and_extra_clock_edges(self):
        counts = measure.cycle_counts(np.delete(self.clock, 40), self.fb)
        self.assertEqual(counts.tolist(), [16, 16, 15] + [16] * 6)
        fb = self.fb.copy()
        fb[5] += T_OUT
        self.assertEqual(measure.cycle_counts(self.clock, fb).tolist(), [16] * 4 + [17, 15] + [16] * 3)

    def test_short_or_garbled_input_raises(self):
        cases = {"one fb edge": (self.clock, self.fb[:1]), "clock ends early": (self.clock[:100], self.fb),
                 "clock starts late": (self.clock[20:], self.fb), "nan": (self.clock, np.r_[self.fb[:3], np.nan]),
                 "reversed": (self.clock[::-1], self.fb)}
        for name, (clock, fb) in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                measure.cycle_counts(clock, fb)


class CorrectionSign(unittest.TestCase):
    codes = np.array([1000, 1003, 998, 1001, 1000, 1002, 999, 1001, 1000, 1001])

    def test_late_fb_raises_the_code(self):
        stepped = self.codes + np.array([0, 5, 9, 11, 10, 9, 8, 6, 5, 4])
        self.assertEqual(measure.correction_sign(self.codes, stepped, 40e-12, 94e3), 1)
        self.assertEqual(measure.correction_sign(stepped, self.codes, 40e-12, 94e3), -1)
        self.assertEqual(measure.correction_sign(self.codes, stepped, -40e-12, 94e3), -1)
        self.assertEqual(measure.correction_sign(self.codes, stepped, 40e-12, -94e3), -1)

    def test_no_movement_is_zero(self):
        self.assertEqual(measure.correction_sign(self.codes, self.codes, 40e-12, 94e3), 0)

    def test_garbled_input_raises(self):
        cases = {"lengths": (self.codes, self.codes[:-1], 40e-12, 94e3),
                 "no step": (self.codes, self.codes, 0.0, 94e3),
                 "no gain": (self.codes, self.codes, 40e-12, 0.0),
                 "nan": (self.codes, np.r_[self.codes[:-1], np.nan], 40e-12, 94e3)}
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                measure.correction_sign(*arguments)


class LoopHelpers(unittest.TestCase):
    def raw(self, names, rows, header=None):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = pathlib.Path(folder.name) / "run.raw"
        lines = header or ["Title: test", "Plotname: Transient Analysis", "Flags: real",
                           f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
        lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes())
        return path

    def test_raw_columns_and_repeated_points(self):
        rows = [[0, 0.1, 1e-3], [1e-9, 0.2, 2e-3], [1e-9, 0.3, 3e-3], [2e-9, 0.4, 4e-3]]
        table = loop.read_raw(self.raw(["time", "v(xtop.xdco.n1)", "i(vsup_vdda)"], rows))
        self.assertEqual(sorted(table), ["i(vsup_vdda)", "time", "xtop.xdco.n1"])
        np.testing.assert_allclose(table["time"], [0, 1e-9, 2e-9])
        np.testing.assert_allclose(table["xtop.xdco.n1"], [0.1, 0.3, 0.4])

    def test_garbled_raw_fails(self):
        rows = [[0, 0.1], [1e-9, 0.2]]
        with self.assertRaises(spice.SimulationError):
            loop.read_raw(self.raw(["time", "v(a)"], [[1e-9, 0.1], [0, 0.2]]))
        with self.assertRaises(spice.SimulationError):
            loop.read_raw(self.raw(["time", "v(a)"], rows, header=["Title: test", "No. Points: 2", "Variables:"]))
        path = self.raw(["time", "v(a)"], rows)
        path.write_bytes(path.read_bytes().replace(b"Binary:", b"Values:"))
        with self.assertRaises(spice.SimulationError):
            loop.read_raw(path)

    def test_codes_one_state_line_a_cycle(self):
        edges = 5e-9 + np.arange(4) * T_REF
        rows = [{"time": edge + T_REF / 2, "code": 1000 + index} for index, edge in enumerate(edges)]
        self.assertEqual(loop.cycle_codes(rows, edges).tolist(), [1000, 1001, 1002, 1003])
        with self.assertRaises(ValueError):
            loop.cycle_codes(rows[:2] + rows[3:], edges)
        with self.assertRaises(ValueError):
            loop.cycle_codes(rows + [{"time": edges[1] + 1e-9, "code": 0}], edges)

    def test_inner_nodes_go_down_the_hierarchy(self):
        text = """.subckt inner a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
cm mid vss 1f
.ends inner
.subckt outer in out vdd vss
x1 in n1 vdd vss inner
x2 n1 out vdd vss inner
.ends outer
"""
        library = loop.subcircuits(text)
        self.assertEqual(library["outer"]["ports"], ["in", "out", "vdd", "vss"])
        self.assertEqual(loop.inner_nodes(library, "outer", "xtop.xo"),
                         ["xtop.xo.n1", "xtop.xo.x1.mid", "xtop.xo.x2.mid"])


if __name__ == "__main__":
    unittest.main()
