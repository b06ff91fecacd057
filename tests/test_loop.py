import pathlib
import tempfile
import unittest

from bench import loop

CORNER = {"name": "tt", "vdd": 1.8}
PRESETS = {"band": 5, "fit": None, "divider_delay": 400e-12}


class DeckOptions(unittest.TestCase):
    def deck(self, kind, behavioural=()):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = pathlib.Path(folder.name)
        cells = path / "cells.spice"
        cells.write_text("")
        return loop.deck(kind, CORNER, path / "header.spice", cells, PRESETS, [], ["v(fb)"], 1e-6, 400e-12,
                         behavioural)

    def control(self, text):
        return text[text.index(".control"):text.index(".endc")].splitlines()

    def test_xspice_decks_take_the_default_trtol_back(self):
        for kind in ("settling", "slice"):
            with self.subTest(kind):
                lines = self.control(self.deck(kind))
                self.assertIn(f"set xtrtol={loop.TRTOL:g}", lines)
                self.assertLess(lines.index(f"set xtrtol={loop.TRTOL:g}"),
                                next(index for index, line in enumerate(lines) if line.startswith("tran")))

    def test_detector_stand_ins_keep_trtol_one(self):
        self.assertFalse(any("xtrtol" in line for line in self.control(self.deck("settling", ["gm", "integ"]))))
        self.assertTrue(any("xtrtol" in line for line in self.control(self.deck("settling", ["bias"]))))

    def test_ring_deck_keeps_its_own_trtol(self):
        self.assertFalse(any("xtrtol" in line for line in self.control(self.deck("dco"))))

    def test_bypass_in_the_settling_run_alone(self):
        for kind, expected in (("settling", loop.BYPASS), ("slice", False), ("dco", False)):
            with self.subTest(kind):
                options = [line for line in self.deck(kind).splitlines() if line.startswith(".options")]
                self.assertEqual(len(options), 1)
                self.assertEqual("bypass=1" in options[0], expected)


if __name__ == "__main__":
    unittest.main()
