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


if __name__ == "__main__":
    unittest.main()
