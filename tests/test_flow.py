import pathlib
import tempfile
import unittest

from flow import report

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


class WorstSlackTest(unittest.TestCase):
    def test_negative_setup_is_worst(self):
        self.assertAlmostEqual(report.worst_slack(case("slow_session.txt")), -0.1234, places=6)

    def test_hold_worst_when_lower(self):
        self.assertAlmostEqual(report.worst_slack(case("fast_session.txt")), 0.0871, places=6)

    def test_worst_in_both_orders(self):
        lines = ["worst slack max 0.3000", "worst slack min 0.2000"]
        self.assertAlmostEqual(report.worst_slack("\n".join(lines)), 0.2)
        self.assertAlmostEqual(report.worst_slack("\n".join(reversed(lines))), 0.2)
        lines = ["worst slack max 0.2000", "worst slack min 0.3000"]
        self.assertAlmostEqual(report.worst_slack("\n".join(lines)), 0.2)
        self.assertAlmostEqual(report.worst_slack("\n".join(reversed(lines))), 0.2)

    def test_sign_is_kept(self):
        self.assertAlmostEqual(report.worst_slack("worst slack max 1.5\nworst slack min -0.25\n"), -0.25)

    def test_missing_hold_fails(self):
        text = "\n".join(line for line in case("slow_session.txt").splitlines() if not line.startswith("worst slack min"))
        with self.assertRaises(report.ReportError):
            report.worst_slack(text)

    def test_missing_setup_fails(self):
        text = "\n".join(line for line in case("slow_session.txt").splitlines() if not line.startswith("worst slack max"))
        with self.assertRaises(report.ReportError):
            report.worst_slack(text)

    def test_repeated_line_fails(self):
        with self.assertRaises(report.ReportError):
            report.worst_slack(case("slow_session.txt") + "worst slack max 2.0\n")

    def test_garbled_slack_fails(self):
        with self.assertRaises(report.ReportError):
            report.worst_slack(case("slow_session.txt").replace("-0.1234", "-0.12E4x"))

    def test_unconstrained_slack_fails(self):
        with self.assertRaises(report.ReportError):
            report.worst_slack("worst slack max INF\nworst slack min 0.1\n")

    def test_empty_report_fails(self):
        with self.assertRaises(report.ReportError):
            report.worst_slack("")


class SessionTest(unittest.TestCase):
    def test_annotated(self):
        self.assertEqual(report.unannotated(case("slow_session.txt")), 0)

    def test_loaded_count_not_stock_count(self):
        text = case("slow_session.txt").replace("loaded_unannotated_drivers = 0", "loaded_unannotated_drivers = 3")
        self.assertEqual(report.unannotated(text), 3)

    def test_missing_annotation_fails(self):
        text = "\n".join(line for line in case("slow_session.txt").splitlines() if "loaded_unannotated" not in line)
        with self.assertRaises(report.ReportError):
            report.unannotated(text)

    def test_session_end(self):
        report.ended(case("slow_session.txt"))

    def test_cut_session_fails(self):
        with self.assertRaises(report.ReportError):
            report.ended(case("slow_session.txt").replace(report.END, ""))


class ViolationsTest(unittest.TestCase):
    def test_route_violations(self):
        self.assertEqual(report.route_violations(case("route_drc.rpt"), case("route_log.txt")), 2)

    def test_antenna_violations(self):
        self.assertEqual(report.antenna_violations(case("slow_session.txt")), 1)

    def test_sum(self):
        total = (report.route_violations(case("route_drc.rpt"), case("route_log.txt"))
                 + report.antenna_violations(case("slow_session.txt")))
        self.assertEqual(total, 3)

    def test_clean_route(self):
        log = case("route_log.txt").replace("Number of violations = 2.", "Number of violations = 0.")
        self.assertEqual(report.route_violations("", log), 0)

    def test_log_and_report_disagree_fails(self):
        with self.assertRaises(report.ReportError):
            report.route_violations("", case("route_log.txt"))

    def test_first_iteration_not_read(self):
        log = case("route_log.txt").replace("Number of violations = 2.", "Number of violations = 412.")
        with self.assertRaises(report.ReportError):
            report.route_violations(case("route_drc.rpt"), log)

    def test_missing_route_count_fails(self):
        log = "\n".join(line for line in case("route_log.txt").splitlines() if "Number of violations" not in line)
        with self.assertRaises(report.ReportError):
            report.route_violations(case("route_drc.rpt"), log)

    def test_unparsed_drc_line_fails(self):
        with self.assertRaises(report.ReportError):
            report.route_violations(case("route_drc.rpt") + "total 2\n", case("route_log.txt"))

    def test_entry_without_box_fails(self):
        text = "\n".join(line for line in case("route_drc.rpt").splitlines() if "met2" not in line)
        with self.assertRaises(report.ReportError):
            report.route_violations(text, case("route_log.txt"))

    def test_missing_antenna_fails(self):
        text = "\n".join(line for line in case("slow_session.txt").splitlines() if "net violations" not in line)
        with self.assertRaises(report.ReportError):
            report.antenna_violations(text)

    def test_garbled_antenna_fails(self):
        with self.assertRaises(report.ReportError):
            report.antenna_violations(case("slow_session.txt").replace("Found 1 net", "Found one net"))


