import pathlib
import shutil
import subprocess
import tempfile
import unittest

import numpy as np

from model import logic
from model import sequencer
from model import trim

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Drives rtl/loop_filter.sv and rtl/lock_detect.sv from a file of stimuli. Each line holds the code output
# just before an edge, the filter's code register after it, the integral, lock and lost.
DRIVER = """
`timescale 1ns / 1ps
module model_driver;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic keep, enable, preset, b;
    logic [10:0] preset_code;
    logic signed [9:0] offset;
    logic [7:0] kp, ki;
    logic [1:0] range_sel;
    logic [10:0] code, code_before;
    logic [16:0] integral;
    logic lock, lost;
    logic [47:0] stimulus [0:STEPS-1];

    loop_filter filter (.clk, .product_clk(clk), .rst_n, .enable, .preset, .preset_code, .b, .offset, .kp, .ki, .range_sel,
                        .code, .integral);
    lock_detect detect (.clk, .rst_n, .enable, .keep, .b, .offset, .lock, .lost);

    // two edges in reset load the filter's products from the first inputs
    initial begin
        $readmemh("stimulus.hex", stimulus);
        {keep, enable, preset, b, preset_code, offset, kp, ki, range_sel} = stimulus[0][42:0];
        #1 rst_n = 1'b0;
        repeat (2) begin
            #4 clk = 1'b1;
            #5 clk = 1'b0;
        end
        #1 rst_n = 1'b1;
        for (int i = 0; i < STEPS; i++) begin
            {keep, enable, preset, b, preset_code, offset, kp, ki, range_sel} = stimulus[i][42:0];
            #4 code_before = code;
            #1 clk = 1'b1;
            #1 $display("%0d %0d %0d %0d %0d", code_before, filter.code_held, integral, lock, lost);
            #4 clk = 1'b0;
        end
        $finish;
    end
endmodule
"""


def random_stimulus(steps, seed, extreme=False):
    """Random controls and bits; with extreme, densities near 0 or 1 and offsets over the registers' range."""
    generator = np.random.default_rng(seed)
    rows = []
    for step in range(steps):
        if step % 300 == 0:
            kp, ki = int(generator.integers(0, 256)), int(generator.integers(0, 256))
            range_sel = int(generator.integers(0, 4))
            if extreme:
                offset = int(generator.integers(-512, 512))
                density = float(generator.choice([generator.uniform(0.0, 0.1), generator.uniform(0.9, 1.0)]))
            else:
                offset = int(generator.integers(-256, 257))
                density = generator.uniform(0.2, 0.8)
        rows.append({
            "keep": int(generator.random() > 0.02),
            "enable": int(generator.random() > 0.05),
            "preset": int(generator.random() < 0.01),
            "b": int(generator.random() < density),
            "preset_code": int(generator.integers(0, 2048)),
            "offset": offset, "kp": kp, "ki": ki, "range_sel": range_sel,
        })
    return rows


def pack(row):
    value = row["keep"]
    for name, width in (("enable", 1), ("preset", 1), ("b", 1), ("preset_code", 11), ("offset", 10), ("kp", 8), ("ki", 8),
                        ("range_sel", 2)):
        value = (value << width) | (row[name] & ((1 << width) - 1))
    return f"{value:012x}"


def run_rtl(rows):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("Icarus Verilog is not installed")
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "driver.sv").write_text(DRIVER.replace("STEPS", str(len(rows))))
        (folder / "stimulus.hex").write_text("\n".join(pack(row) for row in rows) + "\n")
        compiled = subprocess.run(["iverilog", "-g2012", "-s", "model_driver", "-o", "driver.vvp", "driver.sv",
                                   str(ROOT / "rtl" / "loop_filter.sv"), str(ROOT / "rtl" / "lock_detect.sv")],
                                  cwd=folder, capture_output=True, text=True)
        if compiled.returncode:
            raise RuntimeError(compiled.stderr)
        simulated = subprocess.run(["vvp", "-n", "driver.vvp"], cwd=folder, capture_output=True, text=True)
        if simulated.returncode:
            raise RuntimeError(simulated.stderr)
    lines = [line.split() for line in simulated.stdout.splitlines() if "$finish" not in line]
    try:
        return [tuple(int(value) for value in line) for line in lines if line]
    except ValueError as error:
        raise RuntimeError(f"unknown or garbled RTL output: {error}") from error


def run_model(rows):
    loop_filter = logic.LoopFilter()
    detect = logic.LockDetect()
    out = []
    for row in rows:
        code = loop_filter.clock(row["b"], row["offset"], row["kp"], row["ki"], row["range_sel"],
                                 enable=row["enable"], preset=row["preset"], preset_code=row["preset_code"])
        detect.clock(row["b"], row["offset"], enable=row["enable"], keep=row["keep"])
        out.append((code, code, loop_filter.integral, int(detect.lock), int(detect.lost)))
    return out


