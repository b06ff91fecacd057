import pathlib
import shutil
import subprocess
import tempfile
import unittest

import numpy as np

from bench.rtl import run
from model import params as parameters
from model import sequencer

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ("ligclk_logic", "reset_sync", "clock_gate", "registers", "sequencer", "freq_count", "band_search", "offset_trim",
       "loop_filter", "lock_detect", "dac_decode")
STATE_CODES = {"bias": 0, "divider": 1, "search": 2, "preset": 3, "acquire": 7, "track": 8, "fail": 9}
FIRST_STEP_PS = 110000
FIRST_FB_PS = 17000
FB_PERIOD_PS = 19394
FIELDS = ("div_rst_n", "cal", "pfd_hold", "range_sel", "band", "code", "lock", "cal_fail", "relock_req", "state")

# Drives rtl/ligclk_logic.sv open loop: b from a file, one bit an edge from the first edge out of reset, and
# fb at about 33/32 of the reference. The reference rises at 10 ns and every 20 ns after, rst_n rises at
# 65 ns, so the synchronised reset is high from the edge at 90 ns and the first step is the edge at 110 ns.
DRIVER = """
`timescale 1ns / 1ps
module top_driver;
    logic ref_clk = 1'b0;
    logic fb = 1'b0;
    logic rst_n = 1'b0;
    logic b = 1'b0;
    logic [3:0] reg_addr = 4'd2;
    logic [7:0] reg_wdata = 8'd0;
    logic reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic [3:0] band;
    logic [62:0] t;
    logic [4:0] d;
    logic [1:0] range_sel, n_sel;
    logic cal, pfd_hold, div_rst_n, fast, lock, cal_fail, relock_req;
    logic bits [0:STEPS-1];
    integer step = -1;

    ligclk_logic dut (.*);

    always #10 ref_clk = ~ref_clk;

    initial begin
        #17;
        forever begin
            fb = RUNNING;
            #2 fb = 1'b0;
            #17.394;
        end
    end

    initial begin
        $readmemb("bits.txt", bits);
        #65 rst_n = 1'b1;
    end

    always @(negedge ref_clk) begin
        if (step >= 0 || dut.reset_n) begin
            step = step + 1;
            if (step == STEPS)
                $finish;
            b = bits[step];
            if (step == WRITE_STEP) begin
                reg_addr = 4'd1;
                reg_wdata = 8'd2;
                reg_we = 1'b1;
            end
        end
    end

    // the write of n_sel is taken at the edge, and STATUS is read again before the sample
    always @(posedge ref_clk) begin
        if (step >= 0) begin
            #0.5 reg_we = 1'b0;
            reg_addr = 4'd2;
            #0.5 $display("%0d %0d %0d %0d %0d %h %0d %0d %0d %0d %0d", div_rst_n, cal, pfd_hold, range_sel, band, t, d,
                        lock, cal_fail, relock_req, reg_rdata[7:4]);
        end
    end
endmodule
"""


def stimulus(params, seed=11):
    """Bits that take the logic through trim, gears, lock, loss of lock, saturated runs, relock_req and both
    restarts from an end of the DAC. The model picks the moment of each change, which the RTL then meets
    with the same bits."""
    generator = np.random.default_rng(seed)
    top = sequencer.Logic(params)
    bits = []

    def clock(bit):
        step = len(bits)
        bits.append(int(bit))
        top.clock(bit, fb_before(FIRST_STEP_PS + 20000 * step) - fb_before(FIRST_STEP_PS + 20000 * (step - 1)))

    def push_until(condition):
        # runs of 60 ones, which return acquisition to the m = 2 gear each time
        while not condition():
            clock(0 if len(bits) % 61 == 0 else 1)

    # The trim's 32-cycle window reads alternating bits, so that o is 0 and alternating bits lock later on.
    for step, bit in enumerate(generator.integers(0, 2, 620)):     # trim, search and gears
        clock(step % 2 if step < 120 else bit)
    for index in range(150):                                         # lock
        clock(index % 2)
    push_until(lambda: top.filter.integral >> 6 >= 1920)
    for index in range(150):                                         # lock at the end, relock_req
        clock(index % 2)
    for _ in range(60):                                              # loss of lock there restarts
        clock(1)
    for bit in generator.integers(0, 2, 700):
        clock(bit)
    push_until(lambda: top.sequencer.state == "divider")             # a run of 16 at the end restarts
    for bit in generator.integers(0, 2, 100):
        clock(bit)
    return bits


