import copy
import json
import math
import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from model import params as parameters
from model.plant import Plant

PERIOD_PS = 20000
PULSE_PS = 2000            # fb high time, shorter than the fastest fb period
BIT_PS = 10000             # b changes at the falling edge, as the retiming flop's output does
SAMPLE_PS = 1000           # outputs are read this long after the rising edge, past a netlist's clock to output
OUTPUTS = ("reg_rdata", "band", "t", "d", "range_sel", "cal", "pfd_hold", "div_rst_n", "n_sel", "fast", "lock",
           "cal_fail", "relock_req")
N_SELECT = {14: 0, 16: 1, 18: 2}
COLD_START_LIMIT = 1000    # 20 us
PHASE_LIMIT_S = 30e-12
TRACKING_RMS_S = 15e-12    # the loop's noise and idle tones are the model's rows, these catch a loop gone wrong
TRACKING_PEAK_S = 50e-12
FIRST_WRITE = 2            # set up after the second edge, so taken on the third
BIAS_EDGES = (58, 66)      # host writes around the end of the bias wait, which ends on edge 66
BIAS_END = 66
HELD_LOCK = 60             # cycles of lock that end a case early

# REGISTER ADDRESSES
CONTROL = 0
N_SEL = 1
STATUS = 2
BAND = 3
CODE_LOW = 4
CODE_HIGH = 5
OFFSET_LOW = 6
OFFSET_HIGH = 7
KP_TRACK = 8
KI_TRACK = 9
KP_ACQUIRE = 10
KI_ACQUIRE = 11
SLOPE = 12
COUNT_LOW = 13
COUNT_HIGH = 14

# DCO bench ends (band 15 at code 0, band 0 at full code) and gain at 800 MHz, detector bench t_lsb
CORNERS = {
    "tt": {"low": 438e6, "high": 1395e6, "gain": 94.3e3, "t_lsb": 46.7e-12, "temp_c": 27.0, "offset_s": 3e-12},
    "slow": {"low": 361e6, "high": 1249e6, "gain": 83.3e3, "t_lsb": 48.7e-12, "temp_c": 125.0, "offset_s": -4e-12},
    "fast": {"low": 556e6, "high": 1628e6, "gain": 103.5e3, "t_lsb": 47.9e-12, "temp_c": -40.0, "offset_s": 6e-12},
}


# PARAMETERS
def corner_params(name):
    """typical() with its band table moved to a corner's DCO ends and fine range."""
    params = copy.deepcopy(parameters.typical())
    corner = CORNERS[name]
    table = np.asarray(params["band_f_hz"])
    codes = np.asarray(params["dac_codes"], dtype=float)
    middle = np.array([np.interp(1024, codes, row) for row in table])
    fine = corner["gain"] / CORNERS["tt"]["gain"]
    shaped = middle[:, None] * (1 + fine * (table / middle[:, None] - 1))
    scale_low = corner["low"] / shaped[15, 0]
    scale_high = corner["high"] / shaped[0, -1]
    bands = np.arange(16)
    scale = scale_high ** (1 - bands / 15) * scale_low ** (bands / 15)
    params["band_f_hz"] = (shaped * scale[:, None]).tolist()
    params["corner"] = name
    params["temp_c"] = corner["temp_c"]
    params["t_lsb_s"] = corner["t_lsb"]
    params["offset_s"] = corner["offset_s"]
    return parameters.check(params)


def with_offset(params, offset_code):
    """params with the detector's static offset at offset_code/256 of t_lsb, before the trim."""
    params = copy.deepcopy(params)
    params["offset_s"] = offset_code / 256 * params["t_lsb_s"]
    return parameters.check(params)


def scaled(params, factor):
    params = copy.deepcopy(params)
    params["band_f_hz"] = (np.asarray(params["band_f_hz"]) * factor).tolist()
    return parameters.check(params)


def target_at(params, band, code, n=16):
    """The table scaled so that N times the reference falls at a code of a band."""
    return scaled(params, n * params["f_ref_hz"] / parameters.frequency(params, band, code))


