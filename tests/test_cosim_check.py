import pathlib
import shutil
import subprocess
import tempfile
import unittest

import numpy as np

from bench.cosim import build, check

VDD = 1.8


def levels_for(codes, lock=0, lost=0, inverted=True):
    """Bridge node voltages for a list of codes, as the deck's inverted nodes carry them."""
    codes = np.asarray(codes)
    lines = {}
    for k in range(63):
        lines[f"t{k}"] = (codes // 32) > k
    for k in range(5):
        lines[f"d{k}"] = ((codes >> k) & 1).astype(bool)
    lines["lock"] = np.full(codes.shape, bool(lock))
    lines["lost"] = np.full(codes.shape, bool(lost))
    return {name: np.where(high != inverted, VDD, 0.0) for name, high in lines.items()}


class DecodeTest(unittest.TestCase):
    def test_codes(self):
        result = check.decode(levels_for([1000, 1001, 2002, 0, 2047]))
        self.assertEqual(result["code"].tolist(), [1000, 1001, 2002, 0, 2047])
        self.assertTrue(result["thermometer"].all())
        self.assertEqual(result["unknown"].sum(), 0)

    def test_flags(self):
        result = check.decode(levels_for([5], lock=1, lost=0))
        self.assertEqual((bool(result["lock"][0]), bool(result["lost"][0])), (True, False))
        result = check.decode(levels_for([5], lock=0, lost=1))
        self.assertEqual((bool(result["lock"][0]), bool(result["lost"][0])), (False, True))

    def test_wrong_polarity_is_not_a_thermometer(self):
        result = check.decode(levels_for([1000], inverted=False))
        self.assertNotEqual(result["code"][0], 1000)
        self.assertFalse(result["thermometer"][0])

    def test_mid_rail_is_unknown(self):
        levels = levels_for([1000, 1000])
        levels["t40"] = np.array([0.9, 1.8])
        levels["d2"] = np.array([0.1, 1.0])
        self.assertEqual(check.decode(levels)["unknown"].tolist(), [1, 1])

    def test_missing_line_fails(self):
        levels = levels_for([1000])
        del levels["t0"]
        with self.assertRaises(check.CheckError):
            check.decode(levels)

    def test_garbled_samples_fail(self):
        levels = levels_for([1000, 1000])
        levels["d0"] = np.array([np.nan, 1.8])
        with self.assertRaises(check.CheckError):
            check.decode(levels)
        levels = levels_for([1000, 1000])
        levels["d0"] = np.array([1.8])
        with self.assertRaises((check.CheckError, ValueError)):
            check.decode(levels)


class FilterCodesTest(unittest.TestCase):
    def test_first_steps(self):
        # 1000 + 4.8125/2 = 1002.4, then 1000.23 + 4.8125 + 0.4 carried = 1005.45
        self.assertEqual(check.filter_codes([1, 1, 1], 1000, 0, 77, 59), [1002, 1005, 1005])

    def test_sign(self):
        rising = check.filter_codes([1] * 40, 1000, 0, 77, 59)
        falling = check.filter_codes([0] * 40, 1000, 0, 77, 59)
        self.assertGreater(rising[-1], 1000 + 10)
        self.assertLess(falling[-1], 1000 - 10)

    def test_range_multiplier(self):
        plain = np.mean(check.filter_codes([1] * 60, 1000, 0, 77, 59, shift=0)) - 1000
        double = np.mean(check.filter_codes([1] * 60, 1000, 0, 77, 59, shift=1)) - 1000
        self.assertAlmostEqual(double / plain, 2, delta=0.05)

    def test_clamps(self):
        self.assertEqual(check.filter_codes([1] * 200, 2040, 0, 255, 255, shift=5)[-1], 2047)
        self.assertEqual(check.filter_codes([0] * 200, 10, 0, 255, 255, shift=5)[-1], 0)


class DeckLinesTest(unittest.TestCase):
    def test_order_and_inverters(self):
        lines = build.deck_lines("/tmp/logic.vvp", inputs=["ref_clk", "b", "logic_rst_n"], vdd=1.8)
        self.assertIn("alogic_in [logic_rst_n b ref_clk] [logic_rst_n_d logic_b_d logic_clk_d] logic_adc", lines)
        self.assertIn("xlogic_t0 t0_n t0 vddd 0 drvinv", lines)
        self.assertIn("xlogic_lock lock_n lock vddd 0 drvinv", lines)
        outputs = " ".join(lines[lines.index("alogic [") + 1:])
        self.assertLess(outputs.index("~logic_lost_d"), outputs.index("~logic_d4_d"))
        self.assertLess(outputs.index("~logic_d0_d"), outputs.index("~logic_t62_d"))
        self.assertLess(outputs.index("~logic_t62_d"), outputs.index("~logic_t0_d"))

    def test_without_inverters(self):
        lines = build.deck_lines("/tmp/logic.vvp", inverter=None)
        self.assertFalse([line for line in lines if line.startswith("x")])


class ParametersTest(unittest.TestCase):
    def test_tracking_defaults(self):
        values = build.parameters(1000, 0)
        self.assertEqual((values["KP"], values["KI"], values["RANGE"]), (64, 49, 0))
        self.assertAlmostEqual(values["KP"] / 16, 4.0, delta=0.02 * 4.0)
        self.assertAlmostEqual(values["KI"] / 256, 0.19, delta=0.02 * 0.19)

    def test_offset_and_range(self):
        self.assertEqual(build.parameters(0, 128)["OFFSET"], 128)
        self.assertEqual(build.parameters(0, -64)["OFFSET"], -64)
        self.assertEqual(build.parameters(0, 0, multiplier=8)["RANGE"], 2)

    def test_bad_values_fail(self):
        for arguments in ({"preset_code": 2048, "offset": 0.0}, {"preset_code": 10.5, "offset": 0.0},
                          {"preset_code": 0, "offset": 0.5}, {"preset_code": 0, "offset": 257},
                          {"preset_code": 0, "offset": 0.0, "kp": 0.1},
                          {"preset_code": 0, "offset": 0.0, "ki": 1.5},
                          {"preset_code": 0, "offset": 0.0, "multiplier": 4}):
            with self.subTest(arguments=arguments), self.assertRaises(build.BuildError):
                build.parameters(**arguments)

    def test_state_deposit(self):
        state = {"dac_code": 995, "integral": 64123, "residue": 17, "last_bit": 0, "last_valid": 1,
                 "history": 0xAAAD5555, "lock": 1}
        values = build.parameters(1000, 0, state=state)
        self.assertEqual(values["DEPOSIT"], 1)
        self.assertEqual((values["DAC_CODE"], values["INTEGRAL"], values["RESIDUE"]), (995, 64123, 17))
        self.assertEqual((values["LAST_BIT"], values["LAST_VALID"]), (0, 1))
        # a decimal history above 2^31 would lose bits in iverilog's -P
        self.assertEqual(values["HISTORY"], "32'haaad5555")
        self.assertNotIn("DEPOSIT", build.parameters(1000, 0))

    def test_bad_state_fails(self):
        state = {"dac_code": 995, "integral": 64123, "residue": 17, "last_bit": 1, "last_valid": 1, "history": 5,
                 "lock": 1}
        for key, value in (("residue", 64), ("integral", -1), ("history", 1 << 32), ("lock", 2), ("dac_code", 10.5),
                           ("last_bit", -1)):
            with self.subTest(key=key), self.assertRaises(build.BuildError):
                build.parameters(1000, 0, state={**state, key: value})
        with self.assertRaises(build.BuildError):
            build.parameters(1000, 0, state={key: state[key] for key in list(state)[:-1]})

    def test_no_build_in_the_source_tree(self):
        with self.assertRaises(build.BuildError):
            build.build(build.ROOT / "rtl", 1000, 0)


class ReadStateTest(unittest.TestCase):
    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = pathlib.Path(folder.name) / "logic_state.txt"
        path.write_text(text)
        return path

    def test_lines(self):
        rows = build.read_state(self.write("21010 997 1000 64108 24 0 1 2863355221 1 0\n"
                                           "41010 1002 997 64123 4 1 1 1431743146 0 1\n"))
        self.assertEqual(len(rows), 2)
        self.assertAlmostEqual(rows[0]["time"], 21.01e-9, delta=1e-15)
        self.assertEqual((rows[0]["code"], rows[0]["dac_code"], rows[0]["last_bit"]), (997, 1000, 0))
        self.assertEqual((rows[1]["history"], rows[1]["lock"], rows[1]["lost"]), (1431743146, 0, 1))

    def test_garbled_or_missing_file_fails(self):
        for text in ("", "21010 997 1000 64108 24 0 1 2863355221 1\n", "21010 997 1000 64108 24 0 1 x 1 0\n"):
            with self.subTest(text=text), self.assertRaises(build.BuildError):
                build.read_state(self.write(text))
        with self.assertRaises(build.BuildError):
            build.read_state("/nonexistent/logic_state.txt")


# Drives the d_cosim wrapper in plain Icarus: a deposit at the release of rst_n, then bits from a list, one an
# edge. The wrapper writes its own state file.
HARNESS = """
`timescale 1ps / 1ps
module harness;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic b = 1'b0;
    logic [5:0] out_high;
    logic [31:0] out_middle, out_low;
    logic bits [0:STEPS-1];

    loop_logic #(PARAMETERS) dut (.in({rst_n, b, clk}), .out_high, .out_middle, .out_low);

    initial begin
        $readmemb("bits.txt", bits);
        #5000 rst_n = 1'b1;
        for (int i = 0; i < STEPS; i++) begin
            #5000 b = bits[i];
            #5000 clk = 1'b1;
            #10000 clk = 1'b0;
        end
        #1000 $finish;
    end
endmodule
"""


def run_wrapper(state, bits, offset=0):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("Icarus Verilog is not installed")
    values = build.parameters(state["dac_code"], offset, state=state)
    overrides = ", ".join(f".{key}({value})" for key, value in values.items())
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "harness.sv").write_text(HARNESS.replace("STEPS", str(len(bits))).replace("PARAMETERS", overrides))
        (folder / "bits.txt").write_text("\n".join(str(bit) for bit in bits) + "\n")
        compiled = subprocess.run(["iverilog", "-g2012", "-s", "harness", "-o", "harness.vvp", "harness.sv",
                                   str(build.WRAPPER)] + [str(path) for path in build.SOURCES],
                                  cwd=folder, capture_output=True, text=True)
        if compiled.returncode:
            raise RuntimeError(compiled.stderr)
        simulated = subprocess.run(["vvp", "-n", "harness.vvp"], cwd=folder, capture_output=True, text=True)
        if simulated.returncode:
            raise RuntimeError(simulated.stderr)
        return build.read_state(folder / "logic_state.txt")


