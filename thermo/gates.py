"""The controller as a gate-level netlist on the kit's standard cells, for transistor runs.

Yosys maps the RTL onto sg13g2_stdcell, and the cells are written as SPICE instances
in the pin order of the kit's transistor netlist, so a deck that includes that file
simulates the controller on transistors.
"""

import json
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/thermo_controller.sv"


def kit_cells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"


def liberty():
    return kit_cells() / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def spice_library():
    return kit_cells() / "spice/sg13g2_stdcell.spice"


def pin_orders(text):
    """Pins of each .subckt of the kit's netlist, in order."""
    orders = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            orders[words[1]] = words[2:]
    return orders


def synthesize(folder, rtl=RTL, top="thermo_controller"):
    """Run Yosys in folder and return its JSON netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = "\n".join([
        f"read_slang {rtl}",
        f"hierarchy -top {top}",
        f"synth -top {top} -flatten",
        f"dfflibmap -liberty {liberty()}",
        f"abc -liberty {liberty()}",
        "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        "insbuf -buf sg13g2_buf_1 A X",
        f"write_json {folder / 'controller.json'}",
        "",
    ])
    (folder / "synth.ys").write_text(script)
    done = subprocess.run(["yosys", "-q", "-s", "synth.ys", "-l", "synth.log"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"yosys failed: {(done.stdout + done.stderr)[-600:]}")
    return json.loads((folder / "controller.json").read_text())


def bit_names(module):
    """Net name of every bit: a port bit by its port (bus bits as name and index), else n<bit>."""
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = name if len(bits) == 1 else f"{name}{index}"
    return names


def ports(module):
    """Top pins, bus bits most significant first, in the RTL's port order."""
    pins = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        pins += [name] if len(bits) == 1 else [f"{name}{index}" for index in reversed(range(len(bits)))]
    return pins


def subcircuit(netlist, top="thermo_controller", library=None):
    """SPICE subcircuit of the mapped controller, pins as ports() and then VDD VSS."""
    module = netlist["modules"][top]
    orders = pin_orders(Path(library or spice_library()).read_text())
    names = bit_names(module)
    lines = [f".subckt {top} {' '.join(ports(module))} VDD VSS"]
    counts = {}
    for index, (instance, cell) in enumerate(sorted(module["cells"].items(), key=lambda item: item[0])):
        kind = cell["type"]
        if kind not in orders:
            raise RuntimeError(f"cell {kind} of {instance} is not in the kit's transistor netlist")
        nodes = []
        for pin in orders[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1 or not isinstance(bits[0], int):
                raise RuntimeError(f"pin {pin} of {instance} ({kind}) is unconnected or constant")
            nodes.append(names.get(bits[0], f"n{bits[0]}"))
        counts[kind] = counts.get(kind, 0) + 1
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", counts


def flip_flops(counts):
    return sum(number for kind, number in counts.items() if re.match(r"sg13g2_(s?df|dl)", kind))
