import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bench import spice  # noqa: E402
from bench.behav import measure  # noqa: E402

BEHAV = ROOT / "bench" / "behav"
CORNER = "tt"
VDD = spice.corner(CORNER)["vdd"]
MID = VDD / 2
PS = 1e-12
NS = 1e-9

# DESIGN NUMBERS
I_GM = 200e-6
I_FB = 500e-9
C_INT = 250e-15
CLAMP = 0.4
T_LSB = 50 * PS
T_RESET = 150 * PS
T_REF = 20 * NS
I_LSB = 10e-6 / 1024
K_DCO = 78.125e3            # Hz per LSB at 800 MHz
N_DIV = 16
T_DIV = 400 * PS
T_MIRROR = 100e-12  # osc_behav tmirror: the ring lags a current step by this time constant
OSC_TABLE = (np.arange(9) * 2.5e-6, 720e6 + np.arange(9) * 20e6)


# DECKS

def clock(name, node, period, delay=1 * NS, high=None, edge=100 * PS):
    """A PULSE source with real edges behind 50 ohm; high is the width at mid-swing."""
    high = period / 2 if high is None else high
    return [f"V{name} {node}_source 0 PULSE(0 {VDD} {delay:.6g} {edge:.6g} {edge:.6g} "
            f"{high - edge:.6g} {period:.6g})",
            f"R{name} {node}_source {node} 50"]


def simulate(name, files, body, stop, step, probes, kit=False):
    folder = spice.workdir(f"behav_{name}", CORNER)
    lines = [f"* {name} stand-in check"]
    if kit:
        lines.append(f".include {spice.header(folder, CORNER)}")
    else:
        lines.append(f".param vdd={VDD}")
    lines += [f".include {BEHAV / (item + '.spice')}" for item in files]
    lines += ["Vdd vdd 0 {vdd}"] + body
    # trtol=1 is what ngspice sets itself in any deck holding an XSPICE device,
    # as the loop does, and the stand-ins need it for sub-picosecond timing.
    lines += [".options method=trap trtol=1", ".control", "set num_threads=1",
              f"tran {step:.6g} {stop:.6g}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata table.txt {' '.join(probes)}", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, name)
    table = spice.read_table(folder / "table.txt")
    return {key.lower(): value for key, value in table.items()}


def column(table, name):
    if name not in table:
        raise measure.MeasureError(f"no column {name}")
    return table[name]


def edges(table, node, edge="rise", level=MID):
    return measure.crossings(table["time"], column(table, f"v({node})"), level, edge)


# CHECKS
# Each check returns rows of (figure, value, low, high).

def check_refrx():
    body = clock("pad", "pad", T_REF)
    body += ["Cpad pad 0 1p",
             "xrx pad ref_clk vdd 0 refrx_behav",
             "Cload ref_clk 0 30f  $ wire estimate plus pfd, comp, retime and logic clock pins"]
    table = simulate("refrx", ["refrx"], body, 4 * T_REF, 10 * PS, ["v(pad)", "v(ref_clk)"])
    rise = edges(table, "ref_clk")
    fall = edges(table, "ref_clk", "fall")
    high = fall[fall > rise[0]][:len(rise) - 1] - rise[:len(rise) - 1]
    delay = rise - edges(table, "pad")[:len(rise)]
    slope = measure.transition_times(table["time"], table["v(ref_clk)"], 0.1 * VDD, 0.9 * VDD, "rise")
    return [("refrx_duty_percent", 100 * np.mean(high) / T_REF, 48, 52),
            ("refrx_delay_ps", np.mean(delay) / PS, 50, 400),
            ("refrx_rise_ps", np.max(slope) / PS, 30, 100)]


