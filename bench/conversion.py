#!/usr/bin/env python3
"""Fast conversion of the whole sensor, with the controller co-simulated."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thermo import error, events, measures, model, probes, reading, spice, trim  # noqa: E402

COSIM = ROOT / "build/cosim/thermo_cosim.so"
TOP = ROOT / "spice/ondie_thermo.sp"
CLOCK_START = 2e-6
PERIOD = 4e-6
RESET_RELEASE = 1e-6
ENABLE = 10e-6
# 77 cycles from en to data-ready, up to two more from en to pwr_on and two spare
CYCLES = 81
# With 100 ns a step through the bias start-up at ss_cold failed its Newton iterations
# and no shorter retry recovered (doc/notes/stall.md).
MAX_STEP = 50e-9
# pwr_on rises at the clock edge at 18 us, the second after en, and the bias amplifier
# slews through its start-up kick in the next microseconds. At ss_cold a step there
# failed its Newton iterations with limits of 50 and 20 ns alike, so the run takes a
# time point every 10 ns.
START_UP = (18e-6, 22e-6, 10e-9)
PHASE = f"(time - {CLOCK_START} - {PERIOD}*floor((time - {CLOCK_START})/{PERIOD}))"

CONTROLLER_OUT = ["pwr_on", "run", "int_rst", "sel_vbe", *(f"unit{k}" for k in range(5, -1, -1)), "chop"]
RESULT = [f"result{k}" for k in range(16, -1, -1)]
TOP_PINS = ["VDDA", "VSSA", "VDDD", "VSSD", "VDDC", "clk", "en", "clkc", "por_n", "run", "pwr_on", "int_rst", "sel_vbe",
            *(f"unit{k}" for k in range(6)), "chop", *(f"trim{k}" for k in range(6)), "comp"]


def corner():
    names = ("CORNER", "PROCESS", "TEMP", "VDD", "VDDD", "DIR", "HEADER", "NETLIST")
    missing = [name for name in names if f"SIGNOFF_{name}" not in os.environ]
    if missing:
        raise SystemExit(f"conversion: run under signoff, which sets SIGNOFF_{', SIGNOFF_'.join(missing)}")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def trim_code(where, coefficients, cells):
    """Nominal code at typical; elsewhere the code that the trim tool takes from the
    model's accurate reading at 27 C, with the bias, core and integrator1 of this
    process run there at the nominal code."""
    if where["corner"] == "tt":
        return trim.NOMINAL_CODE, None
    folder = Path(where["dir"]) / "trim"
    table = model.point_table(where["header"], str(cells), model.TRIM_TEMP, model.TRIM_SUPPLY, trim.NOMINAL_CODE, folder)
    program = model.build(folder)
    return model.trim_code(program, table, coefficients, folder, model.TRIM_TEMP, model.TRIM_SUPPLY)


def marks(cycles):
    """PWL corners around every clock edge of the run, and every 10 ns of the bias start-up."""
    edges = {edge + offset for n in range(cycles + 4) for edge in (CLOCK_START + n * PERIOD, CLOCK_START + (n + 0.5) * PERIOD)
             for offset in (-2e-9, 2e-9, 12e-9)}
    start, stop, step = START_UP
    dense = {start + k * step for k in range(round((stop - start) / step) + 1)}
    times = []
    for time in sorted(edges | dense):
        if not times or time - times[-1] > 1e-9:
            times.append(time)
    return " ".join(f"{time:.12e} {index % 2}" for index, time in enumerate(times))


def deck(where, code, npn, cycles=CYCLES):
    vddd = where["vddd"]
    lines = [
        "* fast conversion of ondie_thermo",
        f".include {where['header']}",
        f".include {where['cells']}",
        f".include {TOP}",
        "",
        "* Supplies ramp up from zero, because the run starts from uic: with every",
        "* node at zero no operating point is needed, and the sensor powers up as on a die.",
        "vdda VDDA 0 pwl(0 0 3u {vdd})",
        "vddd VDDD 0 pwl(0 0 1u {vddd})",
        "",
        "* bench pins, through 1 kOhm with 5 ns edges",
        "* The clock is a behavioural trapezoid, so that no source breakpoint falls on its",
        "* edges, and vmark forces time points 2 ns before and 2 and 12 ns after each edge,",
        "* so that no step crosses an edge whole (doc/notes/stall.md).",
        f"bclk clk_source 0 v = {vddd} * (time > {CLOCK_START}) * max(0, min(1, min({PHASE}/5n, ({PERIOD / 2 + 5e-9} - {PHASE})/5n)))",
        f"vmark mark 0 pwl(0 0 {marks(cycles)})",
        "rmark mark 0 1meg",
        f"ven en_source 0 pwl(0 0 {ENABLE} 0 {ENABLE + 5e-9} {vddd})",
        f"vrst rst_source 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 5e-9} {vddd})",
        "vmode mode_source 0 0",
        "rclk clk_source clk 1k",
        "ren en_source en 1k",
        "rrst rst_source rst_n 1k",
        "rmode mode_source mode 1k",
    ]
    for k in range(6):
        level = vddd if code >> k & 1 else 0
        lines += [f"vtrim{k} trim_source{k} 0 pwl(0 0 1u {level})", f"rtrim{k} trim_source{k} trim{k} 1k"]
    lines += [
        "",
        "* controller, on the gated clock and the power-on reset of power_switch",
        "abridge_in [clkc rst_n por_n mode comp] [d_clk d_rst_n d_por_n d_mode d_comp] bridge_in",
        f".model bridge_in adc_bridge(in_low={float(vddd) * 0.3} in_high={float(vddd) * 0.7} rise_delay=100p fall_delay=100p)",
        f"acontroller [d_clk d_rst_n d_por_n d_mode d_comp] [{' '.join('d_' + name for name in CONTROLLER_OUT + RESULT)} d_drdy] controller",
        f".model controller d_cosim simulation=\"{COSIM}\"",
        f"abridge_out [{' '.join('d_' + name for name in CONTROLLER_OUT)} d_drdy] [{' '.join('q_' + name for name in CONTROLLER_OUT)} drdy] bridge_out",
        f".model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=150p t_fall=150p)",
        "",
        "* kit buffers on the switched rail drive the controller outputs into the switch drivers",
    ]
    lines += [f"xbuf_{name} {name} q_{name} VDDC 0 sg13g2_buf_1" for name in CONTROLLER_OUT]
    lines += [f"xdut {' '.join('0' if pin in ('VSSA', 'VSSD') else pin for pin in TOP_PINS)} ondie_thermo", ""]

    front = "xdut.xfrontend"
    cm1 = f"(v({front}.y1p)+v({front}.y1n))/2"
    cm2 = f"(v({front}.y2p)+v({front}.y2n))/2"
    vce = [f"v({c})" if e == "0" else f"v({c})-v({e})" for c, e in npn]
    saved = sorted({"en", "por_n", "VDDC", "drdy", "q_int_rst", "comp", f"{front}.y1p", f"{front}.y1n", f"{front}.y2p", f"{front}.y2n",
                    *(node for pair in npn for node in pair if node != "0")})
    lines += [
        f".tran 20n {ENABLE + cycles * PERIOD} 0 {MAX_STEP} uic",
        ".control",
        f"save i(vdda) {' '.join(saved)}",
        "* ngspice drops trtol to 1 when the circuit holds XSPICE devices (the controller and",
        "* its bridges), which cuts every analog step sevenfold. At its default of 7 the run at",
        "* ss_cold stopped at power-up in QR (self-heating NaN near zero current), so 4.",
        "set xtrtol=4",
        "run",
        "rusage all",
        f"eprint {' '.join('d_' + name for name in RESULT)} d_drdy d_int_rst d_pwr_on > digital.txt",
        "meas tran t_enable when v(en)={half} rise=1".format(half=float(vddd) / 2),
        "meas tran t_ready when v(drdy)={half} rise=1".format(half=float(vddd) / 2),
        "meas tran t_open when v(q_int_rst)={half} fall=1".format(half=float(vddd) / 2),
        "let ready_us = (t_ready - t_enable) * 1e6",
        "echo \"ready_us = $&ready_us\"",
        "meas tran idd_avg avg i(vdda) from=t_open to=t_ready",
        "let idd_ua = -idd_avg * 1e6",
        "echo \"idd_ua = $&idd_ua\"",
        f"let t_cm = t_open + {PERIOD - 0.2e-6}",
        f"let cm1_wave = {cm1}",
        f"let cm2_wave = {cm2}",
        "meas tran cm1 find cm1_wave at=t_cm",
        "meas tran cm2 find cm2_wave at=t_cm",
        "echo \"cm1_v = $&cm1\"",
        "echo \"cm2_v = $&cm2\"",
        "meas tran comp_open find v(comp) at=t_cm",
        "echo \"comp_open_v = $&comp_open\"",
    ]
    for index, expression in enumerate(vce):
        lines.append(f"meas tran vce{index} max {expression}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    where = corner()
    coefficients = reading.load()
    folder = Path(where["dir"]) / "conversion"
    folder.mkdir(parents=True, exist_ok=True)
    cells = Path(where["netlist"]).read_text()
    where["cells"] = folder / "cells_without_self_heating.spice"
    where["cells"].write_text(spice.without_self_heating(cells))

    code, trim_result = trim_code(where, coefficients, where["cells"])
    print(f"trim_code = {code}")
    if trim_result is not None:
        print(f"trim_result = {trim_result}")

    connections = {pin: ("0" if pin in ("VSSA", "VSSD") else pin) for pin in TOP_PINS}
    netlist = cells + "".join((TOP.parent / name).read_text() for name in (TOP.name, "sensor_frontend.sp", "ptat_bias.sp"))
    # the dummies of the drawn bias core have collector and emitter on VSSA
    npn = [pair for pair in probes.npn_terminals(netlist, "ondie_thermo", "xdut", connections) if pair[0] != pair[1]]
    if not npn:
        raise SystemExit("conversion: found no npn13G2 to watch")

    log = spice.run(deck(where, code, npn), folder, "conversion", minutes=85)
    figures = ("ready_us", "idd_ua", "cm1_v", "cm2_v")
    for name, value in zip(figures, measures.require(log, figures)):
        print(f"{name} = {value:.6g}")
    print(f"vce_max_v = {measures.largest(log, [f'vce{index}' for index in range(len(npn))]):.4f}")
    accepted, rejected, seconds = measures.run_statistics(log)
    print(f"points_per_cycle = {accepted / (CYCLES + ENABLE / PERIOD):.0f}")
    print(f"rejected_per_cycle = {rejected / (CYCLES + ENABLE / PERIOD):.0f}")
    print(f"ms_per_point = {1e3 * seconds / accepted:.1f}")

    found = events.parse((folder / "digital.txt").read_text())
    ready = events.first_rise(found["d_drdy"])
    result = events.bus_at(found, ["d_" + name for name in RESULT], ready + 1e-9)
    temperature = reading.reading(result, "fast", coefficients)
    print(f"result = {result}")
    print(f"reading_c = {temperature:.4f}")
    print(f"error_c = {error.error(temperature, float(where['temp'])):.4f}")

    # The transistors here carry no mismatch, and the comparator_offset bench reads
    # -8 uV on the nominal comparator, so the model runs with no offset. Its own runs
    # take the same cells without self-heating as the conversion above.
    model_result, model_reading = model.fast_reading(where["header"], str(where["cells"]), float(where["temp"]),
                                                     float(where["vdd"]), code, Path(where["dir"]) / "model",
                                                     comparator_offset_v=0.0, coefficients=coefficients)
    print(f"model_result = {model_result}")
    print(f"agree_c = {model_reading - temperature:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
