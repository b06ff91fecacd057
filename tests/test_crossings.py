import json
import math
import pathlib
import tempfile
import tomllib
import unittest

from bench import crossings, spice

EXPECTED = {
    "ss_cold": ("ss", 1.71, -40, "high", "high"),
    "ff_hot_low": ("ff", 1.71, 125, "low", "low"),
    "ff_hot": ("ff", 1.89, 125, "low", "low"),
    "ss_low_rc": ("ss", 1.71, 125, "low", "low"),
    "ff_high_rc": ("ff", 1.89, -40, "high", "high"),
}

ROWS = [
    {"name": "refrx_duty", "figure": "refrx.duty_pct", "min": 45, "max": 55, "unit": "%"},
    {"name": "refrx_edge", "figure": "refrx.edge_ps", "max": 100, "unit": "ps"},
    {"name": "divider_count", "figure": "divider.count_errors", "max": 0},
    {"name": "divider_top_slow", "figure": "divider.f_max_ok_mhz", "min": 1250, "corners": ["slow"], "unit": "MHz"},
    {"name": "divider_top_fast", "figure": "divider.f_max_ok_mhz", "min": 1630, "corners": ["fast"], "unit": "MHz"},
    {"name": "divider_top_tt", "figure": "divider.f_max_ok_mhz", "min": 1400, "corners": ["tt"], "unit": "MHz"},
    {"name": "spur_stretch", "figure": "refrx.spur_dbc", "max": -42, "stretch": True},
]


def result(figures, status=0):
    return {"status": status, "figures": figures, "started": "2026-01-01 00:00", "seconds": 1.0, "error": ""}


class CornerTable(unittest.TestCase):
    def test_crossings_by_name(self):
        self.assertEqual(list(spice.CROSSINGS), list(EXPECTED))
        for name, (process, vdd, temp, res, cap) in EXPECTED.items():
            entry = spice.corner(name)
            self.assertEqual(entry["name"], name)
            self.assertEqual((entry["process"], entry["vdd"], entry["temp"], entry["res"], entry["cap"]),
                             (process, vdd, temp, res, cap))

    def test_limits_corners_unchanged(self):
        table = spice.corners()
        self.assertEqual((table["slow"]["process"], table["slow"]["vdd"], table["slow"]["temp"]), ("ss", 1.71, 125))
        self.assertEqual((table["fast"]["process"], table["fast"]["vdd"], table["fast"]["temp"]), ("ff", 1.89, -40))
        self.assertEqual(spice.corner("tt")["res"], "typical")

    def test_every_crossing_leaves_the_limits_corners(self):
        table = spice.corners()
        settings = lambda entry: (entry["process"], entry["vdd"], entry["temp"], entry.get("res"), entry.get("cap"))
        limits = {settings(table[name]) for name in ("tt", "slow", "fast")}
        for name in EXPECTED:
            self.assertNotIn(settings(table[name]), limits)

    def test_wrong_name_fails(self):
        with self.assertRaises(KeyError):
            spice.corner("nokit")
        with self.assertRaises(KeyError):
            spice.corner("ss_hot")

    def test_header_follows_the_crossing(self):
        with tempfile.TemporaryDirectory() as folder:
            text = spice.header(folder, "ss_low_rc").read_text()
        self.assertIn("parameters_fet_ss.spice", text)
        self.assertIn("res_low__cap_low.spice", text)
        self.assertIn(".temp 125", text)
        self.assertIn(".param vdd=1.71", text)
        self.assertNotIn("cap_high", text)


