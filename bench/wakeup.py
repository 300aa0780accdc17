#!/usr/bin/env python3
"""Wake-up of power_switch, switch_drivers and the controller's gate-level netlist on transistors."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thermo import gates, measures, spice  # noqa: E402

PERIOD = 4e-6
CLOCK_START = 2e-6
# en rises 1.3 us into the clock's high half, off every edge, after two cycles low
ENABLE = CLOCK_START + 2 * PERIOD + 1.3e-6
# por_n at the first edge, pwr_on at the second, then two cycles of the wake-up count
CYCLES_AFTER_ENABLE = 4
STOP = ENABLE + CYCLES_AFTER_ENABLE * PERIOD
# two whole clock periods with en low
LEAKAGE_WINDOW = (CLOCK_START, CLOCK_START + 2 * PERIOD)
TRIM_CODE = 29
# time the kit buffers on VDDC get to follow it up
SETTLE = 50e-9

# Controller outputs at the macro's inputs, with their reset values
RESET_VALUES = {"pwr_on": 0, "run": 0, "int_rst": 1, "sel_vbe": 0, "unit0": 1, "unit1": 0, "unit2": 0,
                "unit3": 0, "unit4": 0, "unit5": 0, "chop": 0}
UNITS = [f"unit{k}" for k in range(6)]
TRIMS = [f"trim{k}" for k in range(6)]

# next-stage gate loads of the drivers' outputs, as in the analog blocks
LOADS = {"pwr": "200f", "pwr_b": "200f", "rst": "200f", "rst_b": "200f",
         **{phase: "300f" for phase in ("p1", "p1_b", "p1d", "p1d_b", "p2", "p2_b", "p2d", "p2d_b")},
         "strb": "100f", "vbe": "50f", "vbe_b": "50f", "chp": "50f", "chp_b": "50f",
         **{f"sl{k}{suffix}": "50f" for k in range(6) for suffix in ("", "_b")},
         **{f"tr{k}{suffix}": "50f" for k in range(6) for suffix in ("", "_b")}}
DRIVER_OUTPUTS = ["pwr", "pwr_b", "rst", "rst_b", "p1", "p1_b", "p1d", "p1d_b", "p2", "p2_b", "p2d", "p2d_b", "strb",
                  "vbe", "vbe_b", "chp", "chp_b", *(f"sl{k}" for k in range(6)), *(f"sl{k}_b" for k in range(6)),
                  *(f"tr{k}" for k in range(6)), *(f"tr{k}_b" for k in range(6))]

# switch_drivers outputs that iso must hold at their power-down values, VDDA level
HELD = {"pwr": 0, "rst": 1, "p1": 0, "p2": 0, "strb": 0, "vbe": 0, "chp": 0}

PROBES = ["VDDD", "VDDA", "VDDC", "en", "clkc", "por_n", "iso", "xswitch.vddc_ok", *RESET_VALUES, *HELD]


def corner():
    names = ("CORNER", "VDD", "VDDD", "DIR", "HEADER", "NETLIST")
    missing = [name for name in names if f"SIGNOFF_{name}" not in os.environ]
    if missing:
        raise SystemExit(f"wakeup: run under signoff, which sets SIGNOFF_{', SIGNOFF_'.join(missing)}")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def controller(folder):
    """Gate-level controller from the RTL, as a subcircuit on the kit's cells."""
    netlist = gates.synthesize(Path(folder).resolve() / "synth")
    text, counts = gates.subcircuit(netlist)
    path = Path(folder) / "thermo_controller.spice"
    path.write_text(text)
    return path, sum(counts.values()), gates.flip_flops(counts)


def marks():
    """PWL corners every nanosecond through the supply ramps and the VDDC ramp, and
    around every clock edge."""
    dense = [(0, 100e-9), (ENABLE - 5e-9, ENABLE + 300e-9)]
    edges = [CLOCK_START + n * PERIOD / 2 for n in range(round(2 * (STOP - CLOCK_START) / PERIOD) + 1)]
    dense += [(edge - 3e-9, edge + 20e-9) for edge in edges]
    times = sorted({round(start + k * 1e-9, 12) for start, stop in dense for k in range(round((stop - start) / 1e-9) + 1)})
    return " ".join(f"{time:.12e} {index % 2}" for index, time in enumerate(times))