def check_pfd():
    cases = {"late": (1 * NS, "0", "0"), "early": (-1 * NS, "0", "0"),
             "cal": (1 * NS, "vdd", "0"), "hold": (1 * NS, "0", "vdd")}
    body, probes = [], []
    for case, (shift, cal, hold) in cases.items():
        body += clock(f"r{case}", f"ref_{case}", T_REF, delay=2 * NS)
        body += clock(f"f{case}", f"fb_{case}", T_REF, delay=2 * NS + shift)
        body += [f"xpfd_{case} ref_{case} fb_{case} {cal} {hold} up_{case} upb_{case} dn_{case} dnb_{case} "
                 "vdd 0 pfd_behav"]
        for pin in ("up", "upb", "dn", "dnb"):
            body.append(f"C{pin}_{case} {pin}_{case} 0 7f  $ gm switch gates plus wire estimate")
        probes += [f"v(up_{case})", f"v(dn_{case})"]
    table = simulate("pfd", ["pfd"], body, 3 * T_REF, 10 * PS, probes)

    def widths(case, pin):
        return measure.pulse_widths(table["time"], table[f"v({pin}_{case})"], MID)

    late = np.mean(widths("late", "up")) - np.mean(widths("late", "dn"))
    early = np.mean(widths("early", "dn")) - np.mean(widths("early", "up"))
    cal = np.mean(widths("cal", "up")) - np.mean(widths("cal", "dn"))
    held = max(np.max(table["v(up_hold)"]), np.max(table["v(dn_hold)"]))
    return [("pfd_late_up_minus_dn_ps", late / PS, 995, 1005),
            ("pfd_early_dn_minus_up_ps", early / PS, 995, 1005),
            ("pfd_reset_pulse_ps", np.mean(widths("late", "dn")) / PS, 0.9 * T_RESET / PS, 1.1 * T_RESET / PS),
            ("pfd_cal_up_minus_dn_ps", cal / PS, -1, 1),
            ("pfd_hold_peak_v", held, -0.01, 0.1 * VDD)]


PFET_UNIT = "sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"


def check_gm():
    ranges = {"00": 1, "01": 1 / 2, "10": 1 / 8, "11": 1 / 32}
    width = 2 * NS
    body, probes = [], []
    body += [f"Ven_source en_source 0 PULSE(0 {VDD} 2n 100p 100p {width - 100 * PS:.6g} 1)",
             "Ren en_source en 50",
             f"Venb_source enb_source 0 PULSE({VDD} 0 2n 100p 100p {width - 100 * PS:.6g} 1)",
             "Renb enb_source enb 50",
             "Vnbias nbias 0 0.7", "Vpbias pbias 0 1.0",
             "Icm cm 0 5u",
             f"xcm cm cm vdd vdd {PFET_UNIT} m=2 $ two units, the integrator's sense load at balance",
             "Icmhigh cmhigh 0 6u",
             f"xcmhigh cmhigh cmhigh vdd vdd {PFET_UNIT} m=2 $ as xcm, with the common mode high"]
    for code in ranges:
        r1 = "vdd" if code[0] == "1" else "0"
        r0 = "vdd" if code[1] == "1" else "0"
        body += [f"xgm{code} en enb {r1} {r0} p{code} n{code} cm nbias pbias vdd 0 gm_behav",
                 f"Vp{code} p{code} 0 {MID}", f"Vn{code} n{code} 0 {MID}"]
        probes += [f"i(Vp{code})", f"i(Vn{code})"]
    body += ["xgmcm en enb 0 0 pcm ncm cmhigh nbias pbias vdd 0 gm_behav",
             f"Vpcm pcm 0 {MID}", f"Vncm ncm 0 {MID}"]
    probes += ["i(Vncm)"]
    table = simulate("gm", ["gm"], body, 8 * NS, 5 * PS, probes, kit=True)
    rows = []
    for code, scale in ranges.items():
        source = measure.integral(table["time"], table[f"i(vp{code})"], 1 * NS, 6 * NS)
        sink = -measure.integral(table["time"], table[f"i(vn{code})"], 1 * NS, 6 * NS)
        expected = I_GM * scale * width
        rows.append((f"gm_source_charge_ratio_{code}", source / expected, 0.99, 1.01))
        rows.append((f"gm_sink_charge_ratio_{code}", sink / expected, 0.99, 1.01))
    idle = measure.integral(table["time"], table["i(vp00)"], 5 * NS, 8 * NS)
    trimmed = -measure.integral(table["time"], table["i(vncm)"], 1 * NS, 6 * NS)
    # A sense current of 6 uA instead of 5 uA gives the trim device 3 uA instead of 2.5 uA.
    rows.append(("gm_idle_charge_fc", idle / 1e-15, -0.01, 0.01))
    rows.append(("gm_trim_sink_ratio", trimmed / (I_GM * width) / (23 / 22.5), 0.995, 1.005))
    return rows