class BitExact(unittest.TestCase):

    def test_random_streams_match_the_rtl(self):
        rows = random_stimulus(3000, seed=7)
        rtl = run_rtl(rows)
        self.assertEqual(len(rtl), len(rows))
        model = run_model(rows)
        first = next((index for index, (a, b) in enumerate(zip(rtl, model)) if a != b), None)
        self.assertIsNone(first, f"cycle {first}: RTL {rtl[first] if first is not None else ''}, "
                                 f"model {model[first] if first is not None else ''}")

    def test_long_runs_and_large_offsets_match_the_rtl(self):
        rows = random_stimulus(3000, seed=8, extreme=True)
        for row in rows:
            row["keep"], row["enable"] = 1, row["enable"] or row["b"]
        rtl = run_rtl(rows)
        model = run_model(rows)
        first = next((index for index, (a, b) in enumerate(zip(rtl, model)) if a != b), None)
        self.assertIsNone(first, f"cycle {first}: RTL {rtl[first] if first is not None else ''}, "
                                 f"model {model[first] if first is not None else ''}")
        self.assertTrue(any(lost for *_, lost in rtl))

    def test_a_wrong_rounding_is_seen(self):
        rows = random_stimulus(600, seed=3)
        rtl = run_rtl(rows)
        original = logic.round_shift
        try:
            logic.round_shift = lambda value, bits: value >> bits
            model = run_model(rows)
        finally:
            logic.round_shift = original
        self.assertNotEqual(rtl, model)


class FilterByHand(unittest.TestCase):

    def test_steady_bit_from_mid_code(self):
        loop_filter = logic.LoopFilter()
        # e = +1: proportional 4.0 * (1 + 0) / 2 = 2 LSB, so 1026 from an integral of 1024
        self.assertEqual(loop_filter.clock(1, 0, 64, 49, 0), 1026)
        self.assertEqual(loop_filter.integral, 1024 * 64 + 12)   # 49/256 LSB = 12.25/64, rounded
        # e = +1 again: 1024 + 12/64 + 4 = 1028.19, so the residue is 12/64
        self.assertEqual(loop_filter.clock(1, 0, 64, 49, 0), 1028)
        self.assertEqual(loop_filter.residue, 12)

    def test_clamp_at_the_top_takes_no_residue(self):
        loop_filter = logic.LoopFilter()
        loop_filter.load(2047)
        loop_filter.integral = logic.INTEGRAL_MAX
        self.assertEqual(loop_filter.clock(1, 0, 255, 255, 3), 2047)
        self.assertEqual((loop_filter.residue, loop_filter.integral), (0, logic.INTEGRAL_MAX))
        # the first reversed bit only cancels the last in the average, the second leaves the top
        self.assertEqual(loop_filter.clock(0, 0, 64, 0, 0), 2047)
        self.assertLess(loop_filter.clock(0, 0, 64, 0, 0), 2047)

    def test_gain_and_offset_act_one_edge_late(self):
        loop_filter = logic.LoopFilter()
        loop_filter.clock(1, 0, 64, 0, 0)
        # the new gain arrives with this edge and is still the old one in its step
        self.assertEqual(loop_filter.clock(1, 0, 128, 0, 0), 1028)
        self.assertEqual(loop_filter.clock(1, 0, 128, 0, 0), 1032)
        loop_filter.clock(1, 256, 128, 0, 0)
        # o = 1 makes e = 0 for b = 1, one edge after it arrives
        self.assertEqual(loop_filter.clock(1, 256, 128, 0, 0), 1024)

    def test_offset_is_subtracted(self):
        plus, minus = logic.LoopFilter(), logic.LoopFilter()
        for _ in range(10):
            plus.clock(1, 128, 64, 49, 0)
            minus.clock(0, -128, 64, 49, 0)
        self.assertEqual(plus.code - 1024, 1024 - minus.code)

    def test_unknown_gear_fails(self):
        with self.assertRaises(ValueError):
            logic.gains({}, "coast")


