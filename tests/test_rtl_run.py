import os
import tempfile
import unittest
from unittest import mock

from bench.rtl import netlist
from bench.rtl import run

GOOD = """checks = 40224
failures = 3
unknown_outputs = 0
loop_logic_tb.sv:596: $finish called at 578320000 (1ps)
"""


class SummaryTest(unittest.TestCase):
    def test_counts(self):
        self.assertEqual(run.summary(GOOD), {"checks": 40224, "failures": 3, "unknown_outputs": 0})

    def test_failure_count_is_not_unknown_count(self):
        counts = run.summary(GOOD.replace("failures = 3", "failures = 0").replace("unknown_outputs = 0",
                                                                                  "unknown_outputs = 7"))
        self.assertEqual((counts["failures"], counts["unknown_outputs"]), (0, 7))

    def test_missing_line_fails(self):
        with self.assertRaises(run.BenchError):
            run.summary(GOOD.replace("unknown_outputs = 0\n", ""))

    def test_garbled_line_fails(self):
        with self.assertRaises(run.BenchError):
            run.summary(GOOD.replace("failures = 3", "failures = three"))

    def test_repeated_line_fails(self):
        with self.assertRaises(run.BenchError):
            run.summary(GOOD + "failures = 0\n")

    def test_unfinished_run_fails(self):
        with self.assertRaises(run.BenchError):
            run.summary(GOOD.replace("$finish called", "stopped"))

    def test_empty_output_fails(self):
        with self.assertRaises(run.BenchError):
            run.summary("")


RESULTS = '{"lock_cycle_tt_n16": 677, "checks": 1200, "failures": 2, "unknown_outputs": 0}'
XML = '<testsuites><testsuite><testcase name="logic_bench" /></testsuite></testsuites>'


class ResultsTest(unittest.TestCase):
    def test_figures(self):
        figures = run.results(RESULTS, XML)
        self.assertEqual((figures["failures"], figures["unknown_outputs"], figures["lock_cycle_tt_n16"]), (2, 0, 677))

    def test_unknown_count_is_not_failure_count(self):
        figures = run.results(RESULTS.replace('"failures": 2', '"failures": 0').replace('"unknown_outputs": 0',
                                                                                          '"unknown_outputs": 5'), XML)
        self.assertEqual((figures["failures"], figures["unknown_outputs"]), (0, 5))

    def test_missing_count_fails(self):
        with self.assertRaises(run.BenchError):
            run.results(RESULTS.replace('"failures": 2, ', ''), XML)

    def test_garbled_results_fail(self):
        with self.assertRaises(run.BenchError):
            run.results(RESULTS[:-5], XML)

    def test_count_as_text_fails(self):
        with self.assertRaises(run.BenchError):
            run.results(RESULTS.replace('"failures": 2', '"failures": "2"'), XML)

    def test_no_checks_fails(self):
        with self.assertRaises(run.BenchError):
            run.results(RESULTS.replace('"checks": 1200', '"checks": 0'), XML)

    def test_test_that_raised_fails(self):
        with self.assertRaises(run.BenchError):
            run.results(RESULTS, XML.replace("/>", '><error message="ValueError" /></testcase>'))

    def test_no_test_run_fails(self):
        with self.assertRaises(run.BenchError):
            run.results(RESULTS, "<testsuites />")


class KitTest(unittest.TestCase):
    def test_no_kit_root_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        with mock.patch.dict(os.environ, environment, clear=True):
            with self.assertRaises(run.BenchError):
                run.kit_models()
            with self.assertRaises(netlist.NetlistError):
                netlist.kit_liberty()

    def test_kit_without_models_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"PDK_ROOT": folder}):
            with self.assertRaises(run.BenchError):
                run.kit_models()
            with self.assertRaises(netlist.NetlistError):
                netlist.kit_liberty()


if __name__ == "__main__":
    unittest.main()
