import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
WRAPPER = ROOT / "bench" / "cosim" / "loop_logic.sv"
SOURCES = [ROOT / "rtl" / name for name in ("loop_filter.sv", "lock_detect.sv", "dac_decode.sv")]

KP_STEP = 1 / 16      # 4.4 unsigned
KI_STEP = 1 / 256     # 0.8 unsigned
OFFSET_LIMIT = 256    # o in 1/256 units, the trim's whole range
GAIN_TOLERANCE = 0.02
KP_TRACK = 4.0        # LSB, the registers' tracking gains at reset
KI_TRACK = 0.19
RANGES = {1: 0, 2: 1, 8: 2, 32: 3}

# XSPICE order of the wrapper's output vector, most significant bit first
OUTPUTS = ["lost", "lock"] + [f"d{k}" for k in range(4, -1, -1)] + [f"t{k}" for k in range(62, -1, -1)]
INPUTS = ["rst_n", "b", "clk"]


class BuildError(RuntimeError):
    pass


def _gain(value, step, name):
    code = round(value / step)
    if not 0 < code <= 255:
        raise BuildError(f"{name} = {value} LSB does not fit 8 bits of {step} LSB")
    if abs(code * step - value) > GAIN_TOLERANCE * value:
        raise BuildError(f"{name} = {value} LSB is {code * step} LSB in fixed point, more than 2 % off")
    return code


def parameters(preset_code, offset, kp=KP_TRACK, ki=KI_TRACK, multiplier=1, state=None):
    """Wrapper parameters: offset is o in 1/256 units (an integer), kp and ki are in LSB.

    state, a dict with dac_code, integral, residue, last_bit, last_valid, history and lock, is the logic's state
    that the wrapper deposits at the release of rst_n, with preset_code as the filter's code.
    """
    if int(preset_code) != preset_code or not 0 <= preset_code <= 2047:
        raise BuildError(f"preset code {preset_code} is not an integer in 0..2047")
    if int(offset) != offset or not -OFFSET_LIMIT <= offset <= OFFSET_LIMIT:
        raise BuildError(f"offset {offset} is not an integer in -256..256 (units of 1/256)")
    if multiplier not in RANGES:
        raise BuildError(f"range multiplier {multiplier} is not one of {sorted(RANGES)}")
    values = {"PRESET_CODE": int(preset_code),
              "OFFSET": int(offset),
              "KP": _gain(kp, KP_STEP, "Kp"),
              "KI": _gain(ki, KI_STEP, "Ki"),
              "RANGE": RANGES[multiplier]}
    if state is not None:
        values.update(_state(state))
    return values


STATE_RANGES = {"dac_code": (0, 2047), "integral": (0, (1 << 17) - 1), "residue": (0, 63),
                "last_bit": (0, 1), "last_valid": (0, 1), "history": (0, (1 << 32) - 1), "lock": (0, 1)}


def _state(state):
    missing = sorted(set(STATE_RANGES) - set(state))
    if missing:
        raise BuildError(f"logic state lacks {', '.join(missing)}")
    for key, (low, high) in STATE_RANGES.items():
        value = state[key]
        if int(value) != value or not low <= value <= high:
            raise BuildError(f"logic state {key} = {value} is not an integer in {low}..{high}")
    # A decimal above 2^31 loses bits in iverilog's -P, so the history goes as a sized hex literal.
    return {"DEPOSIT": 1,
            "DAC_CODE": int(state["dac_code"]),
            "INTEGRAL": int(state["integral"]),
            "RESIDUE": int(state["residue"]),
            "LAST_BIT": int(state["last_bit"]),
            "LAST_VALID": int(state["last_valid"]),
            "HISTORY": f"32'h{int(state['history']):08x}",
            "LOCKED": int(state["lock"])}