# BENCH
class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.failures = 0
        self.checks = 0
        self.unknown_outputs = 0
        self.figures = {}
        self.writes = []
        self.cycle = 0
        self.previous = None
        self.now = None
        self.case = ""
        self.tasks = []
        self.fb_stuck = False
        self.releases = 0
        self.scheduled = {}    # edge: (address, value), taken at that edge
        self.reading = None
        self.read_values = {}

    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.failures += 1
            self.dut._log.error(f"FAIL {self.case}, cycle {self.cycle}: {message}")

    def figure(self, name, value):
        self.figures[name] = value
        self.dut._log.info(f"{self.case}: {name} = {value}")

    # OUTPUTS
    def sample(self):
        values = {}
        for name in OUTPUTS:
            text = str(getattr(self.dut, name).value)
            unknown = sum(1 for character in text if character not in "01")
            if unknown:
                self.unknown_outputs += unknown
                if self.unknown_outputs <= unknown:
                    self.dut._log.error(f"UNKNOWN {self.case}, cycle {self.cycle}: {name} = {text}")
                values[name] = None
            else:
                values[name] = int(text, 2)
        if values["t"] is not None and values["d"] is not None:
            values["code"] = 32 * bin(values["t"]).count("1") + values["d"]
        else:
            values["code"] = None
        return values

    # Rules that hold in every cycle of every case.
    def monitor(self, now):
        before = self.previous
        self.check(not (now["lock"] and now["cal_fail"]), "lock with cal_fail")
        if now["lock"]:
            self.check(not now["cal"] and now["div_rst_n"] and now["range_sel"] == 0,
                       "lock outside tracking range or with cal or the divider held")
        if not now["cal"]:
            self.check(now["div_rst_n"] and not now["pfd_hold"], "cal low while the divider or the PFD is held")
        if before is None:
            return
        if now["n_sel"] != before["n_sel"]:
            self.check(not before["div_rst_n"] and not now["div_rst_n"], "n_sel moved outside the divider's reset")
        if before["cal"] and not now["cal"]:
            self.releases += 1
            self.check(before["pfd_hold"] and not before["div_rst_n"] and now["div_rst_n"] and not now["pfd_hold"],
                       "release without cal, hold and the divider leaving reset on one edge")
        if now["t"] is not None and before["t"] is not None:
            thermometer = now["t"]
            self.check(thermometer & (thermometer + 1) == 0, "DAC lines not a thermometer code")

    # ONE REFERENCE CYCLE
    async def drive(self, result):
        events = [(BIT_PS, "b", int(result["b"]))]
        for time in ([] if self.fb_stuck else result["fb_edges"]):
            rise = max(SAMPLE_PS + 1, int(round(time * 1e12)))
            events += [(rise, "fb", 1), (rise + PULSE_PS, "fb", 0)]
        if self.cycle + 1 in self.scheduled:
            events += [(BIT_PS, "write", self.scheduled.pop(self.cycle + 1))]
        elif self.writes and self.cycle >= FIRST_WRITE:
            address, value = self.writes.pop(0)
            events += [(BIT_PS, "read" if value is None else "write", (address, value))]
        else:
            events += [(BIT_PS, "idle", None)]
        events.sort(key=lambda event: event[0])
        elapsed = SAMPLE_PS
        for time, kind, value in events:
            if time > elapsed:
                await Timer(time - elapsed, "ps")
                elapsed = time
            if kind == "b":
                self.dut.b.value = value
            elif kind == "fb":
                self.dut.fb.value = value
            elif kind == "read":
                self.now_address = value[0]
                self.reading = value[0]
                self.dut.reg_addr.value = value[0]
                self.dut.reg_we.value = 0
            elif kind == "write":
                self.now_address = value[0]
                self.dut.reg_addr.value = value[0]
                self.dut.reg_wdata.value = value[1]
                self.dut.reg_we.value = 1
            else:
                self.now_address = STATUS
                self.dut.reg_addr.value = STATUS
                self.dut.reg_we.value = 0

    async def step(self, plant, temp_c=None):
        await RisingEdge(self.dut.ref_clk)
        await Timer(SAMPLE_PS, "ps")
        await ReadOnly()
        self.cycle += 1
        now = self.sample()
        if self.reading is not None:
            self.read_values[self.reading] = now["reg_rdata"]
            self.reading = None
        if any(value is None for value in now.values()):
            result = plant.step(8, 1024, 0, 1, 1, 0, 1, temp_c)
        else:
            if self.now_address == STATUS:
                status = now["reg_rdata"]
                flags = now["lock"] | now["cal_fail"] << 1 | now["relock_req"] << 2
                self.check(status & 7 == flags, f"status register {status:08b}, flags {flags:03b}")
            result = plant.step(now["band"], now["code"], now["range_sel"], now["cal"], now["pfd_hold"],
                                now["div_rst_n"], now["n_sel"], temp_c)
            self.monitor(now)
        self.previous = now
        self.tasks.append(cocotb.start_soon(self.drive(result)))
        self.tasks = self.tasks[-4:]
        return now, result

    async def reset(self, case):
        self.case = case
        for task in self.tasks:
            task.cancel()
        self.tasks = []
        await Timer(1, "ns")
        self.writes = []
        self.scheduled = {}
        self.reading = None
        self.read_values = {}
        self.previous = None
        self.now_address = None
        self.fb_stuck = False
        self.dut.rst_n.value = 0
        self.dut.b.value = 0
        self.dut.fb.value = 0
        self.dut.reg_we.value = 0
        self.dut.reg_addr.value = STATUS
        self.dut.reg_wdata.value = 0
        await Timer(1, "ns")
        for _ in range(3):
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            self.sample()
        await Timer(BIT_PS, "ps")
        self.dut.rst_n.value = 1
        self.cycle = 0

    def write(self, address, value):
        self.writes.append((address, value))

    def read(self, address):
        self.writes.append((address, None))