class LimitsTest(unittest.TestCase):
    def test_clean(self):
        self.assertEqual(report.limits(case("clean_session.txt")),
                         {"max_slew_violations": 0, "max_capacitance_violations": 0, "unconstrained_endpoints": 0})

    def test_each_kind_read_apart(self):
        self.assertEqual(report.limits(case("slow_session.txt")),
                         {"max_slew_violations": 1, "max_capacitance_violations": 2, "unconstrained_endpoints": 4})

    def test_missing_line_fails(self):
        for name in report.LIMITS:
            text = "\n".join(line for line in case("slow_session.txt").splitlines() if not line.startswith(name))
            with self.subTest(name=name), self.assertRaises(report.ReportError):
                report.limits(text)

    def test_repeated_line_fails(self):
        with self.assertRaises(report.ReportError):
            report.limits(case("slow_session.txt") + "max_slew_violations = 0\n")

    def test_garbled_count_fails(self):
        for value in ("1x", "-1", "1.5", "one", ""):
            text = case("slow_session.txt").replace("max_slew_violations = 1", f"max_slew_violations = {value}")
            with self.subTest(value=value), self.assertRaises(report.ReportError):
                report.limits(text)
        with self.assertRaises(report.ReportError):
            report.limits(case("slow_session.txt").replace("unconstrained_endpoints = 4", "unconstrained_endpoints = -4"))


class RouterAntennaTest(unittest.TestCase):
    def test_clean(self):
        self.assertEqual(report.router_antennas(case("route_log_clean.txt")), 0)

    def test_violation(self):
        self.assertEqual(report.router_antennas(case("route_log.txt")), 1)

    def test_last_check_is_read(self):
        log = case("route_log.txt").replace("Found 1 net", "Found 3 net") + "[INFO ANT-0002] Found 0 net violations.\n"
        self.assertEqual(report.router_antennas(log), 0)
        log = case("route_log_clean.txt") + "[INFO ANT-0002] Found 2 net violations.\n"
        self.assertEqual(report.router_antennas(log), 2)

    def test_missing_check_fails(self):
        log = "\n".join(line for line in case("route_log_clean.txt").splitlines() if "ANT-" not in line)
        with self.assertRaises(report.ReportError):
            report.router_antennas(log)

    def test_garbled_check_fails(self):
        with self.assertRaises(report.ReportError):
            report.router_antennas(case("route_log_clean.txt").replace("Found 0 net", "Found none net"))


class ViolationKindsTest(unittest.TestCase):
    def test_clean(self):
        kinds = report.violations(report.route_violations("", case("route_log_clean.txt")),
                                  report.router_antennas(case("route_log_clean.txt")),
                                  report.antenna_violations(case("clean_session.txt")),
                                  [case("clean_session.txt"), case("clean_session.txt")])
        self.assertEqual(sum(kinds.values()), 0)

    def test_each_kind(self):
        kinds = report.violations(report.route_violations(case("route_drc.rpt"), case("route_log.txt")),
                                  report.router_antennas(case("route_log.txt")),
                                  report.antenna_violations(case("slow_session.txt")),
                                  [case("slow_session.txt"), case("fast_session.txt")])
        self.assertEqual(kinds, {"drc_violations": 2, "antenna_violations": 1, "max_slew_violations": 1,
                                 "max_capacitance_violations": 2, "unconstrained_endpoints": 8})
        self.assertEqual(sum(kinds.values()), 14)

    def test_corners_add_in_either_order(self):
        one = report.violations(0, 0, 0, [case("slow_session.txt"), case("clean_session.txt")])
        other = report.violations(0, 0, 0, [case("clean_session.txt"), case("slow_session.txt")])
        self.assertEqual(one, other)
        self.assertEqual(one["max_capacitance_violations"], 2)

    def test_router_and_final_antennas_disagree_fail(self):
        with self.assertRaises(report.ReportError):
            report.violations(0, 1, 0, [case("clean_session.txt")])
        with self.assertRaises(report.ReportError):
            report.violations(0, 0, 1, [case("clean_session.txt")])

    def test_garbled_session_fails(self):
        text = case("fast_session.txt").replace("max_capacitance_violations = 0", "max_capacitance_violations =")
        with self.assertRaises(report.ReportError):
            report.violations(0, 0, 0, [case("clean_session.txt"), text])

    def test_no_session_fails(self):
        with self.assertRaises(report.ReportError):
            report.violations(0, 0, 0, [])


