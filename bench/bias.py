import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bench import spice  # noqa: E402

CROSS = {
    "ss_cold": {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "ff_hot": {"name": "ff_hot", "process": "ff", "vdd": 1.89, "temp": 125, "res": "low", "cap": "low"},
}
# The DAC's current spikes by about 1 % for a fraction of a ns when fast falls, the sinks' gate-drain charge
# as their line steps, so the settling figure keeps to the bias block's own lines.
LINES = ("nbias", "pbias", "dco", "dac")
FILTER_NODES = {"dco": ("xbias.ndco", "nbias_dco"), "dac": ("xbias.ndac", "nbias_dac"),
                "unary": ("xdac.nunary_diode", "xdac.nunary")}  # diode node, filtered line
FILTERED = tuple(FILTER_NODES)
MID_CODE = " ".join(["vdd"] * 32 + ["0"] * 36)  # code 1024, 32 unary cells on
RAMPS_NS = (10, 1000)
WAIT_NS = 1280        # 64 reference cycles of bias wait with fast high
AFTER_NS = 1500       # run on after fast falls
TOLERANCE = 0.01      # settled within 1 % of the operating-point current


# MEASUREMENTS

def corner_frequency(freq, gain):
    """-3 dB frequency of a low-pass magnitude response, by log interpolation."""
    freq = np.asarray(freq, dtype=float)
    gain = np.abs(np.asarray(gain, dtype=float))
    if freq.size < 2 or freq.shape != gain.shape or not np.all(np.isfinite(gain)) or np.any(np.diff(freq) <= 0):
        raise ValueError("corner_frequency needs matching finite arrays on a rising frequency axis")
    level = gain[0] / math.sqrt(2.0)
    below = np.nonzero(gain < level)[0]
    if gain[0] <= 0 or below.size == 0 or below[0] == 0:
        raise ValueError("response never falls 3 dB below its first point")
    k = below[0]
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = math.log(gain[k - 1]), math.log(gain[k])
    return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))


def settle_time(time, value, final, tolerance, start):
    """Time after start beyond which value stays within tolerance of final.

    A run that ends outside the band gives its whole length after start, a lower bound."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape or not np.all(np.isfinite(value)) or final == 0:
        raise ValueError("settle_time needs matching finite arrays and a non-zero final value")
    outside = np.nonzero(np.abs(value - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        return time[-1] - start
    return max(time[last + 1] - start, 0.0)


def error_at(time, value, final, at):
    """Error of value against final at time at, in %, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if (time.size < 2 or time.shape != value.shape or not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0)
            or not time[0] <= at <= time[-1] or not math.isfinite(final) or final == 0):
        raise ValueError("error_at needs matching finite arrays on a rising time axis that spans the instant, "
                         "and a non-zero final value")
    return 100 * (float(np.interp(at, time, value)) / final - 1)


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = [float(error) for error in errors]
    if not errors or not all(math.isfinite(error) for error in errors):
        raise ValueError("worst needs finite errors")
    return max(errors, key=abs)


def value_at(freq, density, target):
    """Noise density at one frequency, by log-log interpolation."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or freq.shape != density.shape or not np.all(density > 0) or not freq[0] <= target <= freq[-1]:
        raise ValueError("value_at needs a positive density whose frequency axis spans the target")
    return math.exp(np.interp(math.log(target), np.log(freq), np.log(density)))


# DECK

def filter_sweeps():
    """ac sweep of each line filter, driven alone at its diode node."""
    lines = []
    for name, (diode, line) in FILTER_NODES.items():
        lines += [f"alter @iac{name}[acmag]=1", "ac dec 40 100 10g", f"let filter = mag(v({line})/v({diode}))",
                  f"wrdata filter_{name}.txt filter", f"alter @iac{name}[acmag]=0"]
    return "\n".join(lines)


def deck(header, cells, vdd):
    drives = "\n".join(f"iac{name} 0 {diode} dc 0 ac 0" for name, (diode, _) in FILTER_NODES.items())
    return f"""* bias bench
.include {header}
.include {cells}
.options method=trap
.param vdd={vdd}
.param ramp={RAMPS_NS[0]}n

* SUPPLY AND FAST
vsup vdd 0 dc {{vdd}} ac 1 pwl(0 0 {{ramp}} {{vdd}})
vcell vdd vddc 0
vfastin fastin 0 dc {{vdd}} pulse(0 {{vdd}} {{ramp+{WAIT_NS}n}} 100p 100p 1 2)
xfn fast fastin 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp fast fastin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cfast fast 0 5f  $ wire estimate

xbias fast nbias pbias nbias_dco nbias_dac vddc 0 0 bias

* DAC AT MID CODE
* The DAC's output goes into a source that the .control section sets to the dump node's voltage, which the
* DAC holds at itune's voltage.
xdac {MID_CODE} itune nbias_dac fast vdd 0 dac
viunary itune 0 dc 0.6

* FILTER DRIVES
* Each filter is driven at its diode node with the supply quiet, since the DAC's dump device couples the
* supply onto its line past the bars.
{drives}