def offset_stimulus(seed=13):
    """Bits whose trim window holds one 1 in 12, so that o is held at -192, then the idle pattern of that o
    (one 1 in 8) to lock, and a run of zeros long enough to lose lock and then leave acquisition."""
    generator = np.random.default_rng(seed)
    bits = [int(step % 12 == 11) for step in range(120)]
    bits += [int(bit) for bit in generator.integers(0, 2, 500)]
    bits += [int(index % 8 == 7) for index in range(200)]
    bits += [0] * 200
    bits += [int(bit) for bit in generator.integers(0, 2, 100)]
    return bits


def run_rtl(bits, running=True, write_step=-1):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("Icarus Verilog is not installed")
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "driver.sv").write_text(DRIVER.replace("STEPS", str(len(bits)))
                                           .replace("RUNNING", "1'b1" if running else "1'b0")
                                           .replace("WRITE_STEP", str(write_step)))
        (folder / "bits.txt").write_text("\n".join(str(bit) for bit in bits) + "\n")
        sources = [str(ROOT / "rtl" / f"{name}.sv") for name in RTL] + [str(path) for path in run.kit_models()]
        defines = [f"-D{name}={value}" for name, value in run.KIT_DEFINES.items()]
        compiled = subprocess.run(["iverilog", "-g2012", *defines, "-s", "top_driver", "-o", "driver.vvp", "driver.sv"]
                                  + sources, cwd=folder, capture_output=True, text=True)
        if compiled.returncode:
            raise RuntimeError(compiled.stderr)
        simulated = subprocess.run(["vvp", "-n", "driver.vvp"], cwd=folder, capture_output=True, text=True)
        if simulated.returncode:
            raise RuntimeError(simulated.stderr)
    return parse(simulated.stdout)


def parse(output):
    rows = []
    for line in output.splitlines():
        if "$finish" in line or not line.strip():
            continue
        try:
            div_rst_n, cal, hold, range_sel, band, lines, binary, lock, fail, relock, state = line.split()
            rows.append((int(div_rst_n), int(cal), int(hold), int(range_sel), int(band),
                         32 * bin(int(lines, 16)).count("1") + int(binary), int(lock), int(fail), int(relock),
                         int(state)))
        except ValueError as error:
            raise RuntimeError(f"unknown or garbled RTL output {line!r}: {error}") from error
    return rows