def check_integ():
    body = ["xstep p1 n1 cm1 vdd 0 integ_behav",
            "Ip1 0 p1 PULSE(0 1u 5n 100p 100p 9.9n 1)",
            "In1 n1 0 PULSE(0 1u 5n 100p 100p 9.9n 1)",
            "xclamp p2 n2 cm2 vdd 0 integ_behav",
            "Ip2 0 p2 PWL(0 0 5n 0 5.1n 100u 25n 100u 25.1n -100u)",
            "In2 n2 0 PWL(0 0 5n 0 5.1n 100u 25n 100u 25.1n -100u)",
            "xhold p3 n3 cm3 vdd 0 integ_behav vinit=0.16",
            "xcommon p4 n4 cm4 vdd 0 integ_behav",
            "Ip4 0 p4 PULSE(0 1u 5n 100p 100p 9.9n 1)",
            "In4 0 n4 PULSE(0 1u 5n 100p 100p 9.9n 1)",
            "Iref ref 0 5u",
            f"xref ref ref vdd vdd {PFET_UNIT} m=2 $ two units at half the 10 uA tail",
            "Ccm1 cm1 0 10f  $ gm trim gates plus wire estimate",
            "Ccm2 cm2 0 10f  $ gm trim gates plus wire estimate",
            "Ccm3 cm3 0 10f  $ gm trim gates plus wire estimate",
            "Ccm4 cm4 0 10f  $ gm trim gates plus wire estimate"]
    probes = ["v(p1)", "v(n1)", "v(cm1)", "v(p2)", "v(n2)", "v(p3)", "v(n3)", "v(p4)", "v(n4)", "v(cm4)",
              "v(ref)"]
    table = simulate("integ", ["integ"], body, 50 * NS, 20 * PS, probes, kit=True)
    time = table["time"]
    step = measure.sample(time, table["v(p1)"] - table["v(n1)"], [20 * NS])[0]
    high = measure.sample(time, table["v(p2)"] - table["v(n2)"], [24 * NS])[0]
    low = measure.sample(time, table["v(p2)"] - table["v(n2)"], [49 * NS])[0]
    held = table["v(p3)"] - table["v(n3)"]
    droop = held[0] - measure.sample(time, held, [45 * NS])[0]
    leak = droop * C_INT / 2 / (45 * NS)
    balance = measure.sample(time, table["v(cm1)"] - table["v(ref)"], [20 * NS])[0]
    rise = measure.sample(time, (table["v(p4)"] + table["v(n4)"]) / 2, [20 * NS, 4 * NS])
    fall = measure.sample(time, table["v(cm4)"], [20 * NS, 4 * NS])
    charge = 1e-6 * 10 * NS
    return [("integ_step_ratio", step / (2 * charge / C_INT), 0.99, 1.01),
            ("integ_clamp_high_v", high, CLAMP, CLAMP + 0.05),
            ("integ_clamp_low_v", low, -CLAMP - 0.05, -CLAMP),
            ("integ_start_v", held[0], 0.159, 0.161),
            ("integ_leak_na", leak / 1e-9, -0.1, 0.1),
            ("integ_common_step_mv", (rise[0] - rise[1]) / 1e-3, 39, 41),
            ("integ_cmfb_balance_mv", balance / 1e-3, -1, 1),
            ("integ_cmfb_step_mv", (fall[0] - fall[1]) / 1e-3, -100, -2)]


def check_fbdac():
    body = [f"Vs_source s_source 0 PULSE(0 {VDD} 5n 100p 100p 19.9n 1)",
            "Rs s_source s 50",
            f"Vsb_source sb_source 0 PULSE({VDD} 0 5n 100p 100p 19.9n 1)",
            "Rsb sb_source sb 50",
            "Vnbias nbias 0 0.7", "Vpbias pbias 0 1.0",
            "xfb s sb p n nbias pbias vdd 0 fbdac_behav",
            f"Vp p 0 {MID}", f"Vn n 0 {MID}"]
    table = simulate("fbdac", ["fbdac"], body, 45 * NS, 50 * PS, ["i(Vp)", "i(Vn)"])

    def mean(name, start, stop):
        return measure.integral(table["time"], table[name], start, stop) / (stop - start)

    return [("fbdac_high_intp_ratio", mean("i(vp)", 10 * NS, 20 * NS) / -I_FB, 0.995, 1.005),
            ("fbdac_high_intn_ratio", mean("i(vn)", 10 * NS, 20 * NS) / I_FB, 0.995, 1.005),
            ("fbdac_low_intp_ratio", mean("i(vp)", 30 * NS, 40 * NS) / I_FB, 0.995, 1.005),
            ("fbdac_low_intn_ratio", mean("i(vn)", 30 * NS, 40 * NS) / -I_FB, 0.995, 1.005)]


