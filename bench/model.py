#!/usr/bin/env python3
"""Accurate-mode error of the real-number model after a trim at 27 C, at one corner."""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thermo import error, model, reading  # noqa: E402

from thermo.model import CHARGE_SUPPLY, CODE, CORE_TEMPS, SUPPLIES, TRIM_SUPPLY, TRIM_TEMP  # noqa: E402

READ_TEMPS = tuple(float(temp) for temp in range(-40, 126, 15))


def corner():
    names = ("CORNER", "DIR", "HEADER", "NETLIST")
    missing = [name for name in names if f"SIGNOFF_{name}" not in os.environ]
    if missing:
        raise SystemExit(f"model: run under signoff, which sets SIGNOFF_{', SIGNOFF_'.join(missing)}")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def main():
    where = corner()
    folder = Path(where["dir"])
    header = f".include {where['header']}"
    includes = [where["netlist"]]
    coefficients = reading.load()

    # bias and core on a grid, integrator1 at the trim point
    points = {}
    for vdd in SUPPLIES:
        for temp in CORE_TEMPS:
            points[vdd, temp] = model.core_run(includes, header, temp, vdd, CODE, folder / f"core_{vdd}v_{temp:g}c")
    trim_terms = model.charge_run(includes, header, TRIM_TEMP, CHARGE_SUPPLY, CODE, points[CHARGE_SUPPLY, TRIM_TEMP],
                                  folder / f"charge_{TRIM_TEMP:g}c")
    offset = model.comparator_offset(where["header"], where["netlist"], folder / "comparator")
    print(f"comparator_offset_mv = {1e3 * offset:.4f}")

    # trim at 27 C and the nominal code
    program = model.build(folder / "model")
    trim_table = model.Table(CODE, points, {TRIM_TEMP: trim_terms})
    code, result = model.trim_code(program, trim_table, coefficients, folder / "model", TRIM_TEMP, TRIM_SUPPLY, offset)
    print(f"trim_result = {result}")
    print(f"trim_code = {code}")

    # Integrator1 runs again at the trimmed code, because its charge per cycle
    # follows the unit current (settling of the one-unit side, dVBE itself and
    # the return of the VBE groups' charge), which the trim does not see.
    terms = {}
    for temp in CORE_TEMPS:
        if code == CODE and temp == TRIM_TEMP:
            terms[temp] = trim_terms
        else:
            terms[temp] = model.charge_run(includes, header, temp, CHARGE_SUPPLY, code, points[CHARGE_SUPPLY, temp],
                                           folder / f"charge_{temp:g}c_code{code}", CODE)
    table = model.Table(CODE, points, terms)

    print(f"# corner {where['corner']}, core runs at trim code {CODE}, integrator1 at trim code {code}")
    for temp, found in terms.items():
        print(f"# integrator1 at {temp:g} C: gain_dvbe {found.gain_dvbe:.5f}, gain_vbe {found.gain_vbe:.5f}, "
              f"leak {found.leak:.3e}, release {1e3 * found.release:.4f} mV, c {found.c:.5f}, "
              f"k1 {found.k1:.4f}, k2 {found.k2:.4f}, kick {1e3 * found.kick:.2f} mV")

    # accurate mode over temperature at each supply
    errors = []
    for vdd in SUPPLIES:
        for temp in READ_TEMPS:
            params = table.params(temp, vdd, offset)
            result = model.convert(program, params, "accurate", code, folder / "model" / f"run_{vdd}v_{temp:g}c.params")
            value = error.error(reading.reading(result, "accurate", coefficients), temp)
            errors.append(value)
            print(f"# {vdd:.1f} V {temp:6.1f} C: D = {result}")
            print(f"error_c = {value:.4f}")
    print(f"worst_error_c = {error.worst(errors):.4f}")
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
