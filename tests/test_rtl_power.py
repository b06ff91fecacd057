import unittest

from bench.rtl import power

REPORT = """Annotated 17717 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.071872e-03 5.710286e-05 6.159479e-09 1.128981e-03  74.8%
Combinational        1.905232e-04 1.907516e-04 1.014687e-08 3.812849e-04  25.2%
Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.262393e-03 2.478544e-04 1.630639e-08 1.510264e-03 100.0%
                            83.6%        16.4%         0.0%
"""


class TotalPowerTest(unittest.TestCase):
    def test_total(self):
        self.assertAlmostEqual(power.total_power(REPORT), 1.510264e-3, places=9)

    def test_total_not_a_group(self):
        self.assertNotAlmostEqual(power.total_power(REPORT), 1.128981e-3, places=6)

    def test_missing_total_fails(self):
        text = "\n".join(line for line in REPORT.splitlines() if not line.startswith("Total"))
        with self.assertRaises(power.PowerError):
            power.total_power(text)

    def test_repeated_total_fails(self):
        with self.assertRaises(power.PowerError):
            power.total_power(REPORT + REPORT)

    def test_garbled_total_fails(self):
        with self.assertRaises(power.PowerError):
            power.total_power(REPORT.replace("1.510264e-03", "1.51O264e-03"))

    def test_total_that_does_not_add_up_fails(self):
        with self.assertRaises(power.PowerError):
            power.total_power(REPORT.replace("1.510264e-03", "3.020528e-03"))

    def test_empty_report_fails(self):
        with self.assertRaises(power.PowerError):
            power.total_power("")


class ChargeTest(unittest.TestCase):
    def test_known_answer(self):
        # 1.8 mW from 1.8 V is 1 mA, 20 pC in a 20 ns cycle
        self.assertAlmostEqual(power.charge_per_cycle(1.8e-3, 1.8, 20e-9), 20e-12, places=18)

    def test_scales_with_power_not_inverse(self):
        self.assertAlmostEqual(power.charge_per_cycle(3.6e-3, 1.8, 20e-9) / power.charge_per_cycle(1.8e-3, 1.8, 20e-9),
                               2.0)

    def test_zero_power_fails(self):
        with self.assertRaises(power.PowerError):
            power.charge_per_cycle(0.0)


class AreaTest(unittest.TestCase):
    def test_area(self):
        self.assertEqual(power.area("   Chip area for module '\\ligclk_logic': 40653.990400\n"), 40653.9904)

    def test_missing_area_fails(self):
        with self.assertRaises(power.PowerError):
            power.area("Number of cells: 4929\n")


if __name__ == "__main__":
    unittest.main()
