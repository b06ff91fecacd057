#!/usr/bin/env python3
import argparse
import math
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import measure, spice  # noqa: E402

T_REF = 20e-9
T_FALL = 2e-9                  # first falling clk edge, the first decision
T_STOP = T_FALL + 2.5 * T_REF + 1e-9   # three decisions and the rising edge after the last
T_STEP = 2e-12
C_SOURCE = 250e-15             # integrator capacitor on each input
V_SMALL = 1e-3                 # decision-time input
V_FLIP = 5e-3                  # input of the copy whose bit changes between cycles
FLIP_BITS = [1, 0, 1]          # its input sign in successive cycles, changed while the comparator resets
R_FLIP = 10e3                  # and reaches the capacitors through this
LOAD_B = 15e-15                # feedback switch gate, logic inverter and wire
LOAD_BB = 10e-15               # feedback switch gate and wire
DRAIN_DROP = 0.45              # the pair integrates until its drains fall by about V_tn
NOISE_FREQUENCY = 1e9          # white region, above the flicker corner and below the poles


# MEASUREMENTS

def crossing_after(t, v, level, start, rising=True, stop=None):
    """First crossing of level after start (and before stop)."""
    times = measure.crossings(t, v, level, rising)
    times = times[times > start]
    if stop is not None:
        times = times[times <= stop]
    if times.size == 0:
        kind = "rising" if rising else "falling"
        raise measure.MeasurementError(f"no {kind} crossing of {level:.3g} V after {start:.6g} s")
    return float(times[0])


def decision_time(t, clk, winner, loser, vdd, edge):
    """From the falling clk edge at about edge to the winning output's rise; the loser must stay low."""
    level = vdd / 2
    start = crossing_after(t, clk, level, edge - 0.5e-9, rising=False)
    stop = start + T_REF / 2
    decided = crossing_after(t, winner, level, start, rising=True, stop=stop)
    window = (t >= start) & (t <= stop)
    if loser[window].max() >= level:
        raise measure.MeasurementError(f"both outputs rose after the clk edge at {start:.6g} s")
    return decided - start


def kickback(t, inp, inn, capacitance, start, stop):
    """Largest differential charge, C * (dvp - dvn), against the value at start, within [start, stop]."""
    if not stop > start:
        raise measure.MeasurementError(f"empty window {start:.6g} to {stop:.6g} s")
    before = float(measure.np.interp(start, t, inp - inn))
    window = (t >= start) & (t <= stop)
    if not window.any():
        raise measure.MeasurementError(f"no samples between {start:.6g} and {stop:.6g} s")
    change = (inp - inn)[window] - before
    return capacitance * float(change[measure.np.argmax(abs(change))])


def net_kickback(t, inp, inn, capacitance, start, stop):
    """Differential charge left after a whole cycle, C * (dvp - dvn) from start to stop."""
    if not t[0] <= start < stop <= t[-1]:
        raise measure.MeasurementError(f"window {start:.6g} to {stop:.6g} s is not inside the data")
    difference = inp - inn
    return capacitance * float(measure.np.interp(stop, t, difference) - measure.np.interp(start, t, difference))


def bit_timing(t, clk, b, level, start, bits):
    """Worst delay of b after a falling clk edge and least margin before the next rising edge.

    The first falling edge after start sets b, and each later one must move b to the next value of
    bits, exactly once, before the following rising edge.
    """
    falls = measure.crossings(t, clk, level, rising=False)
    falls = falls[falls > start]
    rises = measure.crossings(t, clk, level, rising=True)
    if falls.size < len(bits) + 1:
        raise measure.MeasurementError(f"{falls.size} falling clk edges for {len(bits)} bits")
    up = measure.crossings(t, b, level, rising=True)
    down = measure.crossings(t, b, level, rising=False)
    delays, margins = [], []
    for index, bit in enumerate(bits):
        edge = falls[index + 1]
        after = falls[index + 2] if index + 2 < falls.size else t[-1]
        later = rises[rises > edge]
        if later.size == 0:
            raise measure.MeasurementError(f"no rising clk edge after {edge:.6g} s")
        wanted, other = (up, down) if bit else (down, up)
        moves = wanted[(wanted > edge) & (wanted < after)]
        wrong = other[(other > edge) & (other < after)]
        if moves.size != 1 or wrong.size:
            raise measure.MeasurementError(f"b does not move once to {bit} after the clk edge at {edge:.6g} s")
        delays.append(moves[0] - edge)
        margins.append(later[0] - moves[0])
    return max(delays), min(margins)


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise measure.MeasurementError("no values")
    return max(values, key=abs)