class Judging(unittest.TestCase):
    def test_limits(self):
        duty, edge = ROWS[0], ROWS[1]
        self.assertTrue(crossings.met(duty, 50.0))
        self.assertFalse(crossings.met(duty, 25.0))
        self.assertFalse(crossings.met(duty, 100.0))
        self.assertTrue(crossings.met(edge, 60.0))
        self.assertFalse(crossings.met(edge, 120.0))
        self.assertTrue(crossings.met(edge, 100.0))

    def test_unreadable_value_fails(self):
        self.assertFalse(crossings.met(ROWS[1], None))
        self.assertFalse(crossings.met(ROWS[1], math.nan))
        self.assertFalse(crossings.met(ROWS[0], math.inf))

    def test_limit_text(self):
        self.assertEqual(crossings.limit_text(ROWS[0]), "45 to 55 %")
        self.assertEqual(crossings.limit_text(ROWS[1]), "≤ 100 ps")
        self.assertEqual(crossings.limit_text(ROWS[3]), "≥ 1250 MHz")
        self.assertEqual(crossings.limit_text({"name": "shown", "figure": "refrx.duty_pct", "stretch": True}),
                         "printed only")
        with self.assertRaises(crossings.CrossingError):
            crossings.limit_text({"name": "bare", "figure": "refrx.duty_pct"})

    def test_corner_rows_follow_the_process(self):
        table = spice.corners()
        slow, fast, typical = ROWS[3], ROWS[4], ROWS[5]
        for name in ("ss_cold", "ss_low_rc"):
            self.assertEqual((crossings.applies(slow, name, table), crossings.applies(fast, name, table)),
                             (True, False))
        for name in ("ff_hot", "ff_hot_low", "ff_high_rc"):
            self.assertEqual((crossings.applies(slow, name, table), crossings.applies(fast, name, table)),
                             (False, True))
        self.assertFalse(crossings.applies(typical, "ss_cold", table))
        self.assertTrue(crossings.applies(ROWS[0], "ff_hot", table))
        with self.assertRaises(KeyError):
            crossings.applies({**slow, "corners": ["nokit"]}, "ss_cold", table)

    def test_rows_at_points(self):
        table = spice.corners()
        cold = {**ROWS[3], "at": {"temp": [-40]}}
        self.assertTrue(crossings.applies(cold, "ss_cold", table))
        self.assertFalse(crossings.applies(cold, "ss_low_rc", table))
        self.assertFalse(crossings.applies(cold, "ff_high_rc", table))
        supply = {**ROWS[0], "at": {"vdd": 1.71, "temp": [-40, 125]}}
        self.assertEqual([name for name in spice.CROSSINGS if crossings.applies(supply, name, table)],
                         ["ss_cold", "ff_hot_low", "ss_low_rc"])
        self.assertFalse(crossings.applies({**ROWS[0], "at": {"cload": ["1p"]}}, "ff_hot", table))