class DepositTest(unittest.TestCase):
    STATE = {"dac_code": 1000, "integral": 64000, "residue": 5, "last_bit": 1, "last_valid": 1,
             "history": 0x5555_5555, "lock": 1}

    def test_lock_and_history_carry_on(self):
        bits = [index % 2 for index in range(10)]
        rows = run_wrapper(self.STATE, bits)
        self.assertEqual([row["lock"] for row in rows], [1] * 10)
        history = self.STATE["history"]
        for row, bit in zip(rows, bits):
            history = ((history << 1) | bit) & 0xFFFF_FFFF
            self.assertEqual(row["history"], history)

    def test_run_after_the_deposit_loses_lock_at_32(self):
        # the deposited history's newest bit is 1, so the run of zeros starts with the first bit fed
        rows = run_wrapper(self.STATE, [0] * 34)
        lost = [index for index, row in enumerate(rows) if row["lost"]]
        self.assertEqual(len(lost), 1)
        self.assertEqual(rows[lost[0]]["lock"], 0)
        self.assertEqual(rows[lost[0] - 1]["lock"], 1)
        # the 32nd zero is fed at index 31 and counted on the next edge, as the sliding window did
        self.assertEqual(lost[0], 32)

    def test_run_in_the_deposited_history_counts(self):
        # 20 zeros at the newest end of the history, so 12 more make the run of 32
        rows = run_wrapper(dict(self.STATE, history=0xFFF0_0000), [0] * 16)
        self.assertEqual([index for index, row in enumerate(rows) if row["lost"]], [12])

    def test_deposited_run_is_weighed_at_the_offset(self):
        # at o = -128 a 0 weighs 128/256: 20 deposited zeros and 44 more make the 32 LSB that drop lock
        rows = run_wrapper(dict(self.STATE, history=0xFFF0_0000), [0] * 50, offset=-128)
        self.assertEqual([index for index, row in enumerate(rows) if row["lost"]], [44])

    def test_unlocked_deposit_stays_unlocked_on_a_run(self):
        rows = run_wrapper(dict(self.STATE, lock=0), [1] * 40)
        self.assertFalse(any(row["lock"] or row["lost"] for row in rows))


if __name__ == "__main__":
    unittest.main()
