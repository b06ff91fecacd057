import json
import pathlib
import unittest

from bench.rtl import netlist

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "rtl"


def case(name):
    return (CASES / name).read_text()


def edited(name, change):
    design = json.loads(case(name))
    change(design["modules"]["small"])
    return json.dumps(design)


class UnregisteredTest(unittest.TestCase):
    def test_output_from_a_flop(self):
        self.assertEqual(netlist.unregistered(case("flop_output.json"), "small", ("flag",)), {"flag": 0})

    def test_output_from_a_gate(self):
        self.assertEqual(netlist.unregistered(case("gate_output.json"), "small", ("flag",)), {"flag": 1})

    def test_flop_behind_a_gate_is_not_direct(self):
        # the gate's input comes from a flop, which does not make the output registered
        counts = netlist.unregistered(case("gate_output.json"), "small", ("flag",))
        self.assertNotEqual(counts["flag"], 0)

    def test_bits_of_a_bus_counted_one_by_one(self):
        def widen(module):
            module["ports"]["flag"]["bits"] = [7, 6, "0"]
        counts = netlist.unregistered(edited("gate_output.json", widen), "small", ("flag",))
        self.assertEqual(counts, {"flag": 2})

    def test_undriven_output_is_not_registered(self):
        def cut(module):
            del module["cells"]["flag_reg"]
        self.assertEqual(netlist.unregistered(edited("flop_output.json", cut), "small", ("flag",)), {"flag": 1})

    def test_latch_is_not_a_flop(self):
        def latch(module):
            module["cells"]["flag_reg"]["type"] = "sky130_fd_sc_hd__dlxtp_1"
        self.assertEqual(netlist.unregistered(edited("flop_output.json", latch), "small", ("flag",)), {"flag": 1})

    def test_every_port_in_either_order(self):
        def second(module):
            module["ports"]["other"] = {"direction": "output", "bits": [6]}
        text = edited("flop_output.json", second)
        self.assertEqual(netlist.unregistered(text, "small", ("flag", "other")), {"flag": 0, "other": 1})
        self.assertEqual(netlist.unregistered(text, "small", ("other", "flag")), {"other": 1, "flag": 0})

    def test_missing_port_fails(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.unregistered(case("flop_output.json"), "small", ("lock",))

    def test_input_named_as_output_fails(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.unregistered(case("flop_output.json"), "small", ("a",))

    def test_missing_module_fails(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.unregistered(case("flop_output.json"), "ligclk_logic", ("flag",))

    def test_garbled_netlist_fails(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.unregistered(case("flop_output.json")[:-20], "small", ("flag",))

    def test_cell_without_directions_fails(self):
        def strip(module):
            del module["cells"]["decode"]["port_directions"]
        with self.assertRaises(netlist.NetlistError):
            netlist.unregistered(edited("flop_output.json", strip), "small", ("flag",))

    def test_two_drivers_fail(self):
        def short(module):
            module["cells"]["decode"]["connections"]["Y"] = [7]
        with self.assertRaises(netlist.NetlistError):
            netlist.unregistered(edited("flop_output.json", short), "small", ("flag",))


if __name__ == "__main__":
    unittest.main()