# CASES
async def run(bench, plant, cycles, temp_c=None, until=None):
    """Steps the loop; returns the per-cycle records and stops early once until(record) is true."""
    records = []
    for _ in range(cycles):
        now, result = await bench.step(plant, temp_c(bench.cycle) if callable(temp_c) else temp_c)
        record = dict(now)
        record.update(error=result["phase_error_s"], f_dco=result["f_dco_hz"], cycle=bench.cycle)
        records.append(record)
        if until is not None and until(record):
            break
    return records


def first(records, condition):
    for record in records:
        if condition(record):
            return record["cycle"]
    return None


def settled_from(records, limit=PHASE_LIMIT_S):
    """First cycle from which every phase error stays within the limit with lock asserted."""
    start = None
    for record in records:
        good = record["lock"] and not math.isnan(record["error"]) and abs(record["error"]) <= limit
        if good and start is None:
            start = record["cycle"]
        elif not good:
            start = None
    return start


async def cold_start(bench, params, n, label, seed, cycles=1300):
    await bench.reset(f"cold start {label}")
    plant = Plant(params, seed=seed)
    if n != 16:
        bench.write(N_SEL, N_SELECT[n])
    records = await run(bench, plant, cycles)
    locked = first(records, lambda record: record["lock"])
    settled = settled_from(records)
    tail = [record["error"] for record in records[-200:]]
    rms = math.sqrt(sum(error * error for error in tail) / len(tail))
    worst = max(abs(error) for error in tail)
    bench.check(not any(record["cal_fail"] for record in records), "cal_fail on a reachable target")
    bench.check(locked is not None and locked <= COLD_START_LIMIT, f"lock at cycle {locked}")
    bench.check(locked is not None and all(record["lock"] for record in records if record["cycle"] >= locked),
                "lock not held once asserted")
    bench.check(rms <= TRACKING_RMS_S and worst <= TRACKING_PEAK_S,
                f"phase error {rms * 1e12:.1f} ps rms, {worst * 1e12:.1f} ps peak over the last 200 cycles")
    bench.check(abs(records[-1]["f_dco"] / (n * params["f_ref_hz"]) - 1) < 2e-3, "DCO off frequency at the end")
    bench.figure(f"lock_cycle_{label}", locked if locked is not None else -1)
    bench.figure(f"settled_cycle_{label}", settled if settled is not None else -1)
    bench.figure(f"tracking_rms_ps_{label}", round(rms * 1e12, 1))
    return records, plant


async def expect_cal_fail(bench, params, label, cycles=900, fb_stuck=False):
    await bench.reset(f"cal_fail {label}")
    bench.fb_stuck = fb_stuck
    records = await run(bench, Plant(params, seed=3), cycles)
    failed = first(records, lambda record: record["cal_fail"])
    bench.check(failed is not None, "no cal_fail")
    bench.check(not any(record["lock"] for record in records), "lock claimed with calibration failed")
    if failed is not None:
        after = [record for record in records if record["cycle"] > failed]
        bench.check(all(not record["div_rst_n"] and record["cal"] for record in after),
                    "divider released after cal_fail")
    bench.figure(f"cal_fail_cycle_{label}", failed if failed is not None else -1)