def check_comp():
    # Input of +1 mV, -1 mV, +10 uV and -10 uV, changed while the clock is high.
    steps = [1e-3, -1e-3, 10e-6, -10e-6]
    points, level = [(0, 0)], 0
    for index, value in enumerate(steps):
        start = index * T_REF + 3 * NS
        points += [(start, level), (start + 100 * PS, value / 2)]
        level = value / 2
    wave = " ".join(f"{instant:.6g} {value:.6g}" for instant, value in points)
    body = clock("clk", "clk", T_REF)
    body += [f"Vinp inp_source cm PWL({wave})", "Rinp inp_source inp 50",
             "Einn inn_source cm inp_source cm -1", "Rinn inn_source inn 50",
             f"Vcm cm 0 {MID}",
             "xcomp inp inn clk outp outn vdd 0 comp_behav",
             "Coutp outp 0 7f  $ retime input plus wire estimate",
             "Coutn outn 0 7f  $ retime input plus wire estimate"]
    table = simulate("comp", ["comp"], body, 4 * T_REF + 2 * NS, 10 * PS,
                     ["v(clk)", "v(outp)", "v(outn)"])
    falls = edges(table, "clk", "fall")[:4]
    rows, decided = [], []
    for index, value in enumerate(steps):
        winner = "outp" if value > 0 else "outn"
        loser = "outn" if value > 0 else "outp"
        rise = edges(table, winner)
        rise = rise[(rise > falls[index]) & (rise < falls[index] + 5 * NS)]
        other = measure.sample(table["time"], table[f"v({loser})"], [falls[index] + 5 * NS])[0]
        decided.append(rise.size == 1 and other < 0.1 * VDD)
        if rise.size:
            label = f"{abs(value) / 1e-6:.0f}uv"
            sign = "pos" if value > 0 else "neg"
            rows.append((f"comp_delay_{label}_{sign}_ps", (rise[0] - falls[index]) / PS, 20,
                         300 if abs(value) >= 1e-3 else 500))
    rises = edges(table, "clk")
    reset = np.concatenate([measure.sample(table["time"], table[f"v({pin})"], rises[:4] + 5 * NS)
                            for pin in ("outp", "outn")])
    rows.append(("comp_right_decisions", sum(decided), 4, 4))
    rows.append(("comp_reset_peak_v", np.max(reset), -0.01, 0.1 * VDD))
    return rows


def check_retime():
    body = clock("clk", "clk", T_REF)
    body += [f"Voutp outp_source 0 PULSE(0 {VDD} 11.1n 60p 60p 9.7n 40n)", "Routp outp_source outp 50",
             f"Voutn outn_source 0 PULSE(0 {VDD} 31.1n 60p 60p 9.7n 40n)", "Routn outn_source outn 50",
             "xret outp outn clk b bb vdd 0 retime_behav",
             "Cb b 0 10f  $ fbdac switch, logic flop and wire estimate",
             "Cbb bb 0 10f  $ fbdac switch and wire estimate"]
    table = simulate("retime", ["retime"], body, 5 * T_REF, 20 * PS, ["v(clk)", "v(b)", "v(bb)"])
    rises = edges(table, "clk")[1:5]
    values = measure.bits(table["time"], table["v(b)"], rises, MID, 0.3 * VDD)
    complement = measure.bits(table["time"], table["v(bb)"], rises, MID, 0.3 * VDD)
    changes = np.concatenate([edges(table, "b"), edges(table, "b", "fall")])
    before = [np.min(rises[rises > change]) - change for change in changes if np.any(rises > change)]
    return [("retime_pattern_errors", int(np.sum(values != [1, 0, 1, 0])), 0, 0),
            ("retime_complement_errors", int(np.sum(complement != [0, 1, 0, 1])), 0, 0),
            ("retime_stable_before_rise_ns", min(before) / NS, 8, 20)]


