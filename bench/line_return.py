import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bench import spice  # noqa: E402

STEP_V = 0.01         # vsso and vddo against vssa
UNARY_ON = 32         # code 1024
RETURNS = ("vssa", "vsso")


# MEASUREMENTS

def change_pct(before, after):
    """Relative change of a current between two operating points, in %."""
    values = (float(before), float(after))
    if not all(math.isfinite(value) for value in values) or values[0] <= 0 or values[1] <= 0:
        raise ValueError(f"currents of {before} and {after} A are not both positive")
    return (values[1] / values[0] - 1) * 100


def ring_current(printed, index):
    """The tuning current that the ring's mirror and the DAC sink from itune, at one operating point."""
    try:
        return abs(printed[f"i_base_{index}"]) + abs(printed[f"i_dac_{index}"])
    except KeyError as error:
        raise ValueError(f"operating point {index} printed no {error}") from error


# DECK

def deck(header, cells, vdd, line_return):
    """The bias on vdda and vssa, the DAC at code 1024 and the ring on vddo and vsso, with the bias's line
    ground on line_return, then vsso and vddo stepped against vssa."""
    ground = {"vssa": "0", "vsso": "vsso"}[line_return]
    unary = " ".join(["vddo"] * UNARY_ON + ["vsso"] * (63 - UNARY_ON))
    return f"""* line return check, lines on {line_return}
.include {header}
.include {cells}
.options klu

* SUPPLIES
vdda vdda 0 {vdd}
vbounce vsso 0 0
vosc vddo vsso {vdd}
vfast fast 0 0

* BIAS
xbias fast nbias pbias nbias_dco nbias_dac vdda 0 {ground} bias
cnbias nbias 0 10f $ wire estimate, line to the detector
cpbias pbias 0 10f $ wire estimate, line to the detector

* DAC AND RING
xdac {unary} vsso vsso vsso vsso vsso itune_dac nbias_dac fast vddo vsso dac
vitune itune itune_dac 0
xdco itune vsso vsso vsso vsso nbias_dco out vddo vsso dco

.control
set num_threads=1
option numdgt=7
op
let i_base_0 = @m.xdco.xbase.msky130_fd_pr__nfet_01v8[id]
let i_dac_0 = i(vitune)
print i_base_0 i_dac_0
alter vbounce dc={STEP_V}
op
let i_base_1 = @m.xdco.xbase.msky130_fd_pr__nfet_01v8[id]
let i_dac_1 = i(vitune)
print i_base_1 i_dac_1
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    entry = spice.corner(args.corner)
    folder = spice.workdir("line_return", entry["name"])
    header = spice.header(folder, entry["name"])
    cells = spice.netlist(folder, ["bias", "dac", "dco"])
    for line_return in RETURNS:
        printed = spice.run(deck(header, cells, entry["vdd"], line_return), folder, f"return_{line_return}")
        before, after = ring_current(printed, 0), ring_current(printed, 1)
        print(f"ring_current_{line_return}_ua = {before * 1e6:.4f}")
        print(f"ring_step_{line_return}_pct = {change_pct(before, after):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"line return check failed: {error}", file=sys.stderr)
        sys.exit(1)
