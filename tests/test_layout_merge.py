import importlib.util
import pathlib
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("layout_merge", ROOT / "layout" / "merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def cell(*lines):
    return "\n".join(["* mirror, extracted by Magic", ".subckt mirror a b vdd vss", *lines, ".ends"]) + "\n"


def devices(text):
    found = []
    for line in text.splitlines():
        parsed = merge.transistor(line)
        if parsed is not None:
            nets, model, parameters = parsed
            found.append((nets, model, parameters))
    return found


def count(parameters):
    return int(parameters.get("m", "1"))


class Merge(unittest.TestCase):
    def test_parallel_units_become_one_device(self):
        text = merge.merged(cell(f"X0 a a vss vss {NFET} ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1",
                                 f"X1 a a vss vss {NFET} ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1",
                                 f"X2 a a vss vss {NFET} ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1"))
        found = devices(text)
        self.assertEqual(len(found), 1)
        nets, model, parameters = found[0]
        self.assertEqual((nets, model), (["a", "a", "vss", "vss"], NFET))
        self.assertEqual(count(parameters), 3)
        self.assertEqual(parameters["mult"], "3")
        self.assertAlmostEqual(parameters["as"] * 3, 0.58 + 0.29 + 0.29)
        self.assertAlmostEqual(parameters["ad"] * 3, 0.87)

    def test_unit_drawn_the_other_way_round_joins_with_its_junctions_exchanged(self):
        text = merge.merged(cell(f"X0 a b vss vss {NFET} ad=0.1 pd=1 as=0.5 ps=3 w=2 l=1",
                                 f"X1 vss b a vss {NFET} ad=0.5 pd=3 as=0.1 ps=1 w=2 l=1"))
        found = devices(text)
        self.assertEqual(len(found), 1)
        nets, _, parameters = found[0]
        self.assertEqual(count(parameters), 2)
        drain_area = parameters["ad"] if nets[0] == "a" else parameters["as"]
        source_area = parameters["as"] if nets[0] == "a" else parameters["ad"]
        self.assertAlmostEqual(drain_area, 0.1)
        self.assertAlmostEqual(source_area, 0.5)

    def test_other_sizes_and_nets_stay_apart(self):
        text = merge.merged(cell(f"X0 a b vss vss {NFET} ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1",
                                 f"X1 a b vss vss {NFET} ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=1",
                                 f"X2 a a vss vss {NFET} ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1",
                                 f"X3 a b vdd vdd {PFET} ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1"))
        found = devices(text)
        self.assertEqual(len(found), 4)
        self.assertTrue(all(count(parameters) == 1 for _, _, parameters in found))

    def test_shorted_dummy_is_dropped_and_a_tied_device_kept(self):
        text = merge.merged(cell(f"X0 vdd vdd vdd vdd {PFET} ad=0.58 pd=4.29 as=66.1 ps=489 w=4 l=1",
                                 f"X1 vss vss vss b {NFET} ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1"))
        found = devices(text)
        self.assertEqual(len(found), 1)
        self.assertEqual(found[0][0], ["vss", "vss", "vss", "b"])

    def test_other_elements_are_kept_as_they_are(self):
        resistor = "X5 a net_1 vss sky130_fd_pr__res_high_po_0p35 l=13.5"
        capacitor = "X6 b vss sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03"
        coupling = "Cw0 a b 1.2e-15"
        text = merge.merged(cell(resistor, capacitor, coupling))
        for line in (resistor, capacitor, coupling):
            self.assertIn(line, text.splitlines())

    def test_continuation_lines_are_joined(self):
        text = merge.merged(cell(f"X0 a a vss vss {NFET} ad=0.29 pd=2.29", "+ as=0.29 ps=2.29 w=2 l=1",
                                 f"X1 a a vss vss {NFET} ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1"))
        found = devices(text)
        self.assertEqual(len(found), 1)
        self.assertEqual(count(found[0][2]), 2)

    def test_continuation_before_any_element_fails(self):
        with self.assertRaises(merge.NetlistError):
            merge.merged("+ w=2 l=1\n" + cell())

    def test_devices_stay_inside_their_subcircuit(self):
        text = merge.merged(cell(f"X0 a a vss vss {NFET} ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1"))
        lines = text.splitlines()
        self.assertLess(next(i for i, line in enumerate(lines) if line.startswith("Xm")),
                        lines.index(".ends"))

    def test_no_subcircuit_fails(self):
        with self.assertRaises(merge.NetlistError):
            merge.merged(f"X0 a a vss vss {NFET} w=2 l=1\n")

    def test_device_after_the_last_ends_fails(self):
        with self.assertRaises(merge.NetlistError):
            merge.merged(cell() + f"X0 a a vss vss {NFET} w=2 l=1\n")

    def test_three_terminal_transistor_fails(self):
        with self.assertRaises(merge.NetlistError):
            merge.merged(cell(f"X0 a a vss {NFET} w=2 l=1"))

    def test_garbled_parameter_fails(self):
        with self.assertRaises(merge.NetlistError):
            merge.merged(cell(f"X0 a a vss vss {NFET} w=2 l"))
        with self.assertRaises(merge.NetlistError):
            merge.merged(cell(f"X0 a a vss vss {NFET} ad=big w=2 l=1"))

    def test_multiplied_device_fails(self):
        with self.assertRaises(merge.NetlistError):
            merge.merged(cell(f"X0 a a vss vss {NFET} w=2 l=1 m=2"))


if __name__ == "__main__":
    unittest.main()
