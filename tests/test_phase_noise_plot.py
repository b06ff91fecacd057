import importlib.util
import pathlib
import tempfile
import unittest

from model import noise
from model import params as parameters

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("phase_noise", ROOT / "doc/plots/phase_noise.py")
plot = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot)

COMMIT = "0123456789abcdef0123456789abcdef01234567"


def measured(corner, bias_psd):
    params = dict(parameters.typical(), corner=corner)
    params["noise"] = [dict(entry, psd=bias_psd) if entry["source"] == "bias" else entry for entry in params["noise"]]
    params["run"] = {"bench": "model", "corner": corner, "commit": COMMIT, "time_utc": "2026-01-01 00:00"}
    return params


class Record(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)

    def runs(self, *sets):
        folders = []
        for params in sets:
            folder = self.folder / params["corner"]
            folder.mkdir()
            parameters.save(params, folder / "params.json")
            folders.append(str(folder))
        return folders

    def test_the_worst_run_in_either_order(self):
        quiet, loud = measured("slow", 1e-16), measured("fast", 1e-13)
        for order in ((quiet, loud), (loud, quiet)):
            for folder in self.folder.iterdir():
                (folder / "params.json").unlink()
                folder.rmdir()
            made = plot.record(self.runs(*order), "make phase-noise-plot")
            self.assertEqual(made["corner"], "fast")
            self.assertEqual(list(made)[0], "generated_by")
            self.assertEqual(made["generated_by"]["command"], "make phase-noise-plot")
            self.assertTrue(made["generated_by"]["from"].endswith("fast/params.json"))
            self.assertEqual(len(made["generated_by"]["compared"]), 2)
            self.assertEqual(made["noise"], loud["noise"])

    def test_a_run_without_its_commit_fails(self):
        for run in (None, {"bench": "model", "corner": "tt", "commit": "unknown", "time_utc": "x"},
                    {"bench": "model", "corner": "slow", "commit": COMMIT, "time_utc": "x"}):
            params = measured("tt", 1e-16)
            if run is None:
                del params["run"]
            else:
                params["run"] = run
            with self.assertRaises(plot.RecordError):
                plot.run_of(params, "test")

    def test_a_missing_run_fails(self):
        with self.assertRaises(plot.RecordError):
            plot.record([str(self.folder / "none")], "make phase-noise-plot")
        with self.assertRaises(plot.RecordError):
            plot.record([], "make phase-noise-plot")

    def test_drawn_lines_hold_every_source(self):
        params = measured("tt", 1e-14)
        frequency, sources = noise.by_source(params)
        figures = noise.jitter(params)
        drawn = plot.lines(frequency, sources, figures, drawn=2)
        self.assertEqual(len(drawn), 4)
        self.assertTrue(drawn[-1][0].startswith("total"))
        self.assertIn(f"{len(sources) - 2} others", drawn[2][0])

    def test_a_small_png(self):
        path = self.folder / "plot.png"
        plot.draw(measured("tt", 1e-14), path)
        self.assertLess(path.stat().st_size, 40000)
        self.assertEqual(path.read_bytes()[:4], b"\x89PNG")


class Committed(unittest.TestCase):
    def test_the_record_names_its_run_and_generator(self):
        params = plot.load_record(plot.RECORD)
        self.assertIn("make phase-noise-plot", params["generated_by"]["command"])
        self.assertTrue(params["generated_by"]["from"].endswith("params.json"))
        self.assertNotIn("+changes", params["run"]["commit"])
        sources = {entry["source"] for entry in params["noise"]}
        self.assertTrue({"bias", "dac_reference", "mirror_ndiode", "ring_nstarve"} <= sources)

    def test_a_record_without_its_generator_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "record.json"
            parameters.save(measured("tt", 1e-16), path)
            with self.assertRaises(plot.RecordError):
                plot.load_record(path)
            path.write_text("{")
            with self.assertRaises(plot.RecordError):
                plot.load_record(path)


if __name__ == "__main__":
    unittest.main()