async def expect_pass(bench, params, label, cycles=1300):
    records, _ = await cold_start(bench, params, 16, label, seed=4, cycles=cycles)
    return records


async def n_sel_write(bench, params):
    records, plant = await cold_start(bench, params, 16, "before_n_sel_write", seed=5, cycles=900)
    bench.case = "n_sel write in lock"
    bench.write(N_SEL, N_SELECT[18])
    records = await run(bench, plant, 1100)
    dropped = first(records, lambda record: not record["lock"])
    relocked = first(records[10:], lambda record: record["lock"])
    bench.check(dropped is not None and dropped - records[0]["cycle"] <= 3, "lock held after an n_sel write")
    bench.check(any(not record["div_rst_n"] for record in records), "divider not reset after an n_sel write")
    bench.check(records[-1]["n_sel"] == N_SELECT[18], "n_sel not taken")
    bench.check(relocked is not None, "no lock after the n_sel write")
    bench.check(all(record["lock"] for record in records[-100:]), "lock not held at N = 18")
    bench.check(abs(records[-1]["f_dco"] / (18 * params["f_ref_hz"]) - 1) < 2e-3, "DCO not at N = 18")
    bench.check(not any(record["cal_fail"] for record in records), "cal_fail after the n_sel write")
    bench.figure("relock_cycles_n_sel", relocked - records[0]["cycle"] if relocked else -1)


async def phase_jump(bench, params):
    records, plant = await cold_start(bench, params, 16, "before_phase_jump", seed=6, cycles=900)
    bench.case = "phase jump"
    band = records[-1]["band"]
    # 3 ns in four cycles: the fb edges move early while the DCO runs fast
    plant.frequency_offset_hz = 3e-9 / (4 * plant.period) * 16 * params["f_ref_hz"]
    jump = await run(bench, plant, 4)
    plant.frequency_offset_hz = 0.0
    after = await run(bench, plant, 900)
    records = jump + after
    lost = first(records, lambda record: not record["lock"])
    relocked = first([record for record in records if lost and record["cycle"] > lost], lambda record: record["lock"])
    bench.check(lost is not None, "lock held through a 3 ns phase jump")
    bench.check(relocked is not None, "no relock after the phase jump")
    bench.check(all(record["div_rst_n"] and record["band"] == band for record in records),
                "sequence restarted after a phase jump away from the DAC's ends")
    bench.check(all(record["lock"] for record in records[-100:]), "lock not held after the phase jump")
    bench.figure("relock_cycles_phase_jump", relocked - records[0]["cycle"] if relocked else -1)


async def manual_track(bench, plant, band, code, offset):
    for address, value in ((BAND, band), (CODE_LOW, code & 0xFF), (CODE_HIGH, code >> 8),
                           (OFFSET_LOW, offset & 0xFF), (OFFSET_HIGH, (offset >> 8) & 3), (CONTROL, 0b011)):
        bench.write(address, value)
    return await run(bench, plant, 400)


async def dac_end(bench, params, side):
    """Tracking near one end of the DAC, pushed past it by a frequency step."""
    band, code = 6, (1765 if side == "high" else 285)
    params = target_at(params, band, code)
    await bench.reset(f"DAC end, {side}")
    plant = Plant(params, seed=7)
    offset = int(round(256 * params["offset_s"] / params["t_lsb_s"]))
    start = await manual_track(bench, plant, band, code, offset)
    bench.check(start[-1]["lock"] and start[-1]["band"] == band, "no lock at the manual preset")

    # drift towards the end until relock_req
    kdco = parameters.kdco(params, band, code)
    sign = -1 if side == "high" else 1
    records = []
    for _ in range(60):
        plant.frequency_offset_hz += sign * 2 * kdco
        records += await run(bench, plant, 20)
        if records[-1]["relock_req"]:
            break
    raised = first(records, lambda record: record["relock_req"])
    bench.check(raised is not None, "no relock_req near the end of the DAC")
    if raised is not None:
        code_then = next(record["code"] for record in records if record["cycle"] == raised)
        bench.check(code_then < 300 or code_then > 1750, f"relock_req at code {code_then}")
    bench.check(all(record["lock"] for record in records), "lock lost on the way to the end")
    held = await run(bench, plant, 100)
    bench.check(all(record["lock"] and record["relock_req"] for record in held), "lock or relock_req not held")

    # Past the end: on the high side the drift goes on until lock is lost
    # with the integral at the end, on the low side a step loses lock at
    # once and acquisition finds the end.
    if side == "high":
        records = []
        for _ in range(150):
            plant.frequency_offset_hz += sign * 2 * kdco
            records += await run(bench, plant, 20)
            if not records[-1]["lock"]:
                break
    else:
        plant.frequency_offset_hz += sign * 400 * kdco
        records = []
    records += await run(bench, plant, 1300)
    lost = first(records, lambda record: not record["lock"])
    restarted = first(records, lambda record: not record["div_rst_n"])
    relocked = first([record for record in records if restarted and record["cycle"] > restarted],
                     lambda record: record["lock"])
    if side == "high":
        bench.check(lost is not None and restarted is not None and restarted - lost <= 2,
                    "no restart on a loss of lock at the end of the DAC")
    else:
        bench.check(restarted is not None, "no restart with the integral held at the end of the DAC")
    bench.check(relocked is not None, "no relock after the restart")
    bench.check(not records[-1]["relock_req"] and records[-1]["band"] != band, "relock_req or the band unchanged")
    bench.check(all(record["lock"] for record in records[-100:]), "lock not held after the restart")
    bench.figure(f"relock_req_code_{side}", code_then if raised is not None else -1)