def integrated_noise(density, window):
    """rms of white noise of one-sided density (V/sqrt(Hz)) averaged over a window of length window."""
    if not density > 0 or not window > 0:
        raise measure.MeasurementError(f"density {density} and window {window} must be positive")
    return density / math.sqrt(2 * window)


# DECKS

INVERTER = """
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bench_inv
"""


def copy(name, held):
    """One comparator and retime pair on its own clock buffers and source capacitors."""
    return f"""
* {name}
xclka_{name} clksrc clkmid_{name} vdd 0 bench_inv
xclkb_{name} clkmid_{name} clk_{name} vdd 0 bench_inv
cp_{name} inp_{name} 0 {C_SOURCE}
cn_{name} inn_{name} 0 {C_SOURCE}
xcomp_{name} inp_{name} inn_{name} clk_{name} outp_{name} outn_{name} vdd 0 comp
xret_{name} outp_{name} outn_{name} clk_{name} b_{name} bb_{name} vdd 0 retime
cb_{name} b_{name} 0 {LOAD_B}
cbb_{name} bb_{name} 0 {LOAD_BB}
""" + held


def flip_points(cm, side):
    """PWL of one input of the flip copy: each cycle's sign is set 7 ns before that cycle's strobe."""
    levels = [cm + side * (V_FLIP / 2 if bit else -V_FLIP / 2) for bit in FLIP_BITS]
    points = [f"0 {levels[0]:.6f}"]
    for index in range(1, len(levels)):
        change = T_FALL + index * T_REF - 7e-9
        points += [f"{change:.6e} {levels[index - 1]:.6f}", f"{change + 100e-12:.6e} {levels[index]:.6f}"]
    return " ".join(points)


def transient_deck(header, cells, table, vdd):
    cm = vdd / 2
    parts = [f"* comparator and retime testbench\n.include {header}\n.include {cells}\n", INVERTER, f"""
vdd vdd 0 {{vdd}}
vclk clksrc 0 PULSE({{vdd}} 0 {T_FALL - 50e-12:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})
"""]
    initial = []
    for name, sign in (("plus", 1), ("minus", -1)):
        parts.append(copy(name, ""))
        initial += [f"v(inp_{name})={cm + sign * V_SMALL / 2:.6f}", f"v(inn_{name})={cm - sign * V_SMALL / 2:.6f}"]
    flip = (f"vfp fpsrc 0 PWL({flip_points(cm, 1)})\n"
            f"vfn fnsrc 0 PWL({flip_points(cm, -1)})\n"
            f"rfp fpsrc inp_flip {R_FLIP}\nrfn fnsrc inn_flip {R_FLIP}\n")
    parts.append(copy("flip", flip))
    vectors = ["v(clk_plus)", "v(clk_flip)"]
    for name in ("plus", "minus", "flip"):
        vectors += [f"v(inp_{name})", f"v(inn_{name})", f"v(outp_{name})", f"v(outn_{name})",
                    f"v(b_{name})", f"v(bb_{name})"]
    vectors += ["v(xcomp_plus.sidep)", "v(xcomp_plus.siden)", "v(xcomp_plus.ck)"]
    parts.append(f"""
.ic {' '.join(initial)}
.options method=trap
.control
set num_threads=1
tran {T_STEP:.3e} {T_STOP:.6e} 0 {T_STEP:.3e}
set wr_singlescale
set wr_vecnames
wrdata {table} {' '.join(vectors)}
.endc
.end
""")
    return "".join(parts)


def input_pair(schematic):
    """The comp_pair subcircuit of the comparator's schematic.

    The drawn comparator is extracted flat, so the pair has no subcircuit of its own there. Its devices are
    the same, and a capacitance-only extraction adds no noise source, so the noise run takes the schematic's."""
    text = schematic.read_text()
    start = text.find(".subckt comp_pair")
    end = text.find(".ends comp_pair", start)
    if start < 0 or end < 0:
        raise measure.MeasurementError(f"{schematic}: no comp_pair subcircuit")
    return text[start:end + len(".ends comp_pair")] + "\n"