def detector_lines(case, shift):
    lines = clock(f"r{case}", f"ref_{case}", T_REF)
    lines += clock(f"f{case}", f"fb_{case}", T_REF, delay=1 * NS + shift)
    lines += [f"xpfd_{case} ref_{case} fb_{case} 0 0 up_{case} upb_{case} dn_{case} dnb_{case} vdd 0 pfd_behav",
              f"xgmup_{case} up_{case} upb_{case} 0 0 intp_{case} intn_{case} cmfb_{case} nbias pbias vdd 0 gm_behav",
              f"xgmdn_{case} dn_{case} dnb_{case} 0 0 intn_{case} intp_{case} cmfb_{case} nbias pbias vdd 0 gm_behav",
              f"xint_{case} intp_{case} intn_{case} cmfb_{case} vdd 0 integ_behav",
              f"xfb_{case} b_{case} bb_{case} intp_{case} intn_{case} nbias pbias vdd 0 fbdac_behav",
              f"xcomp_{case} intp_{case} intn_{case} ref_{case} outp_{case} outn_{case} vdd 0 comp_behav",
              f"xret_{case} outp_{case} outn_{case} ref_{case} b_{case} bb_{case} vdd 0 retime_behav",
              f"Cb_{case} b_{case} 0 5f  $ logic flop input",
              f"Cfb_{case} fb_{case} 0 15f  $ as the comparator and retime clock pins on the reference"]
    return lines


def check_detector():
    cycles, settle, count = 112, 10, 100
    shifts = {"late": 20 * PS, "early": -20 * PS}
    body = ["Vnbias nbias 0 0.7", "Vpbias pbias 0 1.0"]
    probes = []
    for case, shift in shifts.items():
        body += detector_lines(case, shift)
        probes += [f"v(ref_{case})", f"v(fb_{case})", f"v(b_{case})"]
    files = ["pfd", "gm", "integ", "fbdac", "comp", "retime"]
    table = simulate("detector", files, body, cycles * T_REF + 2 * NS, 1 * NS, probes, kit=True)
    rows = []
    for case in shifts:
        rises = edges(table, f"ref_{case}")
        measured = np.mean(edges(table, f"fb_{case}")[:rises.size] - rises)
        instants = rises[settle + 1:settle + 1 + count]
        values = measure.bits(table["time"], table[f"v(b_{case})"], instants, MID, 0.3 * VDD)
        found = measure.density(values)
        rows.append((f"detector_density_ratio_{case}", found / (measured / T_LSB), 0.95, 1.05))
    return rows


def check_dco():
    cases = {"band7": ("0", "vdd", "vdd", "vdd"), "band0": ("0", "0", "0", "0"),
             "band15": ("vdd", "vdd", "vdd", "vdd")}
    step = 60 * NS
    body, probes = [], []
    for case, bands in cases.items():
        current = f"PWL(0 10u {step:.6g} 10u {step + 100 * PS:.6g} 12.5u)" if case == "band7" else "DC 10u"
        body += [f"Itune_{case} tune_{case} 0 {current}",
                 f"xdco_{case} tune_{case} {' '.join(bands)} nbias out_{case} vdd 0 dco_behav",
                 f"Cout_{case} out_{case} 0 10f  $ div2 and clkdrv inputs plus wire estimate"]
        probes.append(f"v(out_{case})")
    body.append("Vnbias nbias 0 0.7")
    table = simulate("dco", ["dco"], body, 2 * step, 20 * PS, probes)

    def frequency(case, start, stop):
        rise = edges(table, f"out_{case}")
        rise = rise[(rise > start) & (rise < stop)]
        return 1 / np.mean(measure.periods(rise))

    mid = frequency("band7", 10 * NS, step)
    high = frequency("band7", step + 5 * NS, 2 * step)
    span = frequency("band0", 10 * NS, 2 * step) / frequency("band15", 10 * NS, 2 * step)
    slope = measure.transition_times(table["time"], table["v(out_band7)"], 0.1 * VDD, 0.9 * VDD, "rise")
    return [("dco_band7_mhz", mid / 1e6, 792, 808),
            ("dco_khz_per_lsb", (high - mid) / 256 / 1e3, 0.98 * K_DCO / 1e3, 1.02 * K_DCO / 1e3),
            ("dco_band_span", span, 2.95, 3.05),
            ("dco_rise_ps", measure.worst(slope, 75 * PS) / PS, 50, 100)]


