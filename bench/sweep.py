#!/usr/bin/env python3
"""Accurate-mode error of the model over temperature, supply and mismatch draws, written to doc/sweep.md."""

import argparse
import concurrent.futures
import dataclasses
import math
import random
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thermo import error, model, reading, spice, trim  # noqa: E402
from thermo.model import CHARGE_SUPPLY, CODE, CORE_TEMPS, SUPPLIES, TRIM_SUPPLY, TRIM_TEMP  # noqa: E402

TEMPS = tuple(float(temp) for temp in range(-40, 126))
SWEEP_SUPPLIES = tuple(round(3.0 + 0.1 * step, 1) for step in range(7))
DRAWS = 30
SEED = 1
LIMIT, STRETCH = 2.0, 1.0

# Sigma of each mismatch input, from the mismatch runs at tt (schematic, 30 samples):
# unit current from the spread of dVBE over the six pointer positions in core_ratio
# (126 to 440 uV, a range of 2.5 sigma of 1.2 VT times the unit error), the chop-phase
# bias current from its 9 % at 3 sigma, QL's emitter area from the kit's 10 %,
# comparator_offset, integ_offset (step_mv) and the reset release of integ_offset.
SIGMA = {"unit": 0.0036, "chop": 0.03, "area": 0.10, "comparator_v": 3.76e-3, "residual_v": 0.024e-3, "release_v": 2e-3}


def transistor_runs(folder, workers):
    """Bias, core and integrator runs at tt on the schematics, as bench/model.py makes them under signoff."""
    cells = ("bias_core", "bias_amp", "bjt_core", "integrator1", "integrator2", "comparator")
    netlist = Path(folder) / "cells.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text("".join((ROOT / f"build/xschem/{cell}.spice").read_text() for cell in cells))
    header = Path(folder) / "header.spice"
    header.write_text(spice.header())
    include = f".include {header}"

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        jobs = {(vdd, temp): pool.submit(model.core_run, [netlist], include, temp, vdd, CODE, Path(folder) / f"core_{vdd}v_{temp:g}c")
                for vdd in SUPPLIES for temp in CORE_TEMPS}
        points = {key: job.result() for key, job in jobs.items()}
        jobs = {temp: pool.submit(model.charge_run, [netlist], include, temp, CHARGE_SUPPLY, CODE, points[CHARGE_SUPPLY, temp],
                                  Path(folder) / f"charge_{temp:g}c") for temp in CORE_TEMPS}
        terms = {temp: job.result() for temp, job in jobs.items()}
    offset = model.comparator_offset(header, netlist, Path(folder) / "comparator")
    return model.Table(CODE, points, terms), offset


def draw(generator):
    return {"unit": tuple(generator.gauss(0.0, SIGMA["unit"]) for _ in range(6)),
            "chop": generator.gauss(0.0, SIGMA["chop"]), "area": generator.gauss(0.0, SIGMA["area"]),
            "comparator_v": generator.gauss(0.0, SIGMA["comparator_v"]),
            "residual_v": generator.gauss(0.0, SIGMA["residual_v"]), "release_v": generator.gauss(0.0, SIGMA["release_v"])}


def drawn_params(table, offset, inputs, temp, vdd):
    """The nominal parameters with one draw's mismatch added. The chop phases split the bias
    current by 1 + chop and 1 - chop, and QL's area shifts its VBE by -n VT ln(1 + area)."""
    params = table.params(temp, vdd, offset + inputs["comparator_v"], inputs["unit"], inputs["residual_v"])
    slope = params.emission * trim.thermal_voltage(temp)
    shift = -slope * math.log(1.0 + inputs["area"])
    return dataclasses.replace(params, vbe_chop0_v=params.vbe_chop0_v + shift + slope * math.log(1.0 + inputs["chop"]),
                               vbe_chop1_v=params.vbe_chop1_v + shift + slope * math.log(1.0 - inputs["chop"]),
                               release_step_v=params.release_step_v + inputs["release_v"])


def one_draw(index, inputs, table, offset, program, folder, coefficients):
    """Trim at 27 C, 3.3 V, then every temperature and supply. Failed runs are kept as text."""
    folder = Path(folder) / f"draw{index:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        trim_params = drawn_params(table, offset, inputs, TRIM_TEMP, TRIM_SUPPLY)
        result = model.convert(program, trim_params, "accurate", CODE, folder / "trim.params")
        code = trim.code_for(reading.mu(result, "accurate"), TRIM_TEMP, CODE, coefficients)
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as problem:
        return index, None, {}, [f"trim: {problem}"]
    errors, failures = {}, []
    for vdd in SWEEP_SUPPLIES:
        for temp in TEMPS:
            try:
                result = model.convert(program, drawn_params(table, offset, inputs, temp, vdd), "accurate", code, folder / "run.params")
                errors[vdd, temp] = error.error(reading.reading(result, "accurate", coefficients), temp)
            except (RuntimeError, ValueError, subprocess.TimeoutExpired) as problem:
                failures.append(f"{vdd:.1f} V, {temp:g} C: {problem}")
    return index, code, errors, failures


