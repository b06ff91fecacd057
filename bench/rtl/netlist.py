import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# Outputs that drive a pin or the DCO, each of which must come straight from a flop.
REGISTERED = ("band", "cal_fail", "lock", "relock_req")
FLOP = re.compile(r"^sky130_fd_sc_hd__s?e?df\w*$")
FLOP_OUTPUTS = ("Q", "Q_N")


class NetlistError(RuntimeError):
    pass


def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    return path


# SYNTHESIS
def synthesise(folder, liberty, sources):
    """The logic mapped onto the kit's cells by Yosys; returns the Verilog and JSON netlists."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "ligclk_logic.v"
    described = folder / "ligclk_logic.json"
    for path in (netlist, described):
        if path.exists():
            path.unlink()
    script = folder / "synth.ys"
    script.write_text(f"""read_liberty -lib {liberty}
read_slang {" ".join(str(path) for path in sources)} --top ligclk_logic
synth -top ligclk_logic -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty}
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
write_verilog -noattr -noexpr {netlist}
write_json {described}
tee -o {folder / 'area.txt'} stat -liberty {liberty}
""")
    try:
        result = subprocess.run(["yosys", "-q", "-l", "yosys.log", str(script)], cwd=folder, capture_output=True,
                                text=True)
    except FileNotFoundError as error:
        raise NetlistError("yosys not found") from error
    (folder / "yosys.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise NetlistError(f"yosys exit {result.returncode}, see {folder / 'yosys.out'}")
    if not netlist.is_file() or not described.is_file():
        raise NetlistError("yosys wrote no netlist")
    return netlist, described


# OUTPUTS FROM FLOPS
def drivers(module):
    """Each net bit's driving cell type and pin, from the cells' port directions."""
    found = {}
    for name, cell in module.get("cells", {}).items():
        directions = cell.get("port_directions")
        if not directions:
            raise NetlistError(f"cell {name} has no port directions")
        for pin, bits in cell.get("connections", {}).items():
            if directions.get(pin) != "output":
                continue
            for bit in bits:
                if bit in found:
                    raise NetlistError(f"net {bit} has two drivers, {found[bit][2]} and {name}")
                found[bit] = (cell["type"], pin, name)
    return found


def unregistered(text, top="ligclk_logic", outputs=REGISTERED):
    """Bits of the outputs not driven straight from a flop's Q, in a Yosys JSON netlist; a dict by port."""
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"garbled netlist: {error}") from error
    module = design.get("modules", {}).get(top) if isinstance(design, dict) else None
    if not isinstance(module, dict):
        raise NetlistError(f"no module {top} in the netlist")
    ports = module.get("ports", {})
    driven = drivers(module)
    counts = {}
    for port in outputs:
        if port not in ports:
            raise NetlistError(f"no port {port} in {top}")
        if ports[port].get("direction") != "output":
            raise NetlistError(f"{port} is not an output of {top}")
        bad = 0
        for bit in ports[port]["bits"]:
            source = driven.get(bit) if isinstance(bit, int) else None
            if source is None or not FLOP.match(source[0]) or source[1] not in FLOP_OUTPUTS:
                bad += 1
        counts[port] = bad
    return counts