class Entries(unittest.TestCase):
    table = spice.corners()

    def judged(self, block, crossing, run, dco=None):
        return {entry["row"]: entry for entry in
                crossings.entries(block, crossing, run, ROWS, self.table, dco)}

    def test_values_against_rows(self):
        found = self.judged("refrx", "ss_cold", result({"duty_pct": 50.0, "edge_ps": 200.0}))
        self.assertTrue(found["refrx_duty"]["met"])
        self.assertFalse(found["refrx_edge"]["met"])
        self.assertEqual(found["refrx_edge"]["value"], "200")

    def test_failed_run_fails_every_row(self):
        found = self.judged("refrx", "ff_hot", result({"duty_pct": 50.0, "edge_ps": 50.0}, status=1))
        self.assertEqual({entry["met"] for entry in found.values()}, {False})
        self.assertEqual(found["refrx_duty"]["value"], "50, run failed")
        found = self.judged("refrx", "ff_hot", result({"duty_pct": 50.0}, status=1))
        self.assertEqual((found["refrx_edge"]["value"], found["refrx_edge"]["met"]), ("failed (exit 1)", False))

    def test_missing_run_and_missing_figure_fail(self):
        found = self.judged("refrx", "ff_hot", None)
        self.assertEqual({entry["value"] for entry in found.values()}, {"not run"})
        self.assertFalse(any(entry["met"] for entry in found.values()))
        found = self.judged("refrx", "ff_hot", result({"duty_pct": 50.0}))
        self.assertEqual((found["refrx_edge"]["value"], found["refrx_edge"]["met"]), ("not printed", False))

    def test_divider_against_the_dco_top_band(self):
        run = result({"count_errors": 0, "f_max_ok_mhz": 2000.0})
        found = self.judged("divider", "ff_hot", run, result({"f_high_mhz": 2300.0}))
        self.assertEqual(set(found), {"divider_count", "divider_top_fast", "divider_top_dco"})
        self.assertTrue(found["divider_top_fast"]["met"])
        self.assertFalse(found["divider_top_dco"]["met"])
        found = self.judged("divider", "ss_cold", run, result({"f_high_mhz": 1100.0}))
        self.assertEqual(set(found), {"divider_count", "divider_top_slow", "divider_top_dco"})
        self.assertTrue(found["divider_top_dco"]["met"])
        found = self.judged("divider", "ss_cold", run, result({"f_high_mhz": 1100.0}, status=1))
        self.assertNotIn("divider_top_dco", found)

    def test_summary_cells(self):
        found = crossings.entries("refrx", "ff_hot", result({"duty_pct": 50.0, "edge_ps": 80.0}), ROWS, self.table)
        self.assertEqual(crossings.summary("refrx", "ff_hot", result({}), found), "2 of 2")
        self.assertEqual(crossings.summary("refrx", "ff_hot", result({}, status=1), found), "**failed**")
        self.assertEqual(crossings.summary("refrx", "ff_hot", None, found), "not run")
        found[0]["met"] = False
        self.assertEqual(crossings.summary("refrx", "ff_hot", result({}), found), "**1 of 2**")

    def test_bench_without_rows_fails(self):
        with self.assertRaises(crossings.CrossingError):
            crossings.entries("bias", "ss_cold", result({}), ROWS, self.table)

    def test_report_counts_binding_entries_only(self):
        results = {("refrx", "ss_cold"): result({"duty_pct": 50.0, "edge_ps": 80.0, "spur_dbc": -30.0}),
                   ("refrx", "ff_hot"): result({"duty_pct": 60.0, "edge_ps": 80.0, "spur_dbc": -50.0}, status=0)}
        text, missed = crossings.report(results, ROWS, self.table, ["ss_cold", "ff_hot"], ["refrx"])
        self.assertEqual([(entry["crossing"], entry["row"]) for entry in missed], [("ff_hot", "refrx_duty")])
        self.assertIn("| Block | Crossing | Figure | Value | Limit | Met |", text)
        self.assertIn("3 of 4 binding entries are met.", text)
        self.assertIn("| refrx | 2 of 2 | **1 of 2** |", text)
        self.assertIn("stretch, no", text)
        self.assertIn("Generated by bench/crossings.py", text)


class Inputs(unittest.TestCase):
    def test_project_rows_are_read_with_the_limits(self):
        names = {row["name"] for row in crossings.rows()}
        self.assertTrue({"refrx_duty", "range_low", "static_error", "divider_count"} <= names)

    def test_garbled_configuration_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "broken.toml"
            path.write_text("[[spec]\nname = 'x'\n")
            with self.assertRaises(tomllib.TOMLDecodeError):
                crossings.rows(path)
            path.write_text("[[spec]]\nname = 'x'\nfigure = 'duty_pct'\nmax = 1\n")
            with self.assertRaises(crossings.CrossingError):
                crossings.rows(path)

    def test_stored_run_without_status_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (pathlib.Path(folder) / "ss_cold").mkdir()
            path = pathlib.Path(folder) / "ss_cold" / "refrx.json"
            path.write_text(json.dumps({"figures": {}, "started": "x", "seconds": 1}))
            with self.assertRaises(crossings.CrossingError):
                crossings.stored("refrx", "ss_cold", folder)
            self.assertIsNone(crossings.stored("clkdrv", "ss_cold", folder))


if __name__ == "__main__":
    unittest.main()