async def temperature_ramp(bench, params, start_c, end_c, cycles, label):
    await bench.reset(f"temperature ramp from {start_c:.0f} C")
    plant = Plant(params, seed=8, temp_c=start_c)
    calibrated = await run(bench, plant, 900, temp_c=start_c)
    bench.check(all(record["lock"] for record in calibrated[-100:]), "no lock before the ramp")
    begin = bench.cycle
    records = await run(bench, plant, cycles, temp_c=lambda cycle: start_c + (end_c - start_c)
                        * min(1.0, (cycle - begin) / cycles))
    errors = [record["error"] for record in records if not math.isnan(record["error"])]
    rms = math.sqrt(sum(error * error for error in errors) / len(errors))
    bench.check(len(errors) == len(records), "fb edge missing during the ramp")
    bench.check(all(record["lock"] and record["div_rst_n"] for record in records),
                "lock lost or the sequence restarted during the temperature ramp")
    bench.check(not any(record["relock_req"] for record in records), "relock_req within the compensated drift")
    bench.check(rms <= TRACKING_RMS_S, f"phase error {rms * 1e12:.1f} ps rms during the ramp")
    bench.figure(f"ramp_rms_ps_{label}", round(rms * 1e12, 1))
    bench.figure(f"ramp_peak_ps_{label}", round(max(abs(error) for error in errors) * 1e12, 1))


async def read_back(bench, plant, addresses):
    """Reads each address in turn, one a cycle; returns the values by address."""
    for address in addresses:
        bench.read(address)
    bench.read_values = {}
    records = []
    while bench.writes or bench.reading is not None:
        records += await run(bench, plant, 1)
    records += await run(bench, plant, 1)
    missing = [address for address in addresses if address not in bench.read_values]
    bench.check(not missing, f"no read of addresses {missing}")
    return dict(bench.read_values), records


def held_lock(count=HELD_LOCK):
    """A stop condition for run(): lock held for count cycles in a row."""
    held = [0]

    def until(record):
        held[0] = held[0] + 1 if record["lock"] else 0
        return held[0] >= count
    return until