class MakeTimeTest(unittest.TestCase):
    def test_known_time(self):
        wall, cpu = report.make_time(case("make_time.txt"))
        self.assertAlmostEqual(wall, 754.21)
        self.assertAlmostEqual(cpu, 1330.0)

    def test_missing_line_fails(self):
        for name in report.MAKE_TIME:
            text = "\n".join(line for line in case("make_time.txt").splitlines() if not line.startswith(name))
            with self.subTest(name=name), self.assertRaises(report.ReportError):
                report.make_time(text)

    def test_failed_command_line_fails(self):
        with self.assertRaises(report.ReportError):
            report.make_time("Command exited with non-zero status 2\n" + case("make_time.txt"))

    def test_garbled_fails(self):
        for text in (case("make_time.txt").replace("754.21", "12:34.21"), case("make_time.txt").replace("754.21", "0"),
                     case("make_time.txt") + "wall_s = 1\n", ""):
            with self.subTest(text=text), self.assertRaises(report.ReportError):
                report.make_time(text)


class AreaTest(unittest.TestCase):
    def test_areas(self):
        found = report.areas(case("slow_session.txt"))
        self.assertEqual(found, {"logic": 41234.5, "core": 110973.9, "die": 117590.7})

    def test_missing_area_fails(self):
        text = "\n".join(line for line in case("slow_session.txt").splitlines() if not line.startswith("core_area"))
        with self.assertRaises(report.ReportError):
            report.areas(text)

    def test_swapped_areas_fail(self):
        text = case("slow_session.txt").replace("logic_area_um2 = 41234.5", "logic_area_um2 = 141234.5")
        with self.assertRaises(report.ReportError):
            report.areas(text)


class MeasureTest(unittest.TestCase):
    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(report.ReportError):
                report.measure(folder)


class RoutedRecordTest(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = pathlib.Path(folder) / "routed.txt"
        path.write_text(text)
        return path

    def test_known_record(self):
        figures = report.read_record(CASES / "routed.txt")
        self.assertEqual(figures, {"logic_power_mw": 3.5, "area_um2": 56000.0})

    def test_written_record_reads_back(self):
        path = self.write(report.record_text({"logic_power_mw": 3.527, "area_um2": 55988.7, "violations": 0}))
        self.assertEqual(report.read_record(path), {"logic_power_mw": 3.527, "area_um2": 55988.7})

    def test_change_sign_and_size(self):
        self.assertAlmostEqual(report.change_pct(2.0, 2.2), 10.0)
        self.assertAlmostEqual(report.change_pct(2.2, 2.0), -9.091)
        self.assertAlmostEqual(report.change_pct(3.5, 7.0), 100.0)

    def test_missing_record_fails(self):
        with self.assertRaises(report.ReportError):
            report.read_record(pathlib.Path(tempfile.mkdtemp()) / "routed.txt")

    def test_missing_figure_fails(self):
        with self.assertRaises(report.ReportError):
            report.read_record(self.write("logic_power_mw = 3.5\n"))

    def test_garbled_lines_fail(self):
        for text in ("logic_power_mw = 3.5\narea_um2 = big\n", "logic_power_mw = 3.5\narea_um2 56000\n",
                     "logic_power_mw = 3.5\nlogic_power_mw = 3.6\narea_um2 = 1\n",
                     "logic_power_mw = 0\narea_um2 = 1\n", "logic_power_mw = nan\narea_um2 = 1\n"):
            with self.subTest(text=text), self.assertRaises(report.ReportError):
                report.read_record(self.write(text))


if __name__ == "__main__":
    unittest.main()