def check_dac():
    codes = {"zero": 0, "mid": 32 * 42 + 21, "full": 2047}
    body = [f"Vhigh high_source 0 {VDD}", "Rhigh high_source high 50"]
    for case, code in codes.items():
        unary, binary = divmod(code, 32)
        pins = ["high" if index < unary else "0" for index in range(63)]
        pins += ["high" if binary >> index & 1 else "0" for index in range(5)]
        body += [f"xdac_{case} {' '.join(pins)} tune_{case} nbias 0 vdd 0 dac_behav",
                 f"Vtune_{case} tune_{case} 0 1.0"]
    body.append("Vnbias nbias 0 0.7")
    table = simulate("dac", ["dac"], body, 5 * NS, 50 * PS, [f"i(Vtune_{case})" for case in codes])
    rows = []
    for case, code in codes.items():
        sunk = -measure.sample(table["time"], table[f"i(vtune_{case})"], [4 * NS])[0]
        rows.append((f"dac_error_lsb_{case}", sunk / I_LSB - code, -0.5, 0.5))
    return rows


def check_div2():
    cases = {"800": 1.25 * NS, "2400": 1 / 2.4e9}
    body, probes = [], []
    for case, period in cases.items():
        body += clock(f"c{case}", f"clk_{case}", period, delay=0.5 * NS, edge=min(100 * PS, period / 5))
        body += [f"xdiv_{case} clk_{case} q_{case} qb_{case} vdd 0 div2_behav",
                 f"Cq_{case} q_{case} 0 7f  $ div789 clock input plus wire estimate",
                 f"Cqb_{case} qb_{case} 0 2f  $ wire estimate"]
        probes += [f"v(clk_{case})", f"v(q_{case})", f"v(qb_{case})"]
    table = simulate("div2", ["div2"], body, 30 * NS, 5 * PS, probes)
    rows = []
    for case, period in cases.items():
        ratio = np.mean(measure.periods(edges(table, f"q_{case}")[2:])) / period
        rise = edges(table, f"q_{case}")[2:]
        fall = edges(table, f"q_{case}", "fall")
        duty = np.mean(fall[fall > rise[0]][:rise.size - 1] - rise[:-1]) / (2 * period)
        rows.append((f"div2_ratio_{case}", ratio, 1.999, 2.001))
        rows.append((f"div2_duty_percent_{case}", 100 * duty, 45, 55))
    return rows


def check_div789():
    cases = {"7": ("0", "n0_late"), "8": ("0", "vdd"), "9": ("vdd", "0")}
    period = 2.5 * NS
    release = 20.2 * NS
    body = clock("clk", "clk", period, delay=0.5 * NS)
    body += [f"Vrst rst_source 0 PWL(0 0 {release:.6g} 0 {release + 100 * PS:.6g} {VDD})",
             "Rrst rst_source rst_n 50",
             f"Vlate late_source 0 PWL(0 0 60n 0 60.1n {VDD})", "Rlate late_source n0_late 50"]
    probes = ["v(clk)", "v(rst_n)"]
    for case, (n1, n0) in cases.items():
        body += [f"xdiv_{case} clk {n1} {n0} rst_n fb_{case} vdd 0 div789_behav",
                 f"Cfb_{case} fb_{case} 0 7f  $ pfd input plus wire estimate"]
        probes.append(f"v(fb_{case})")
    table = simulate("div789", ["div789"], body, 200 * NS, 10 * PS, probes)
    released = edges(table, "rst_n")[0]
    clocks = edges(table, "clk")
    clocks = clocks[clocks > released]
    rows = []
    for case in cases:
        modulus = int(case)
        rise = edges(table, f"fb_{case}")
        early = np.max(table[f"v(fb_{case})"][table["time"] < released])
        error = measure.worst(measure.periods(rise, 3) - modulus * period, 0)
        rows.append((f"div789_period_error_ps_{case}", error / PS, -0.5, 0.5))
        rows.append((f"div789_first_edge_delay_ps_{case}", (rise[0] - clocks[modulus - 1]) / PS, 10, 200))
        rows.append((f"div789_reset_peak_v_{case}", early, -0.01, 0.1 * VDD))
    return rows


