import unittest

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


if __name__ == "__main__":
    unittest.main()