async def registers_case(bench, params):
    """Read-back of every register after a write, and of the count after a search."""
    records, plant = await cold_start(bench, params, 16, "before_read_back", seed=20, cycles=900)
    bench.case = "register read-back"
    values, _ = await read_back(bench, plant, (COUNT_LOW, COUNT_HIGH, N_SEL, CONTROL))
    count = int(bench.dut.search.last_count.value)
    bench.check(values[COUNT_LOW] | values[COUNT_HIGH] << 8 == count and 64 < count < 512,
                f"count reads {values[COUNT_LOW] | values[COUNT_HIGH] << 8}, the search's count is {count}")
    bench.check(values[N_SEL] == N_SELECT[16] and values[CONTROL] == 0, "reset values of n_sel and control")

    # gains and slope, written in tracking, and the defaults written back
    settings = {KP_TRACK: 72, KI_TRACK: 45, KP_ACQUIRE: 0x5b, KI_ACQUIRE: 0x66, SLOPE: 0x41}
    defaults = {KP_TRACK: 64, KI_TRACK: 49, KP_ACQUIRE: 94, KI_ACQUIRE: 105, SLOPE: 66}
    for table in (settings, defaults):
        values, records = await read_back(bench, plant, tuple(defaults))
        bench.check(values == defaults if table is settings else values == settings,
                    f"settings read {values} before the writes")
        for address, value in table.items():
            bench.write(address, value)
        values, more = await read_back(bench, plant, tuple(table))
        bench.check(values == table, f"settings read {values} after writing {table}")
        bench.check(all(record["lock"] for record in records + more), "lock lost while the gains were written")

    # a manual start reads back its band, code and offset while the preset holds
    band, code = parameters.operating_point(params)
    code, offset = int(round(code)), -37
    for address, value in ((BAND, band), (CODE_LOW, code & 0xFF), (CODE_HIGH, code >> 8),
                           (OFFSET_LOW, offset & 0xFF), (OFFSET_HIGH, (offset >> 8) & 3), (CONTROL, 0b011)):
        bench.write(address, value)
    values, _ = await read_back(bench, plant, (CONTROL, N_SEL, OFFSET_LOW, OFFSET_HIGH, BAND, CODE_LOW, CODE_HIGH))
    want = {CONTROL: 0b011, N_SEL: N_SELECT[16], OFFSET_LOW: offset & 0xFF, OFFSET_HIGH: 0xFF, BAND: band,
            CODE_LOW: code & 0xFF, CODE_HIGH: code >> 8}
    bench.check(values == want, f"manual start reads {values}, written {want}")
    records = await run(bench, plant, 300, until=held_lock())
    bench.check(records[-1]["lock"] and records[-1]["band"] == band, "no lock at the manual preset")

    # n_sel written back to N = 14 restarts and relocks there
    bench.write(N_SEL, N_SELECT[14])
    values, _ = await read_back(bench, plant, (N_SEL,))
    bench.check(values[N_SEL] == N_SELECT[14], f"n_sel reads {values[N_SEL]} after writing N = 14")
    records = await run(bench, plant, 1100, until=held_lock())
    bench.check(records[-1]["lock"] and records[-1]["n_sel"] == N_SELECT[14]
                and abs(records[-1]["f_dco"] / (14 * params["f_ref_hz"]) - 1) < 2e-3, "no lock at N = 14")


async def bias_write(bench, params, edge, kind):
    """A write to n_sel, or a manual start, taken on one edge near the end of the bias wait."""
    await bench.reset(f"{kind} on edge {edge}")
    plant = Plant(params, seed=30 + edge)
    if kind == "n_sel":
        n = 18
        bench.scheduled[edge] = (N_SEL, N_SELECT[n])
    else:
        n = 14
        band, code = parameters.operating_point(dict(params, n=n))
        code, offset = int(round(code)), int(round(256 * params["offset_s"] / params["t_lsb_s"]))
        for address, value in ((N_SEL, N_SELECT[n]), (BAND, band), (CODE_LOW, code & 0xFF),
                               (CODE_HIGH, code >> 8), (OFFSET_LOW, offset & 0xFF), (OFFSET_HIGH, (offset >> 8) & 3)):
            bench.write(address, value)
        bench.scheduled[edge] = (CONTROL, 0b011)
    records = await run(bench, plant, 1200, until=held_lock())
    released = first(records, lambda record: record["div_rst_n"])
    divider = [record["n_sel"] for record in records if released is not None and record["cycle"] >= released]
    bench.check(divider and set(divider) == {N_SELECT[n]},
                f"divider at n_sel {sorted(set(divider))} from its first release, written {N_SELECT[n]}")
    left = first(records, lambda record: not record["fast"])
    bench.check(left is not None and left >= BIAS_END, f"bias wait left on edge {left}")
    values, more = await read_back(bench, plant, (N_SEL,))
    final = more[-1]
    bench.check(values[N_SEL] == N_SELECT[n] and final["n_sel"] == values[N_SEL],
                f"divider at n_sel {final['n_sel']}, register {values[N_SEL]}, written {N_SELECT[n]}")
    bench.check(all(record["lock"] for record in records[-HELD_LOCK:] + more), "no lock after the write")
    bench.check(abs(final["f_dco"] / (n * params["f_ref_hz"]) - 1) < 2e-3,
                f"DCO at {final['f_dco'] / 1e6:.1f} MHz, not N = {n}")
    bench.check(not any(record["cal_fail"] for record in records), "cal_fail after the write")