def check_clkdrv():
    body = clock("in", "in", 1.25 * NS)
    body += ["Vdrv vdd_drv 0 {vdd}",
             "xdrv in out vdd_drv 0 clkdrv_behav",
             "Cload out 0 200f"]
    table = simulate("clkdrv", ["clkdrv"], body, 20 * NS, 5 * PS, ["v(in)", "v(out)", "i(Vdrv)"])
    time, out = table["time"], table["v(out)"]
    rise = measure.transition_times(time, out, 0.1 * VDD, 0.9 * VDD, "rise")
    fall = measure.transition_times(time, out, 0.1 * VDD, 0.9 * VDD, "fall")
    outs = edges(table, "out")
    delay = outs - edges(table, "in")[:outs.size]
    power = -VDD * measure.integral(time, table["i(vdrv)"], 5 * NS, 15 * NS) / (10 * NS)
    return [("clkdrv_rise_ps", np.max(rise) / PS, 20, 100),
            ("clkdrv_fall_ps", np.max(fall) / PS, 20, 100),
            ("clkdrv_delay_ps", np.mean(delay) / PS, 50, 400),
            ("clkdrv_power_mw", power / 1e-3, 0.3, 2.0)]


def check_bias():
    body = [f"Vfast fast_source 0 PULSE({VDD} 0 1u 100p 100p 1 2)", "Rfast fast_source fast 50",
            "xquick fast nq pq dcoq dacq vdd 0 0 bias_behav tstart=200n",
            "xslow 0 ns ps dcos dacs vdd 0 0 bias_behav tstart=200n",
            f"Vdn dn 0 {MID}", f"Vdp dp 0 {MID}", f"Vline line 0 {MID}",
            "xmn dn nq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit nfet",
            "xmp dp pq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pfet",
            "xmd line dcoq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit nfet"]
    probes = ["i(Vdn)", "i(Vdp)", "i(Vline)", "v(nq)", "v(dcoq)", "v(ns)", "v(dcos)"]
    table = simulate("bias", ["bias"], body, 2e-6, 5 * NS, probes, kit=True)
    time = table["time"]

    def at(name, instant):
        return measure.sample(time, table[name], [instant])[0]

    return [("bias_nfet_ua", -at("i(vdn)", 2e-6) / 1e-6, 9.5, 10.5),
            ("bias_pfet_ua", at("i(vdp)", 2e-6) / 1e-6, 9.5, 10.5),
            ("bias_dco_line_ua", -at("i(vline)", 2e-6) / 1e-6, 9.5, 10.5),
            ("bias_fast_lag_mv", (at("v(nq)", 0.9e-6) - at("v(dcoq)", 0.9e-6)) / 1e-3, -2, 2),
            ("bias_slow_lag_mv", (at("v(ns)", 0.9e-6) - at("v(dcos)", 0.9e-6)) / 1e-3, 100, 2000)]


def osc_frequency(current):
    return np.interp(current, *OSC_TABLE)


def check_osc():
    release, cycles = 50 * NS, 140
    before, after = 10e-6, 11.25e-6
    jump = release + (cycles + 2) * T_REF + 7 * NS
    ramp = 100 * PS
    stop = jump + 12 * T_REF
    body = [f"Vrst rst_source 0 PWL(0 0 {release:.6g} 0 {release + 100 * PS:.6g} {VDD})",
            "Rrst rst_source rst_n 50",
            f"Itune tune 0 PWL(0 {before:.6g} {jump:.6g} {before:.6g} {jump + ramp:.6g} {after:.6g})",
            "xosc tune rst_n fb vdd 0 osc_behav",
            "Cfb fb 0 7f  $ pfd input plus wire estimate"]
    table = simulate("osc", ["osc"], body, stop, 20 * PS, ["v(rst_n)", "v(fb)"])
    time = table["time"]
    released = edges(table, "rst_n")[0]
    rise = edges(table, "fb")
    slow, fast = N_DIV / osc_frequency(before), N_DIV / osc_frequency(after)
    steady = measure.periods(rise[rise < jump], cycles + 1)[:cycles]
    # Phase left at the jump, then the ramp at the mean of the two frequencies.
    last = rise[rise < jump][-1]
    left = 1 - (jump - last) / slow
    middle = (osc_frequency(before) + osc_frequency(after)) / 2 / N_DIV
    left -= ramp * middle
    left += (osc_frequency(after) - osc_frequency(before)) / N_DIV * (T_DIV + T_MIRROR)
    straddle = jump + ramp + left * fast - last
    later = rise[rise > jump]
    points = np.count_nonzero((time > released + T_REF) & (time < jump))
    span = (jump - released - T_REF) / T_REF
    shape = measure.transition_times(time, table["v(fb)"], 0.1 * VDD, 0.9 * VDD, "rise")
    return [("osc_period_error_ps", measure.worst(steady - slow, 0) / PS, -0.05, 0.05),
            ("osc_first_edge_error_ps", (rise[0] - released - slow - T_DIV) / PS, -2, 2),
            ("osc_reset_peak_v", np.max(table["v(fb)"][time < released]), -0.01, 0.1 * VDD),
            ("osc_straddle_error_ps", (later[0] - last - straddle) / PS, -0.1, 0.1),
            ("osc_step_period_error_ps", measure.worst(np.diff(later[:4]) - fast, 0) / PS, -0.05, 0.05),
            ("osc_points_per_cycle", points / span, 1, 1500),
            ("osc_rise_ps", np.mean(shape) / PS, 54, 66)]


