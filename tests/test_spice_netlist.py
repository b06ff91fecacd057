import os
import pathlib
import tempfile
import unittest
from unittest import mock

from bench import spice


class Netlist(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        (self.folder / "drawn").mkdir()
        (self.folder / "drawn" / "gm.spice").write_text(".subckt gm a b\nXm0 a b 0 0 nfet\n.ends\n")
        (self.folder / "pfd.spice").write_text(".subckt pfd x y\n.ends\n")
        self.top = self.folder / "cells.spice"
        self.top.write_text(f'* cells\n.include "{self.folder / "drawn" / "gm.spice"}"\n.include pfd.spice\n'
                            ".subckt bias n p\n.ends\n")

    def test_continuations_are_joined(self):
        lines = spice.logical_lines("x1 a b\n+ w=2\n+ l=1\n* note\nc1 a 0 1f\n")
        self.assertEqual(lines, ["x1 a b w=2 l=1", "* note", "c1 a 0 1f"])

    def test_includes_are_written_out_whole(self):
        text = spice.included(self.top)
        self.assertIn(".subckt gm a b", text)
        self.assertIn("Xm0 a b 0 0 nfet", text)
        self.assertIn(".subckt pfd x y", text)
        self.assertIn(".subckt bias n p", text)
        self.assertNotIn(".include", text.lower())

    def test_signoff_netlist_with_includes(self):
        run = self.folder / "run"
        run.mkdir()
        with mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": str(self.top)}):
            path = spice.netlist(run, ["gm", "pfd", "bias"])
        self.assertEqual(path.parent, run)
        self.assertIn(".subckt gm a b", path.read_text())

    def test_missing_cell_fails(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": str(self.top)}):
            with self.assertRaises(spice.SimulationError):
                spice.netlist(self.folder, ["gm", "comp"])

    def test_missing_include_fails(self):
        self.top.write_text(".include nothere.spice\n.subckt gm a b\n.ends\n")
        with self.assertRaises(spice.SimulationError):
            spice.included(self.top)

    def test_include_without_a_file_fails(self):
        self.top.write_text(".include\n.subckt gm a b\n.ends\n")
        with self.assertRaises(spice.SimulationError):
            spice.included(self.top)

    def test_include_of_itself_fails(self):
        self.top.write_text(".include cells.spice\n")
        with self.assertRaises(spice.SimulationError):
            spice.included(self.top)


if __name__ == "__main__":
    unittest.main()
