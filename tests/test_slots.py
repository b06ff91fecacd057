import os
import subprocess
import sys
import tempfile
import threading
import time
import unittest

from bench import spice


class Slots(unittest.TestCase):
    def test_a_shared_folder_holds_the_second_run_until_the_first_ends(self):
        order = []
        with tempfile.TemporaryDirectory() as folder:
            first = spice.Slots(1, folder)
            second = spice.Slots(1, folder)

            def later():
                with second:
                    order.append("second")

            with first:
                worker = threading.Thread(target=later)
                worker.start()
                time.sleep(0.5)
                order.append("first done")
            worker.join(timeout=10)
        self.assertEqual(order, ["first done", "second"])

    def test_no_folder_bounds_only_this_process(self):
        slots = spice.Slots(2, "")
        self.assertIsNone(slots.folder)
        with slots:
            with slots:
                pass

    def test_without_a_count_one_slot_a_core_of_the_affinity(self):
        self.assertEqual(spice.Slots().count, len(os.sched_getaffinity(0)))
        self.assertEqual(spice.Slots(None, "").count, spice.cores())

    def test_cores_follow_a_narrowed_affinity(self):
        allowed = sorted(os.sched_getaffinity(0))
        script = "from bench import spice; print(spice.cores(), spice.Slots().count)"
        for pinned in ({allowed[0]}, set(allowed[:2])):
            result = subprocess.run([sys.executable, "-c", script], cwd=spice.ROOT, capture_output=True, text=True,
                                    preexec_fn=lambda: os.sched_setaffinity(0, pinned), check=True)
            self.assertEqual(result.stdout.split(), [str(len(pinned))] * 2)

    def test_an_explicit_count_stands(self):
        self.assertEqual(spice.Slots(3).count, 3)
        self.assertEqual(spice.Slots(0).count, 1)


if __name__ == "__main__":
    unittest.main()
