"""Parameters and runs of the real-number model of the front end (model/)."""

import dataclasses
import math
import re
import subprocess
from pathlib import Path

from . import charge, core, measures, reading, spice, trim

SOURCES = [spice.ROOT / name for name in ("model/thermo_frontend.sv", "model/thermo_model_tb.sv", "rtl/thermo_controller.sv")]
COMPARATOR_OFFSET = spice.ROOT / "bench/comparator_offset.sp"

# Three temperatures carry the curvature of VBE: a quadratic through -40, 27 and
# 125 C misses the 12-point fit of thermo/coefficients.toml by at most 0.06 mV of
# VBE, 0.012 C. 27 C is among them because the trim is taken there.
CORE_TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (3.0, 3.3, 3.6)
CHARGE_SUPPLY = 3.3
TRIM_TEMP, TRIM_SUPPLY = 27.0, 3.3
CODE = trim.NOMINAL_CODE


@dataclasses.dataclass(frozen=True)
class Params:
    """Everything the model reads, in its file's names and units."""

    temp_c: float
    emission: float
    code_sim: int
    vbe_chop0_v: float
    vbe_chop1_v: float
    dvbe_chop0_v: float
    dvbe_chop1_v: float
    unit_error0: float
    unit_error1: float
    unit_error2: float
    unit_error3: float
    unit_error4: float
    unit_error5: float
    gain_dvbe: float
    gain_vbe: float
    leak: float
    after_vbe_v: float
    after_dvbe_v: float
    release_step_v: float
    residual_step_v: float
    integrator2_gain: float
    weight_y1: float
    weight_y2: float
    sum_kick_v: float
    comparator_offset_v: float

    def text(self):
        values = dataclasses.asdict(self)
        if not all(math.isfinite(value) for value in values.values()):
            raise ValueError("a model parameter is not finite")
        return "".join(f"{name} {value:.9g}\n" for name, value in values.items())


def emission(point):
    """Emission coefficient that the core's own dVBE implies: dVBE = n*VT*ln 5."""
    return point.dvbe / (trim.thermal_voltage(point.temp) * math.log(trim.DVBE_RATIO))


def lagrange(xs, ys, x):
    """The polynomial through every (x, y), evaluated at x. It is used only inside the span of xs."""
    if len(xs) != len(ys) or len(xs) < 2 or len(set(xs)) != len(xs):
        raise ValueError("interpolation needs two or more points with distinct x")
    if not min(xs) <= x <= max(xs):
        raise ValueError(f"{x} lies outside the simulated span {min(xs)} to {max(xs)}")
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        weight = 1.0
        for j, xj in enumerate(xs):
            if j != i:
                weight *= (x - xj) / (xi - xj)
        total += weight * yi
    return total


def piecewise(xs, ys, x):
    """Straight lines between neighbouring points, xs rising."""
    if len(xs) != len(ys) or len(xs) < 2 or any(b <= a for a, b in zip(xs, xs[1:])):
        raise ValueError("piecewise interpolation needs two or more rising x")
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x} lies outside the simulated span {xs[0]} to {xs[-1]}")
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-1]


@dataclasses.dataclass
class Table:
    """Transistor runs of one corner: core points by (supply, temperature) at trim code
    code_sim, and charge terms by temperature."""

    code_sim: int
    core: dict
    charge: dict

    def params(self, temp, vdd, comparator_offset=0.0, unit_errors=(0.0,) * 6, residual_step=0.0):
        supplies = sorted({supply for supply, _ in self.core})
        temps = sorted({each for _, each in self.core})
        if any((supply, each) not in self.core for supply in supplies for each in temps):
            raise ValueError("the core runs do not fill a grid of supplies and temperatures")
        if len(unit_errors) != 6:
            raise ValueError("there are six unit sources")

        # quadratic in temperature at each supply, then in supply
        def core_value(chop, field):
            at_supply = [_between(temps, [getattr(self.core[supply, each][chop], field) for each in temps], temp, lagrange)
                         for supply in supplies]
            return _between(supplies, at_supply, vdd, lagrange)

        vbe = [core_value(chop, "vbe") for chop in (0, 1)]
        dvbe = [core_value(chop, "dvbe") for chop in (0, 1)]
        slope = emission(core.Point(temp, sum(vbe) / 2, sum(dvbe) / 2))

        charge_temps = sorted(self.charge)

        def term(field):
            return _between(charge_temps, [getattr(self.charge[each], field) for each in charge_temps], temp, piecewise)

        return Params(temp, slope, self.code_sim, vbe[0], vbe[1], dvbe[0], dvbe[1], *unit_errors,
                      term("gain_dvbe"), term("gain_vbe"), term("leak"), term("after_vbe"), term("after_dvbe"),
                      term("release"), residual_step, term("c"), term("k1"), term("k2"), term("kick"), comparator_offset)


def _between(xs, ys, x, method):
    """A single run serves only its own point."""
    if len(xs) == 1:
        if x != xs[0]:
            raise ValueError(f"the transistors ran at {xs[0]} only, not at {x}")
        return ys[0]
    return method(xs, ys, x)