def read_state(path):
    """Lines of the wrapper's state file, one a falling clock edge: time in s and the logic's state."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BuildError(f"no logic state file {path}")
    names = ["time", "code", "dac_code", "integral", "residue", "last_bit", "last_valid", "history", "lock", "lost"]
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != len(names):
            raise BuildError(f"{path}:{number}: {len(words)} fields, expected {len(names)}")
        try:
            values = [int(word) for word in words]
        except ValueError as error:
            raise BuildError(f"{path}:{number}: {error}") from error
        rows.append(dict(zip(names, values)))
    if not rows:
        raise BuildError(f"{path} is empty")
    for row in rows:
        row["time"] *= 1e-12
    return rows


def build(folder, preset_code, offset, kp=KP_TRACK, ki=KI_TRACK, multiplier=1, state=None):
    """Compiles the wrapper for one run and returns the path of the .vvp file that d_cosim loads."""
    folder = pathlib.Path(folder).resolve()
    inside = folder == ROOT or ROOT in folder.parents
    if inside and (ROOT / "build") not in [folder, *folder.parents]:
        raise BuildError(f"{folder} is in the source tree; compile under build/")
    folder.mkdir(parents=True, exist_ok=True)
    values = parameters(preset_code, offset, kp, ki, multiplier, state)
    target = folder / "loop_logic.vvp"
    command = ["iverilog", "-g2012", "-s", "loop_logic", "-o", str(target)]
    command += [f"-Ploop_logic.{key}={value}" for key, value in values.items()]
    command += [str(WRAPPER)] + [str(path) for path in SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BuildError(f"iverilog not found: {error}") from error
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise BuildError(f"iverilog failed ({result.returncode}): {result.stderr.strip()[:500]}")
    return target


def _instance(name, first, second, model, width=8):
    """One XSPICE instance with two node vectors, over continuation lines."""
    lines = [f"{name} ["]
    for nodes, close in ((first, "] ["), (second, f"] {model}")):
        lines += ["+ " + " ".join(nodes[start:start + width]) for start in range(0, len(nodes), width)]
        lines.append("+ " + close)
    return lines


def xspice_lines(vvp, clk="ref_clk", b="b", rst_n="rst_n", node="{signal}_n", name="logic", vdd=1.8):
    """d_cosim instance and bridges for a deck.

    Each output reaches its node inverted (node "t5_n" is high while t5 is low), so that the kit
    inverter the deck places after the bridge restores the polarity. The inversion is the XSPICE
    "~" on the d_cosim output, which costs no delay.
    """
    digital_in = [f"{name}_{signal}_d" for signal in INPUTS]
    digital_out = [f"{name}_{signal}_d" for signal in OUTPUTS]
    analog_out = [node.format(signal=signal) for signal in OUTPUTS]
    threshold = vdd / 2
    lines = [f"* LOGIC THROUGH D_COSIM ({pathlib.Path(vvp).name})",
             f"a{name}_in [{rst_n} {b} {clk}] [{' '.join(digital_in)}] {name}_adc",
             f".model {name}_adc adc_bridge in_low={threshold:g} in_high={threshold:g} "
             "rise_delay=10p fall_delay=10p"]
    lines += _instance(f"a{name}", digital_in, ["~" + net for net in digital_out], f"{name}_cosim")
    lines += [f'.model {name}_cosim d_cosim simulation="ivlng" '
              f'sim_args=["{pathlib.Path(vvp).resolve()}"] delay=100p']
    lines += _instance(f"a{name}_out", digital_out, analog_out, f"{name}_dac")
    lines += [f".model {name}_dac dac_bridge out_low=0 out_high={vdd:g} out_undef={threshold:g} "
              "t_rise=100p t_fall=100p"]
    return lines


def deck_lines(vvp, inputs=("ref_clk", "b", "rst_n"), vdd=1.8, inverter="drvinv", supply="vddd", ground="0",
               name="logic"):
    """xspice_lines with a kit inverter from each inverted node to the signal's own node (t0, d4, lock).

    inputs names the clock, bit and reset nodes in that order. With inverter=None the inverters are left
    to the deck.
    """
    clk, b, rst_n = inputs
    lines = xspice_lines(vvp, clk=clk, b=b, rst_n=rst_n, node="{signal}_n", name=name, vdd=vdd)
    if inverter:
        lines.append("* KIT INVERTERS AFTER THE BRIDGES")
        lines += [f"x{name}_{signal} {signal}_n {signal} {supply} {ground} {inverter}" for signal in OUTPUTS]
    return lines