def deck(where, controller_netlist):
    vddd = float(where["vddd"])
    edge = 5e-9
    driver_pins = ["VDDA", "0", "VDDD", "0", "clkc", "run", "pwr_on", "int_rst", "sel_vbe", *UNITS, "chop", *TRIMS,
                   "iso", *DRIVER_OUTPUTS]
    controller_pins = ["clkc", "rst_n", "por_n", "mode", "comp", *(f"q_{name}" for name in ("pwr_on", "run", "int_rst", "sel_vbe")),
                       *(f"q_unit{k}" for k in range(5, -1, -1)), "q_chop", *(f"result{k}" for k in range(16, -1, -1)), "drdy"]
    lines = [
        "* wake-up of power_switch, switch_drivers and the controller",
        f".include {where['header']}",
        f".include {where['netlist']}",
        f".include {gates.spice_library()}",
        f".include {controller_netlist}",
        "",
        "* supplies ramp from zero under uic, so no operating point is needed",
        "* Steps across the supply and VDDC ramps and the clock edges stopped the run with a",
        "* time step too small, so vmark forces a time point every nanosecond through them.",
        f"vmark mark 0 pwl({marks()})",
        "rmark mark 0 1meg",
        "* power_switch has its own VDDD source, for its leakage",
        f"vdda VDDA 0 pwl(0 0 20n {where['vdd']})",
        f"vddd VDDD 0 pwl(0 0 20n {vddd})",
        f"vddd_switch VDDD_SWITCH 0 pwl(0 0 20n {vddd})",
        "",
        "* Bench pins through 1 kOhm with 5 ns edges, and 50 fF of pin wiring. A pin that",
        "* saw only MOS gates behind its 1 kOhm stopped the run with a time step too small.",
        f"vclk clk_source 0 pulse(0 {vddd} {CLOCK_START - edge / 2} {edge} {edge} {PERIOD / 2 - edge} {PERIOD})",
        f"ven en_source 0 pwl(0 0 {ENABLE - edge / 2} 0 {ENABLE + edge / 2} {vddd})",
        f"vrst rst_source 0 pwl(0 0 20n {vddd})",
        "vmode mode_source 0 0",
        "vcomp comp_source 0 0",
        "rclk clk_source clk 1k",
        "ren en_source en 1k",
        "rrst rst_source rst_n 1k",
        "rmode mode_source mode 1k",
        "rcomp comp_source comp 1k",
    ]
    pins = ["clk", "en", "rst_n", "mode", "comp", *TRIMS]
    for k in range(6):
        level = vddd if TRIM_CODE >> k & 1 else 0
        lines += [f"vtrim{k} trim_source{k} 0 pwl(0 0 20n {level})", f"rtrim{k} trim_source{k} trim{k} 1k"]
    lines += [f"xwire_{pin} {pin} 0 cparasitic C=50f" for pin in pins]
    lines += [
        "",
        "xswitch VDDD_SWITCH 0 en clk VDDC clkc por_n iso power_switch",
        f"xcontroller {' '.join(controller_pins)} VDDC 0 thermo_controller",
        "",
        "* the flow's output buffers, on VDDC",
    ]
    lines += [f"xbuf_{name} {name} q_{name} VDDC 0 sg13g2_buf_1" for name in RESET_VALUES]
    lines += ["", f"xdrivers {' '.join(driver_pins)} switch_drivers", "", "* gate loads of the analog blocks"]
    lines += [f"xload_{name} {name} 0 cparasitic C={LOADS[name]}" for name in DRIVER_OUTPUTS]
    start, stop = LEAKAGE_WINDOW
    lines += [
        "",
        f".tran 10n {STOP} 0 100n uic",
        ".control",
        f"save i(vddd_switch) {' '.join(PROBES)}",
        "run",
        "rusage all",
        f"meas tran ipd avg i(vddd_switch) from={start} to={stop}",
        "let ipd_na = -ipd * 1e9",
        "echo \"ipd_na = $&ipd_na\"",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata waves.txt {' '.join(f'v({name})' for name in PROBES)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def waves(path):
    """{name: [values]} and the time column from wrdata's table."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = [name.lower() for name in rows[0]]
    columns = list(zip(*[[float(word) for word in row] for row in rows[1:]]))
    if len(columns) != len(names) or len(columns[0]) < 100:
        raise ValueError(f"{path} holds no usable waveform table")
    table = dict(zip(names, columns))
    return table["time"], {name: table[f"v({name.lower()})"] for name in PROBES}


def crossing(time, values, level, after, rising=True):
    """First time after `after` at which values cross `level` (a number or a list), interpolated."""
    levels = level if isinstance(level, (list, tuple)) else [level] * len(time)
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        below, now = values[index - 1] - levels[index - 1], values[index] - levels[index]
        if (below < 0 <= now) if rising else (below > 0 >= now):
            return time[index - 1] + (time[index] - time[index - 1]) * below / (below - now)
    return None


def level_at(time, values, moment):
    index = next(index for index, now in enumerate(time) if now >= moment)
    if index == 0:
        return values[0]
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def main():
    where = corner()
    folder = Path(where["dir"]) / "wakeup"
    folder.mkdir(parents=True, exist_ok=True)
    netlist, cells, flip_flops = controller(folder)
    print(f"controller_cells = {cells}")
    print(f"controller_flip_flops = {flip_flops}")

    log = spice.run(deck(where, netlist.resolve()), folder, "wakeup", minutes=55)
    report(folder, log)


def report(folder, log):
    (ipd,) = measures.require(log, ["ipd_na"])
    time, wave = waves(folder / "waves.txt")
    vddd = wave["VDDD"]
    half_vddd = [0.5 * value for value in vddd]

    enable = crossing(time, wave["en"], half_vddd, 0)
    if enable is None:
        raise SystemExit("wakeup: en never rose")
    ramp = crossing(time, wave["VDDC"], [0.9 * value for value in vddd], enable)
    detect = crossing(time, wave["xswitch.vddc_ok"], half_vddd, enable)
    por = crossing(time, wave["por_n"], half_vddd, enable)
    pwr_on = crossing(time, wave["pwr_on"], half_vddd, enable)
    missing = [name for name, value in (("VDDC at 90 %", ramp), ("vddc_ok", detect), ("por_n", por),
                                        ("pwr_on", pwr_on)) if value is None]
    if missing:
        raise SystemExit(f"wakeup: no rising edge of {', '.join(missing)} after en")

    running = [index for index, moment in enumerate(time) if moment >= por]
    droop = max(100 * (vddd[index] - wave["VDDC"][index]) / vddd[index] for index in running)

    # The controller's outputs follow VDDC up with the kit buffers' delay, and iso holds
    # the macro meanwhile, so they must reach their reset values once VDDC is up and
    # stay there until iso lifts. The drivers' outputs must hold from en on.
    settled = [index for index, moment in enumerate(time) if ramp + SETTLE <= moment <= por]
    held = [index for index, moment in enumerate(time) if enable <= moment <= por]
    wrong = 0
    for name, value in RESET_VALUES.items():
        off = [time[index] for index in settled if (wave[name][index] > 0.5 * wave["VDDC"][index]) != bool(value)]
        if off:
            print(f"* {name} off its reset value {value} at {off[0] * 1e6:.4f} us")
            wrong += 1
    for name, value in HELD.items():
        off = [time[index] for index in held if (wave[name][index] > 0.5 * wave["VDDA"][index]) != bool(value)]
        if off:
            print(f"* {name} off its power-down value {value} at {off[0] * 1e6:.4f} us")
            wrong += 1

    edges = [CLOCK_START + n * PERIOD for n in range(round(STOP / PERIOD) + 1)]
    pwr_on_edge = sum(1 for edge in edges if enable < edge <= pwr_on)

    print(f"vddc_ramp_ns = {(ramp - enable) * 1e9:.4g}")
    print(f"vddc_droop_pct = {droop:.4g}")
    print(f"detect_pct = {100 * level_at(time, wave['VDDC'], detect) / level_at(time, vddd, detect):.4g}")
    print(f"vddc_por_pct = {100 * level_at(time, wave['VDDC'], por) / level_at(time, vddd, por):.4g}")
    print(f"por_us = {(por - enable) * 1e6:.4g}")
    print(f"pwr_on_us = {(pwr_on - enable) * 1e6:.4g}")
    print(f"pwr_on_edge = {pwr_on_edge}")
    print(f"reset_wrong = {wrong}")
    print(f"ipd_na = {ipd:.4g}")
    accepted, rejected, seconds = measures.run_statistics(log)
    print(f"points = {accepted:.0f}")
    print(f"rejected_points = {rejected:.0f}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