def check_chain():
    # Every stand-in in one deck with the PDK loaded, as the loop holds them.
    files = ["bias", "refrx", "pfd", "gm", "integ", "fbdac", "comp", "retime", "dco", "dac", "div2",
             "div789", "clkdrv", "osc"]
    release = 10 * NS
    body = clock("pad", "pad", T_REF)
    body += ["Cpad pad 0 1p",
             "xbias vdd nbias pbias nbias_dco nbias_dac vdd 0 0 bias_behav",
             "xrx pad ref_chain vdd 0 refrx_behav"]
    body += [line for line in detector_lines("chain", 0) if not line.startswith(("Vrchain", "Rrchain", "Vfchain", "Rfchain"))]
    body += [f"Vrst rst_source 0 PWL(0 0 {release:.6g} 0 {release + 100 * PS:.6g} {VDD})",
             "Rrst rst_source rst_n 50",
             "xdac " + " ".join(["vdd"] * 32 + ["0"] * 36) + " tune nbias_dac vdd vdd 0 dac_behav",
             "xdco tune 0 vdd vdd vdd nbias_dco clk vdd 0 dco_behav",
             "xdiv2 clk half halfb vdd 0 div2_behav",
             "xdiv789 half 0 vdd rst_n fb_chain vdd 0 div789_behav",
             "xdrv clk out vdd 0 clkdrv_behav",
             "Cout out 0 200f",
             "Itune tune_osc 0 10u",
             "xosc tune_osc rst_n fb_osc vdd 0 osc_behav",
             "Cfb_osc fb_osc 0 7f  $ pfd input plus wire estimate"]
    table = simulate("chain", files, body, 95 * NS, 25 * PS, ["v(clk)", "v(fb_chain)", "v(fb_osc)", "v(b_chain)"],
                     kit=True)
    clocks = edges(table, "clk")
    dco = np.mean(measure.periods(clocks[clocks > release]))
    chain = np.mean(measure.periods(edges(table, "fb_chain"), 3))
    osc = measure.worst(measure.periods(edges(table, "fb_osc"), 3) - N_DIV / osc_frequency(10e-6), 0)
    return [("chain_fb_period_ratio", chain / (N_DIV * dco), 0.9999, 1.0001),
            ("chain_osc_period_error_ps", osc / PS, -0.05, 0.05)]


CHECKS = {"refrx": check_refrx, "pfd": check_pfd, "gm": check_gm, "integ": check_integ,
          "fbdac": check_fbdac, "comp": check_comp, "retime": check_retime,
          "detector": check_detector, "dco": check_dco, "dac": check_dac, "div2": check_div2,
          "div789": check_div789, "clkdrv": check_clkdrv, "bias": check_bias, "osc": check_osc, "chain": check_chain}


def main(names):
    unknown = [name for name in names if name not in CHECKS]
    if unknown:
        print(f"unknown check: {' '.join(unknown)}")
        return 2
    failed = []
    for name in names or CHECKS:
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            rows = CHECKS[name]()
        except (spice.SimulationError, measure.MeasureError, OSError, KeyError, IndexError,
                ValueError) as error:
            print(f"# {name}: FAIL, {error}")
            failed.append(name)
            continue
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
        for figure, value, low, high in rows:
            verdict = "ok" if low <= value <= high else "FAIL"
            print(f"{figure} = {value:.6g}  # {verdict}, {low:g} to {high:g}")
            if verdict != "ok":
                failed.append(figure)
        print(f"cpu_seconds_{name} = {cpu:.1f}")
    print(f"# {'FAIL: ' + ' '.join(failed) if failed else 'all checks pass'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