async def reset_case(bench):
    await bench.reset("reset")
    plant = Plant(corner_params("tt"), seed=1)
    await run(bench, plant, 4)
    # reset in mid-run, with the clock still running
    await Timer(1, "ns")
    bench.dut.rst_n.value = 0
    await Timer(3, "ns")
    await ReadOnly()
    now = bench.sample()
    bench.check(now["div_rst_n"] == 0 and now["cal"] == 1 and now["pfd_hold"] == 1 and now["lock"] == 0,
                "asynchronous reset did not reach the outputs")
    await Timer(PERIOD_PS, "ps")


async def power_case(bench, cycles):
    """Tracking in lock from a manual start, then the given cycles with the VCD on, which end the run."""
    params = corner_params("tt")
    band, code = parameters.operating_point(params)
    await bench.reset("tracking for power")
    plant = Plant(params, seed=9)
    offset = int(round(256 * params["offset_s"] / params["t_lsb_s"]))
    start = await manual_track(bench, plant, band, int(round(code)), offset)
    bench.check(all(record["lock"] for record in start[-100:]), "no lock before the power window")
    await Timer(1, "ns")
    bench.dut.dump.value = 1
    records = await run(bench, plant, cycles)
    bench.check(all(record["lock"] and record["range_sel"] == 0 for record in records),
                "lock or the tracking range left in the power window")
    bench.figure("power_window_cycles", len(records))


@cocotb.test()
async def logic_bench(dut):
    cocotb.start_soon(Clock(dut.ref_clk, PERIOD_PS, unit="ps").start())
    bench = Bench(dut)
    selected = os.environ.get("LOGIC_CASES", "all")
    tt = corner_params("tt")

    if selected == "power":
        bench.dut.dump.value = 0
        await power_case(bench, int(os.environ.get("LOGIC_POWER_CYCLES", "256")))
    else:
        await reset_case(bench)
    if selected in ("all", "cold"):
        for corner in ("tt", "slow", "fast"):
            for n in (14, 16, 18):
                await cold_start(bench, corner_params(corner), n, f"{corner}_n{n}", seed=10 + n)
        # A slow-corner mismatch sample of the detector with its bias, receiver and pads measured o = -218 at
        # the trim, past what a plain count of equal bits allows. It and its mirror must lock as any chip.
        for label, code in (("slow_offset_low", -218), ("slow_offset_high", 218)):
            await cold_start(bench, with_offset(corner_params("slow"), code), 16, label, seed=31)
    if selected in ("all", "cal"):
        # the whole table too fast, and too slow
        await expect_cal_fail(bench, scaled(tt, 2.0), "reference_low")
        await expect_cal_fail(bench, scaled(tt, 0.5), "reference_high")
        # both sides of each threshold, beyond the guard of the sizing window
        await expect_cal_fail(bench, target_at(tt, 15, 100), "code_100")
        await expect_pass(bench, target_at(tt, 15, 420), "code_420")
        await expect_pass(bench, target_at(tt, 0, 1630), "code_1630")
        await expect_cal_fail(bench, target_at(tt, 0, 1950), "code_1950")
        # no fb at all, so every count times out
        await expect_cal_fail(bench, tt, "fb_stuck", cycles=1200, fb_stuck=True)
    if selected in ("all", "registers"):
        await registers_case(bench, tt)
        for kind in ("n_sel", "manual start"):
            for edge in range(BIAS_EDGES[0], BIAS_EDGES[1] + 1):
                await bias_write(bench, tt, edge, kind)
    if selected in ("all", "events"):
        await n_sel_write(bench, tt)
        await phase_jump(bench, tt)
        await dac_end(bench, tt, "high")
        await dac_end(bench, tt, "low")
    if selected in ("all", "ramp"):
        # 165 K in 240 us, far faster than a die warms
        await temperature_ramp(bench, tt, -40.0, 125.0, 12000, "warming")
        await temperature_ramp(bench, tt, 125.0, -40.0, 12000, "cooling")

    bench.figure("releases", bench.releases)
    bench.figure("checks", bench.checks)
    bench.figure("failures", bench.failures)
    bench.figure("unknown_outputs", bench.unknown_outputs)
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "w") as handle:
            json.dump(bench.figures, handle, indent=1)