* LINE LOADS
* Gate loads are assumptions until the blocks exist: gm and fbdac mirrors about 2 pF on nbias and pbias,
* and the DCO's starving mirror 1 pF. The DAC loads its own line. Each line also crosses the chip.
xgn 0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=14 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 2 pF of gate
xgp vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=15 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 2 pF of gate
xgd 0 nbias_dco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=7 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 1 pF of gate
cwn nbias 0 20f  $ wire estimate
cwp pbias 0 20f  $ wire estimate
cwd nbias_dco 0 20f  $ wire estimate
cwa nbias_dac 0 20f  $ wire estimate

* UNIT DEVICES
emid mid 0 vdd 0 0.5
vinbias mid dnbias 0
xunbias dnbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vipbias dpbias mid 0
xupbias dpbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vidco mid ddco 0
xudco ddco nbias_dco sudco 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrudco sudco 0 0 sky130_fd_pr__res_high_po w=1 l=180  $ one unit of the ring's base source, 60 kohm
vidac mid ddac 0
xudac ddac nbias_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
hsense sense 0 vidco 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let v_dump = v(xdac.dump)
print v_dump
alter viunary dc = v_dump
op
let i_nbias = abs(i(vinbias))
let i_pbias = abs(i(vipbias))
let i_dco = abs(i(vidco))
let i_dac = abs(i(vidac))
let i_unary = abs(i(viunary))
let i_cell = abs(i(vcell))
let gm_dco = @m.xudco.msky130_fd_pr__nfet_01v8[gm]
print i_nbias i_pbias i_dco i_dac i_unary i_cell gm_dco

noise v(sense) vsup dec 10 1k 10meg
setplot previous
wrdata noise_unit.txt onoise_spectrum
setplot const
noise v(nbias_dco) vsup dec 10 1k 10meg
setplot previous
wrdata noise_line.txt onoise_spectrum
setplot const
noise v(nbias) vsup dec 10 1k 10meg
setplot previous
wrdata noise_nbias.txt onoise_spectrum

setplot const
alter @vsup[acmag]=0
{filter_sweeps()}

setplot const
tran 2n {RAMPS_NS[0] + WAIT_NS + AFTER_NS}n uic
wrdata start_{RAMPS_NS[0]}.txt v(vdd) v(fast) i(vinbias) i(vipbias) i(vidco) i(vidac) i(viunary)

alterparam ramp={RAMPS_NS[1]}n
reset
op
let v_dump = v(xdac.dump)
alter viunary dc = v_dump
tran 2n {RAMPS_NS[1] + WAIT_NS + AFTER_NS}n uic
wrdata start_{RAMPS_NS[1]}.txt v(vdd) v(fast) i(vinbias) i(vipbias) i(vidco) i(vidac) i(viunary)
.endc
.end
"""


# RESULTS

def results(folder, operating, ramps=RAMPS_NS):
    found = {}
    current = {line: operating[f"i_{line}"] for line in LINES + FILTERED}
    for line in current:
        found[f"i_{line}_ua"] = current[line] * 1e6
    found["power_uw"] = operating["i_cell"] * operating["vdd"] * 1e6

    for name in FILTERED:
        table = spice.read_table(folder / f"filter_{name}.txt")
        found[f"fc_{name}_khz"] = corner_frequency(table["frequency"], table["filter"]) / 1e3

    unit = spice.read_table(folder / "noise_unit.txt")
    line = spice.read_table(folder / "noise_line.txt")
    unfiltered = spice.read_table(folder / "noise_nbias.txt")
    gm_over_i = operating["gm_dco"] / current["dco"]
    for label, target in (("100k", 1e5), ("1m", 1e6)):
        found[f"noise_dco_{label}"] = value_at(unit["frequency"], unit["onoise_spectrum"], target) / current["dco"]
        found[f"noise_line_dco_{label}"] = value_at(line["frequency"], line["onoise_spectrum"], target) * gm_over_i
        found[f"noise_line_nbias_{label}"] = (value_at(unfiltered["frequency"], unfiltered["onoise_spectrum"], target)
                                              * gm_over_i)

    wait = {name: [] for name in FILTERED}
    for ramp in ramps:
        table = spice.read_table(folder / f"start_{ramp}.txt")
        start = ramp * 1e-9
        longest = 0.0
        for name in LINES:
            longest = max(longest, settle_time(table["time"], np.abs(table[f"i(vi{name})"]), current[name],
                                               TOLERANCE, start))
        found[f"settle_{ramp}ns_ns"] = longest * 1e9
        for name in FILTERED:
            wait[name].append(error_at(table["time"], np.abs(table[f"i(vi{name})"]), current[name],
                                       (ramp + WAIT_NS) * 1e-9))

    # FILTERED LINES AT THE END OF THE WAIT
    for name in FILTERED:
        found[f"wait_error_{name}_pct"] = worst(wait[name])
    found["wait_error_pct"] = abs(worst(found[f"wait_error_{name}_pct"] for name in FILTERED))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()

    # The cross corners are not rows of the limits file, so the bench adds them to the runner's table.
    limits_corners = spice.corners
    spice.corners = lambda: {**limits_corners(), **CROSS}
    entry = spice.corner(args.corner)
    folder = spice.workdir("bias", entry["name"])
    header = spice.header(folder, entry["name"])
    cells = spice.netlist(folder, ["bias", "dac"])
    operating = spice.run(deck(header, cells, entry["vdd"]), folder, "bias")
    operating["vdd"] = entry["vdd"]
    for key, value in results(folder, operating).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