def core_run(includes, header, temp, vdd, code, folder):
    """Both chop phases of the bias and core at one temperature and supply."""
    log = spice.run(core.deck(includes, code, temp, vdd, header), folder, "core")
    if f"Doing analysis at TEMP = {temp:.6f}" not in log:
        raise RuntimeError(f"the core run in {folder} did not run at {temp} C")
    return core.phases(log, temp)


def unit_current(code):
    """Unit current of the trim DAC in units of Iu, as the model takes it."""
    trim.scale(code)
    return (35 + code) / 64


def moved_vbe(phases, code, code_sim):
    """VBE of chop phase 0 of a core run at code_sim, moved to another code as the model moves it."""
    mean = core.Point(phases[0].temp, sum(point.vbe for point in phases) / 2, sum(point.dvbe for point in phases) / 2)
    slope = emission(mean) * trim.thermal_voltage(mean.temp)
    return phases[0].vbe + slope * math.log(unit_current(code) / unit_current(code_sim))


def charge_run(includes, header, temp, vdd, code, phases, folder, code_sim=None):
    """Charge terms of integrator1 at one temperature and trim code, against chop phase 0
    of the core run there.

    A core run at another code (code_sim) has its VBE moved to this code first, so
    that the model, which moves VBE the same way, does not count the shift twice."""
    log = spice.run(charge.deck(includes, code, temp, vdd, header), folder, "charge")
    if f"Doing analysis at TEMP = {temp:.6f}" not in log:
        raise RuntimeError(f"the charge run in {folder} did not run at {temp} C")
    vbe = phases[0].vbe if code_sim is None else moved_vbe(phases, code, code_sim)
    return charge.fit(log, temp, vbe, phases[0].dvbe)


def comparator_offset(header, netlist, folder):
    """Comparator input offset in volts from bench/comparator_offset.sp at the header's corner."""
    title, _, body = COMPARATOR_OFFSET.read_text().partition("\n")
    log = spice.run(f"{title}\n.include {header}\n.include {netlist}\n{body}", folder, "comparator_offset")
    return measures.require(log, ["offset_mv"])[0] * 1e-3


def build(folder):
    """Compile the model with the controller in Icarus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "thermo_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()[:500]}")
    return target


def result_of(output):
    """The result word that the testbench printed at data-ready."""
    if re.search(r"FATAL|ERROR", output):
        raise ValueError(f"the model stopped: {output.strip()[:300]}")
    value = measures.require(output, ["result"])[0]
    if value != int(value):
        raise ValueError(f"a result is a whole number, not {value}")
    return int(value)


def convert(program, params, mode, code, path):
    """One conversion of the model; returns the result word D."""
    path = Path(path)
    path.write_text(params.text())
    return run_file(program, path, mode, code)


def run_file(program, path, mode, code):
    """One conversion from a parameter file already written."""
    if mode not in reading.OSR:
        raise ValueError(f"the mode is fast or accurate, not {mode!r}")
    trim.scale(code)
    done = subprocess.run(["vvp", "-n", str(program), f"+params={path}", f"+mode={mode}", f"+trim={code}"],
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    Path(path).with_suffix(".log").write_text(output)
    if done.returncode != 0:
        raise RuntimeError(f"vvp failed on {path}: {output.strip()[:300]}")
    return result_of(output)


def trim_code(program, table, coefficients, folder, temp=27.0, vdd=3.3, comparator_offset=0.0):
    """The code that the trim tool takes from an accurate reading of the model at temp, code_sim."""
    result = convert(program, table.params(temp, vdd, comparator_offset), "accurate", table.code_sim, Path(folder) / "trim.params")
    return trim.code_for(reading.mu(result, "accurate"), temp, table.code_sim, coefficients), result


def point_table(header, netlist, temp, vdd, code, folder):
    """Transistor runs of the bias, core and integrator1 at exactly one temperature,
    supply and trim code, in folder/core and folder/charge."""
    folder = Path(folder)
    includes, header_line = [netlist], f".include {header}"
    phases = core_run(includes, header_line, temp, vdd, code, folder / "core")
    terms = charge_run(includes, header_line, temp, vdd, code, phases, folder / "charge")
    return Table(code, {(vdd, temp): phases}, {temp: terms})


def fast_reading(header, netlist, temp, vdd, code, folder, comparator_offset_v=None, coefficients=None):
    """The model's fast-mode result and reading at one corner, temperature, supply and trim code.

    It runs the bias and core and integrator1's charge at that point (and the
    comparator offset bench, unless an offset is given), so the model needs no
    interpolation. Returns (result, reading in C)."""
    folder = Path(folder)
    table = point_table(header, netlist, temp, vdd, code, folder)
    if comparator_offset_v is None:
        comparator_offset_v = comparator_offset(header, netlist, folder / "comparator")
    program = build(folder)
    result = convert(program, table.params(temp, vdd, comparator_offset_v), "fast", code, folder / "fast.params")
    return result, reading.reading(result, "fast", coefficients or reading.load())
