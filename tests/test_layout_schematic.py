import importlib.util
import pathlib
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("layout_schematic", ROOT / "layout" / "schematic.py")
schematic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(schematic)

CELL = """.subckt cell a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xc y vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cwy y vss 2f $ wire estimate, local
Cwa a vss 1f $ estimate, well
.ends cell
"""


class DrawnNetlist(unittest.TestCase):
    def test_estimates_go_and_devices_stay(self):
        lines = schematic.drawn_netlist(CELL).splitlines()
        self.assertEqual(lines, [".subckt cell a y vdd vss",
                                 "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
                                 "xc y vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
                                 ".ends cell"])

    def test_a_capacitor_not_marked_as_an_estimate_fails(self):
        with self.assertRaises(ValueError):
            schematic.drawn_netlist(CELL.replace("$ wire estimate, local", ""))

    def test_no_subcircuit_fails(self):
        with self.assertRaises(ValueError):
            schematic.drawn_netlist("xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n")

    def test_every_drawn_cell_reads(self):
        for cell in ("pfd", "gm", "integ", "fbdac", "comp", "retime"):
            text = schematic.drawn_netlist((ROOT / "analog" / f"{cell}.spice").read_text())
            self.assertIn(f".subckt {cell} ", text)
            self.assertNotIn("estimate", text)


if __name__ == "__main__":
    unittest.main()