def pair_netlist(folder):
    """The schematic's input pair, written into the run folder for the noise run."""
    path = pathlib.Path(folder) / "comp_pair.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(input_pair(ROOT / "analog" / "comp.spice"))
    return path


def noise_deck(header, pair, vdd):
    """The input pair alone at the start of evaluation: tail on, drains at vdd through noiseless chokes."""
    return f"""* comparator input pair noise
.include {header}
.include {pair}
vdd vdd 0 {{vdd}}
vck ck 0 {{vdd}}
vcm cm 0 {{vdd/2}}
vin inp cm dc 0 ac 1
vinn inn cm dc 0
xpair inp inn ck sidep siden 0 comp_pair
lp sidep vdd 1m
ln siden vdd 1m
.options sparse
.control
set num_threads=1
noise v(sidep,siden) vin lin 3 {0.5 * NOISE_FREQUENCY:.3e} {1.5 * NOISE_FREQUENCY:.3e}
setplot noise1
let density = inoise_spectrum[1]
print density
.endc
.end
"""


# RUN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    args = parser.parse_args()

    entry = spice.corner(args.corner)
    vdd = entry["vdd"]
    folder = spice.workdir("comp", args.corner)
    header = spice.header(folder, args.corner)
    cells = spice.netlist(folder, ["comp", "retime"])
    table = folder / "comp.dat"
    spice.run(transient_deck(header, cells, table.name, vdd), folder, "comp")
    data = spice.read_table(table)
    t = data["time"]
    level = vdd / 2
    clk = data["v(clk_plus)"]

    # decision time at 1 mV, both signs
    times = [decision_time(t, clk, data["v(outp_plus)"], data["v(outn_plus)"], vdd, T_FALL),
             decision_time(t, clk, data["v(outn_minus)"], data["v(outp_minus)"], vdd, T_FALL)]
    print(f"comp_decision_ps = {max(times) * 1e12:.1f}")

    # kickback, peak and left after a whole cycle
    edge = crossing_after(t, clk, level, T_FALL - 0.5e-9, rising=False)
    kicks, nets = [], []
    for name in ("plus", "minus"):
        inp, inn = data[f"v(inp_{name})"], data[f"v(inn_{name})"]
        kicks.append(kickback(t, inp, inn, C_SOURCE, edge - 0.2e-9, edge + T_REF - 0.2e-9))
        nets.append(net_kickback(t, inp, inn, C_SOURCE, edge - 0.2e-9, edge + T_REF - 0.2e-9))
    print(f"comp_kick_fc = {worst(kicks) * 1e15:.3f}")
    print(f"comp_kick_net_fc = {worst(nets) * 1e15:.3f}")

    # bit timing: b follows each decision, then holds to the next falling edge
    delay, margin = bit_timing(t, data["v(clk_flip)"], data["v(b_flip)"], level, T_FALL - 0.5e-9,
                               FLIP_BITS[1:])
    bb = data["v(bb_flip)"]
    late = t > t[-1] - 0.2e-9
    if not (bb[late] < level).all():
        raise measure.MeasurementError("bb is not the inverse of b at the end of the run")
    print(f"retime_b_delay_ns = {delay * 1e9:.3f}")
    print(f"retime_b_margin_ns = {margin * 1e9:.3f}")

    # noise: white input-referred density, averaged over the integration phase
    noise = spice.run(noise_deck(header, pair_netlist(folder), vdd), folder, "noise")
    if "density" not in noise:
        raise spice.SimulationError("noise run printed no density")
    density = noise["density"]
    drains = (data["v(xcomp_plus.sidep)"] + data["v(xcomp_plus.siden)"]) / 2
    ck = data["v(xcomp_plus.ck)"]
    ck_edge = crossing_after(t, ck, level, T_FALL - 0.5e-9, rising=True)
    drained = crossing_after(t, drains, vdd - DRAIN_DROP, ck_edge, rising=False)
    window = drained - ck_edge
    print(f"comp_noise_density_nv = {density * 1e9:.2f}")
    print(f"comp_integration_ps = {window * 1e12:.1f}")
    print(f"comp_noise_uv = {integrated_noise(density, window) * 1e6:.1f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"comp_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"comp: {error}", file=sys.stderr)
        sys.exit(1)