def report(table, offset, outcomes, seconds):
    everything = [value for _, _, errors, _ in outcomes for value in errors.values()]
    lines = ["# Model sweep", "",
             "`make sweep` writes this file. It runs the real-number model in accurate mode after a trim at 27 °C and 3.3 V, "
             f"over −40 to 125 °C in 1 °C steps and 3.0 to 3.6 V in 0.1 V steps, for {DRAWS} draws of the model's mismatch inputs "
             f"(seed {SEED}). The model's parameters come from runs of the schematics at tt (bias_core schematic, not its layout), "
             "made by the sweep itself as bench/model.py makes them. Between the simulated supplies of 3.0, 3.3 and 3.6 V the core "
             "is interpolated by a quadratic in supply. Every figure here is from the model.", "",
             "| Mismatch input | σ | Source |", "|---|---|---|",
             f"| Unit current of each of the six sources | {100 * SIGMA['unit']:.2f} % | core_ratio, spread of dVBE over the pointer positions |",
             f"| Bias current of each chop phase about the two-phase mean | {100 * SIGMA['chop']:.0f} % | 9 % at 3σ, architecture |",
             f"| Emitter area of QL | {100 * SIGMA['area']:.0f} % | the kit's npn13G2 mismatch |",
             f"| Comparator offset | {1e3 * SIGMA['comparator_v']:.2f} mV | comparator_offset |",
             f"| Integrator1 residual step per cycle | {1e3 * SIGMA['residual_v']:.3f} mV | integ_offset (step_mv) |",
             f"| Integrator1 step at the reset release | {1e3 * SIGMA['release_v']:.0f} mV | integ_offset note |", "",
             "The capacitor ratio of α and the residual offset of the bias are not drawn, because no project run gives their spread yet.", ""]
    nominal = table.params(TRIM_TEMP, TRIM_SUPPLY, offset)
    lines += [f"Nominal parameters at 27 °C and 3.3 V: VBE {1e3 * nominal.vbe_chop0_v:.2f} mV, dVBE {1e3 * nominal.dvbe_chop0_v:.3f} mV, "
              f"gain_dvbe {nominal.gain_dvbe:.4f}, gain_vbe {nominal.gain_vbe:.5f}, leak {nominal.leak:.2e}, comparator offset "
              f"{1e3 * offset:.3f} mV.", "", "## Results", ""]
    if everything:
        worst = error.worst(everything)
        over_limit = sum(abs(value) > LIMIT for value in everything)
        over_stretch = sum(abs(value) > STRETCH for value in everything)
        lines += [f"Over {len(everything)} conversions the worst error is {worst:+.3f} °C. {over_limit} exceed the limit of "
                  f"±{LIMIT} °C and {over_stretch} the stretch target of ±{STRETCH} °C.", ""]
    lines += ["| Draw | Trim code | Worst error (°C) | At | Least (°C) | Greatest (°C) | Failed runs |", "|---|---|---|---|---|---|---|"]
    for index, code, errors, failures in outcomes:
        if errors:
            where = max(errors, key=lambda key: abs(errors[key]))
            lines.append(f"| {index} | {code} | {errors[where]:+.3f} | {where[1]:g} °C, {where[0]:.1f} V | {min(errors.values()):+.3f} | "
                         f"{max(errors.values()):+.3f} | {len(failures)} |")
        else:
            lines.append(f"| {index} | {code if code is not None else '–'} | – | – | – | – | {len(failures) or 'all'} |")
    failed = [f"- draw {index}: {text}" for index, _, _, failures in outcomes for text in failures]
    lines += ["", "## Failed runs", ""] + (failed or ["None."])
    lines += ["", f"The sweep took {seconds / 60:.1f} minutes of wall time.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--build", type=Path, default=ROOT / "build/sweep")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/sweep.md")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    table, offset = transistor_runs(arguments.build / "spice", arguments.workers)
    program = model.build(arguments.build)
    coefficients = reading.load()
    generator = random.Random(SEED)
    inputs = [draw(generator) for _ in range(DRAWS)]
    with concurrent.futures.ThreadPoolExecutor(arguments.workers) as pool:
        outcomes = list(pool.map(lambda item: one_draw(item[0], item[1], table, offset, program, arguments.build, coefficients),
                                 enumerate(inputs)))
    arguments.out.write_text(report(table, offset, outcomes, time.monotonic() - started))
    print(f"wrote {arguments.out}")
    return 0 if all(errors and not failures for _, _, errors, failures in outcomes) else 1


if __name__ == "__main__":
    sys.exit(main())