def fb_before(time_ps):
    """fb rising edges up to a time."""
    return max(0, (time_ps - FIRST_FB_PS) // FB_PERIOD_PS + 1)


def run_model(bits, params, running=True, write_step=-1):
    top = sequencer.Logic(params)
    machine = top.sequencer
    rows = []
    for step, bit in enumerate(bits):
        fb_edges = fb_before(FIRST_STEP_PS + 20000 * step) - fb_before(FIRST_STEP_PS + 20000 * (step - 1))
        # the host's write reaches the sequencer through the register block's restart strobe
        code = top.clock(bit, fb_edges if running else 0, restart=write_step >= 0 and step == write_step + 1)
        outputs = machine.outputs
        state = STATE_CODES.get(machine.state, 4 + machine.gear_index)
        rows.append((outputs["div_rst_n"], outputs["cal"], outputs["pfd_hold"], outputs["range_sel"],
                     machine.search.band, code, int(top.lock), int(machine.cal_fail), int(machine.relock_req), state))
    return rows


def first_difference(rtl, model):
    for step, (expected, found) in enumerate(zip(rtl, model)):
        if expected != found:
            names = [name for name, a, b in zip(FIELDS, expected, found) if a != b]
            return f"step {step}: {', '.join(names)} differ, RTL {expected}, model {found}"
    return None


class WholeLogic(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.params = parameters.typical()
        cls.bits = stimulus(cls.params)
        cls.rtl = run_rtl(cls.bits)

    def test_every_output_matches_the_rtl_at_every_edge(self):
        model = run_model(self.bits, self.params)
        self.assertEqual(len(self.rtl), len(self.bits))
        self.assertIsNone(first_difference(self.rtl, model))

    def test_the_stimulus_reaches_every_rule(self):
        states = [row[-1] for row in self.rtl]
        visits = [state for index, state in enumerate(states) if index == 0 or state != states[index - 1]]
        # tracking, acquisition back to the m = 2 gear, and a restart from each of acquisition and tracking
        self.assertIn(8, visits)
        self.assertIn((7, 6), list(zip(visits, visits[1:])))
        self.assertIn((7, 1), list(zip(visits, visits[1:])))
        self.assertIn((8, 1), list(zip(visits, visits[1:])))
        self.assertTrue(any(row[8] for row in self.rtl))
        # the preset from the count of 132 in 128 cycles
        release = next(index for index, row in enumerate(self.rtl) if row[0] and not row[1])
        self.assertEqual(self.rtl[release][5], 1024 - 66 * 4 * 128 // 132)

    def test_stuck_fb_fails_at_the_same_edge(self):
        bits = [int(bit) for bit in np.random.default_rng(5).integers(0, 2, 700)]
        rtl = run_rtl(bits, running=False)
        self.assertIsNone(first_difference(rtl, run_model(bits, self.params, running=False)))
        self.assertEqual(rtl[-1][-1], 9)

    def test_n_sel_write_in_tracking_restarts_at_the_same_edge(self):
        bits = self.bits[:1000]
        rtl = run_rtl(bits, write_step=750)
        self.assertIsNone(first_difference(rtl, run_model(bits, self.params, write_step=750)))
        self.assertEqual([row[-1] for row in rtl[750:753]], [8, 1, 1])
        self.assertEqual([row[6] for row in rtl[750:753]], [1, 0, 0])

    def test_one_edge_of_gain_delay_less_is_seen(self):
        original = sequencer.Logic._controls
        try:
            def early(top):
                controls = original(top)
                kp, ki = sequencer.logic.gains(top.params, top.sequencer.gear)
                top.filter.registered = (controls["offset"], kp, ki) if top.filter.registered else None
                return controls
            sequencer.Logic._controls = early
            model = run_model(self.bits, self.params)
        finally:
            sequencer.Logic._controls = original
        self.assertIsNotNone(first_difference(self.rtl, model))

    def test_large_trimmed_offset_matches_the_rtl(self):
        bits = offset_stimulus()
        rtl = run_rtl(bits)
        self.assertIsNone(first_difference(rtl, run_model(bits, self.params)))
        top = sequencer.Logic(self.params)
        for step, bit in enumerate(bits[:700]):
            top.clock(bit, fb_before(FIRST_STEP_PS + 20000 * step) - fb_before(FIRST_STEP_PS + 20000 * (step - 1)))
        self.assertEqual(top.controls["offset"], -192)
        # lock on the idle pattern, lost in the run of zeros, then acquisition back to the m = 2 gear
        locked = [row[6] for row in rtl]
        self.assertTrue(all(locked[760:820]))
        # 128 zeros of 64/256 each make the 32 LSB that drop lock, counted an edge after the last one
        lost = next(index for index in range(820, 1020) if not locked[index])
        self.assertEqual(lost, 820 + 128)
        states = [row[-1] for row in rtl[820:1020]]
        self.assertIn((7, 6), list(zip(states, states[1:])))

    def test_unknown_or_short_rtl_output_fails(self):
        good = "1 0 0 3 15 7fffffffffffffff 4 0 0 0 4"
        self.assertEqual(parse(good)[0][5], 32 * 63 + 4)
        for line in ("1 0 0 3 15 7fffffffffffffff 4 0 x 0 4", "1 0 0 3 15 7fffffffffffffff 4 0 0 0"):
            with self.assertRaises(RuntimeError):
                parse(line)


if __name__ == "__main__":
    unittest.main()
