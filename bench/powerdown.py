#!/usr/bin/env python3
"""Power-down current of the whole IP: analog macro and controller on transistors, en low, clock running."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thermo import gates, measures, spice  # noqa: E402

TOP = ROOT / "spice/ondie_thermo.sp"
PERIOD = 4e-6
CLOCK_START = 2e-6
WINDOW = (20e-6, 32e-6)
CONTROLLER_OUT = ["pwr_on", "run", "int_rst", "sel_vbe", *(f"unit{k}" for k in range(6)), "chop"]
TRIM_CODE = 37


def corner():
    names = ("CORNER", "VDD", "VDDD", "DIR", "HEADER", "NETLIST")
    missing = [name for name in names if f"SIGNOFF_{name}" not in os.environ]
    if missing:
        raise SystemExit(f"powerdown: run under signoff, which sets SIGNOFF_{', SIGNOFF_'.join(missing)}")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def deck(where, controller):
    vddd = float(where["vddd"])
    lines = [
        "* powerdown: whole IP with en low and the clock running",
        f".include {where['header']}",
        f".include {where['cells']}",
        f".include {gates.spice_library()}",
        f".include {TOP}",
        controller,
        "* Supplies ramp up from zero and the run starts from uic, so every latch",
        "* powers up as on a die instead of from a failed operating point.",
        "vdda VDDA 0 pwl(0 0 3u {vdd})",
        "vddd VDDD 0 pwl(0 0 1u {vddd})",
        "",
        "* bench pins, through 1 kOhm with 5 ns edges",
        f"vclk clk_source 0 pulse(0 {vddd} {CLOCK_START} 5n 5n {PERIOD / 2 - 5e-9} {PERIOD})",
        f"vrst rst_source 0 pwl(0 0 1u {vddd})",
        "rclk clk_source clk 1k",
        "rrst rst_source rst_n 1k",
        "ren en 0 1k",
        "rmode mode 0 1k",
    ]
    for k in range(6):
        lines.append(f"rtrim{k} trim{k} {'host' if TRIM_CODE >> k & 1 else '0'} 1k")
    lines.append(f"vhost host 0 pwl(0 0 1u {vddd})")
    lines += [
        "",
        "* controller on the switched rail, with kit buffers at its outputs as the flow places them",
        "xcontroller clkc rst_n por_n mode comp " + " ".join(f"c_{name}" for name in CONTROLLER_OUT[:4])
        + " " + " ".join(f"c_unit{k}" for k in range(5, -1, -1)) + " c_chop "
        + " ".join(f"result{k}" for k in range(16, -1, -1)) + " drdy VDDC 0 thermo_controller",
    ]
    lines += [f"xbuf_{name} {name} c_{name} VDDC 0 sg13g2_buf_1" for name in CONTROLLER_OUT]
    lines += [
        "xdut VDDA 0 VDDD 0 VDDC clk en clkc por_n run pwr_on int_rst sel_vbe unit0 unit1 unit2 unit3 unit4 unit5 chop",
        "+ trim0 trim1 trim2 trim3 trim4 trim5 comp ondie_thermo",
        "",
        f".tran 20n {WINDOW[1]} 0 100n uic",
        ".control",
        "save i(vdda) i(vddd)",
        "run",
        "rusage all",
        f"meas tran ia avg i(vdda) from={WINDOW[0]} to={WINDOW[1]}",
        f"meas tran id avg i(vddd) from={WINDOW[0]} to={WINDOW[1]}",
        "let idda_na = -ia * 1e9",
        "let iddd_na = -id * 1e9",
        "let idd_na = idda_na + iddd_na",
        "echo \"idd_na = $&idd_na\"",
        "echo \"idda_na = $&idda_na\"",
        "echo \"iddd_na = $&iddd_na\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    where = corner()
    folder = Path(where["dir"]) / "powerdown"
    folder.mkdir(parents=True, exist_ok=True)
    where["cells"] = folder / "cells_without_self_heating.spice"
    where["cells"].write_text(spice.without_self_heating(Path(where["netlist"]).read_text()))
    netlist = gates.synthesize(folder / "synth")
    controller, counts = gates.subcircuit(netlist)
    print(f"controller_cells = {sum(counts.values())}")
    print(f"controller_flip_flops = {gates.flip_flops(counts)}")
    log = spice.run(deck(where, controller), folder, "powerdown", minutes=25)
    for name, value in zip(("idd_na", "idda_na", "iddd_na"), measures.require(log, ("idd_na", "idda_na", "iddd_na"))):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