def run_block(level, length, ones):
    """32 bits that open with a run of `length` at `level` and hold `ones` ones, the rest spread out."""
    first = 1 - level
    rest = 32 - length - 1
    left = ones - (length if level else 0) - first
    tail = [first] + [int((index + 1) * left // rest > index * left // rest) for index in range(rest)]
    bits = [level] * length + tail
    if sum(bits) != ones:
        raise ValueError(f"{sum(bits)} ones")
    return bits


class LockByHand(unittest.TestCase):

    def test_alternating_bits_lock_after_the_window(self):
        detect = logic.LockDetect()
        states = [detect.clock(index % 2, 0) for index in range(34)]
        self.assertFalse(any(states[:32]))
        self.assertTrue(states[32])

    def test_run_of_twelve_blocks_lock(self):
        detect = logic.LockDetect()
        bits = [1] * 12 + [index % 2 for index in range(20)]
        for bit in bits:
            detect.clock(bit, 0)
        self.assertFalse(detect.clock(0, 0))

    def test_run_weight_is_the_trimmed_error_of_the_bit(self):
        self.assertEqual(logic.run_weight(1, 0), 256)
        self.assertEqual(logic.run_weight(1, -192), 448)
        self.assertEqual(logic.run_weight(0, -192), 64)
        self.assertEqual(logic.run_weight(0, 192), 448)
        self.assertEqual(logic.run_weight(1, 300), 0)
        self.assertEqual(logic.run_weight(0, -300), 0)

    def test_idle_pattern_at_a_large_offset_locks(self):
        # one 1 in 13 is the idle pattern of o = -218, with runs of 12 zeros that a plain count turns down
        detect = logic.LockDetect()
        states = [detect.clock(int(index % 13 == 12), -218) for index in range(33)]
        self.assertFalse(any(states[:32]))
        self.assertTrue(states[32])

    def test_block_of_majority_bits_does_not_lock_at_the_trim_limit(self):
        detect = logic.LockDetect()
        states = [detect.clock(0, -192) for _ in range(100)]
        self.assertFalse(any(states))

    def test_runs_are_weighed_by_their_bit(self):
        # at o = -64 a 1 weighs 320/256 and a 0 weighs 192/256, so 10 ones or 16 zeros make 12 LSB, and the
        # other runs of each block stay under it
        for level, length, locked in ((1, 9, True), (1, 10, False), (0, 15, True), (0, 16, False)):
            bits = run_block(level, length, ones=12)
            detect = logic.LockDetect()
            for bit in bits:
                detect.clock(bit, -64)
            self.assertEqual(detect.clock(1 - bits[-1], -64), locked, (level, length))

    def test_run_of_32_loses_lock(self):
        detect = logic.LockDetect()
        for index in range(40):
            detect.clock(index % 2, 0)
        self.assertTrue(detect.lock)
        lost = [detect.lost for _ in range(33) if detect.clock(1, 0) is not None]
        self.assertTrue(any(lost))
        self.assertFalse(detect.lock)


SAMPLE_BITS = ROOT / "tests" / "cases" / "lock_detect" / "slow_sample_bits.txt"


def read_held_bits(text):
    """o in use and the bits of a hold record written by bench/detector.py --hold."""
    offset, bits = None, None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if line.startswith("offset_count ="):
            offset = int(line.split("=", 1)[1])
        elif "=" not in line:
            if bits is not None or set(line) - {"0", "1"}:
                raise ValueError(f"a second or garbled line of bits: {line[:40]!r}")
            bits = [int(bit) for bit in line]
    if offset is None or not bits:
        raise ValueError("the record holds no offset_count or no bits")
    return offset, bits


class TransistorIdlePattern(unittest.TestCase):

    def test_slow_sample_at_its_equilibrium_locks(self):
        # the slow-corner sample of largest |o| among the sign-off's ten, held at its trimmed equilibrium
        offset, bits = read_held_bits(SAMPLE_BITS.read_text())
        self.assertEqual((offset, len(bits)), (-135, 100))
        rows = [{"keep": 1, "enable": 1, "preset": 0, "b": bit, "preset_code": 0, "offset": offset, "kp": 0,
                 "ki": 0, "range_sel": 0} for bit in bits]
        rtl = run_rtl(rows)
        self.assertEqual(rtl, run_model(rows))
        # the first block, bits 0 to 31, is judged on the edge that takes bit 32
        locks = [lock for *_, lock, _ in rtl]
        self.assertEqual(locks.index(1), 32)
        self.assertTrue(all(locks[32:]))
        self.assertFalse(any(lost for *_, lost in rtl))

    def test_garbled_or_empty_record_fails(self):
        good = "offset_count = -135\n# BITS\n0101\n"
        self.assertEqual(read_held_bits(good), (-135, [0, 1, 0, 1]))
        for text in ("offset_count = -135\n01x1\n", "offset_count = -135\n", "# BITS\n0101\n",
                     "offset_count = -135\n0101\n0101\n"):
            with self.assertRaises(ValueError):
                read_held_bits(text)


# Drives rtl/offset_trim.sv with a start pulse and a bit on each edge. Each line holds busy before the edge,
# then done and o after it.
TRIM_DRIVER = """
`timescale 1ns / 1ps
module trim_driver;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start, b, busy, done;
    logic signed [9:0] offset;
    logic [1:0] stimulus [0:STEPS-1];

    offset_trim trim (.clk, .rst_n, .start, .b, .busy, .done, .offset);

    initial begin
        $readmemb("stimulus.bin", stimulus);
        {start, b} = 2'b00;
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        for (int i = 0; i < STEPS; i++) begin
            {start, b} = stimulus[i];
            #4 $write("%0d ", busy);
            #1 clk = 1'b1;
            #1 $display("%0d %0d", done, offset);
            #4 clk = 1'b0;
        end
        $finish;
    end
endmodule
"""


def trim_stimulus(windows, seed):
    """Start pulses a window and a little apart, with bits of a density drawn for each window."""
    generator = np.random.default_rng(seed)
    rows = []
    for _ in range(windows):
        density = generator.uniform(0.0, 1.0)
        rows.append((1, int(generator.random() < density)))
        for _ in range(sequencer.OffsetTrim.EDGES + int(generator.integers(0, 4))):
            rows.append((0, int(generator.random() < density)))
    return rows


def run_trim_rtl(rows):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("Icarus Verilog is not installed")
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "driver.sv").write_text(TRIM_DRIVER.replace("STEPS", str(len(rows))))
        (folder / "stimulus.bin").write_text("\n".join(f"{start}{b}" for start, b in rows) + "\n")
        compiled = subprocess.run(["iverilog", "-g2012", "-s", "trim_driver", "-o", "driver.vvp", "driver.sv",
                                   str(ROOT / "rtl" / "offset_trim.sv")], cwd=folder, capture_output=True, text=True)
        if compiled.returncode:
            raise RuntimeError(compiled.stderr)
        simulated = subprocess.run(["vvp", "-n", "driver.vvp"], cwd=folder, capture_output=True, text=True)
        if simulated.returncode:
            raise RuntimeError(simulated.stderr)
    try:
        return [tuple(int(value) for value in line.split()) for line in simulated.stdout.splitlines()
                if line and "$finish" not in line]
    except ValueError as error:
        raise RuntimeError(f"unknown or garbled RTL output: {error}") from error


def run_trim_model(rows):
    model = sequencer.OffsetTrim()
    out = []
    for start, b in rows:
        busy = int(model.busy(bool(start)))
        model.clock(b, bool(start))
        out.append((busy, int(model.done), model.offset))
    return out


class TrimBitExact(unittest.TestCase):

    def test_random_streams_match_the_rtl(self):
        rows = trim_stimulus(60, seed=11)
        rtl = run_trim_rtl(rows)
        model = run_trim_model(rows)
        self.assertEqual(len(rtl), len(rows))
        first = next((index for index, (a, b) in enumerate(zip(rtl, model)) if a != b), None)
        self.assertIsNone(first, f"edge {first}: RTL {rtl[first] if first is not None else ''}, "
                                 f"model {model[first] if first is not None else ''}")
        self.assertEqual(sum(done for _, done, _ in rtl), 60)

    def test_rtl_offsets_are_those_of_the_window(self):
        rows = trim_stimulus(20, seed=12)
        rtl = run_trim_rtl(rows)
        starts = [index for index, (start, _) in enumerate(rows) if start]
        for first in starts:
            bits = [b for _, b in rows[first + 1 + trim.SETTLE_CYCLES:first + 1 + trim.CYCLES]]
            done = first + trim.CYCLES + 1
            self.assertEqual(rtl[done][1:], (1, trim.offset(bits)))

    def test_ends_of_the_range(self):
        rows = [(1, 0)] + [(0, 1)] * sequencer.OffsetTrim.EDGES + [(1, 1)] + [(0, 0)] * sequencer.OffsetTrim.EDGES
        rtl = run_trim_rtl(rows)
        self.assertEqual(rtl[trim.CYCLES + 1][1:], (1, 192))
        self.assertEqual(rtl[-1][2], -192)

    def test_offset_is_held_at_the_limit_and_left_alone_inside(self):
        plain = [trim.measured_from_sum(weighted) for weighted in range(trim.WEIGHT_SUM + 1)]
        limited = [trim.offset_from_sum(weighted) for weighted in range(trim.WEIGHT_SUM + 1)]
        for raw, held in zip(plain, limited):
            self.assertEqual(held, max(-192, min(192, raw)))
        self.assertTrue(any(value > 192 for value in plain) and any(value < -192 for value in plain))

    def test_settling_bits_are_left_out(self):
        model = sequencer.OffsetTrim()
        model.clock(0, start=True)
        for index in range(sequencer.OffsetTrim.EDGES):
            model.clock(1 if index < trim.SETTLE_CYCLES else 0)
        self.assertTrue(model.done)
        self.assertEqual(model.offset, -192)


if __name__ == "__main__":
    unittest.main()
