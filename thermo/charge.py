"""Net charge that integrator1 moves per modulator cycle, from a transistor run of the front end."""

import dataclasses
import math
from pathlib import Path

from . import measures

FRONTEND = Path(__file__).resolve().parent.parent / "spice/sensor_frontend.sp"
PERIOD_NS = 4000
RESET_CYCLES = 1

# Cycles after the reset release: d is a dVBE cycle, v a VBE cycle. The first
# also carries the release. The rest walk y1 up to about +0.3 V, down to -0.1 V
# and back, so each kind of cycle is seen at two output levels and after each kind.
PATTERN = "dddvvvdd"


@dataclasses.dataclass(frozen=True)
class Charge:
    """y1 step of a dVBE cycle: gain_dvbe*dVBE + leak*y1, plus after_vbe if the cycle
    before was a VBE cycle. y1 step of a VBE cycle: -gain_vbe*VBE + leak*y1, plus
    after_dvbe if the cycle before was a dVBE cycle. Volts of y1p - y1n."""

    temp: float
    gain_dvbe: float
    gain_vbe: float
    leak: float
    after_vbe: float
    after_dvbe: float
    release: float
    c: float
    k1: float
    k2: float
    kick: float


def _pwl(levels, vdd):
    """PWL of a 0/1 control from [(time_ns, level)], 1 ns edges."""
    points, held = [f"0 {levels[0][1] * vdd}"], levels[0][1]
    for when, level in levels[1:]:
        if level != held:
            points += [f"{when}n {held * vdd}", f"{when + 1}n {level * vdd}"]
            held = level
    return "pwl(" + " ".join(points) + ")"


def schedule(pattern=PATTERN, reset_cycles=RESET_CYCLES):
    """Per cycle: (kind, DEM pointer), reset cycles included as dVBE-like cycles with pointer 0."""
    if not pattern or set(pattern) - {"d", "v"}:
        raise ValueError(f"a pattern is a string of d and v, not {pattern!r}")
    cycles, pointer = [("r", 0)] * reset_cycles, 0
    for kind in pattern:
        cycles.append((kind, pointer))
        if kind == "d":
            pointer = (pointer + 1) % 6
    return cycles


def controls(cycles):
    """Levels of rst, vbe and sl0..sl5 as [(time_ns, level)] lists.

    Selects and reset pass their latches 15 ns into phase 1, and the 1:5 split of
    a dVBE cycle swaps while p2d is high (7 ns after the middle of the cycle to 3 ns
    after its end), slk = unitk xor (p2d and not vbe)."""
    rst, vbe, units = [(0, 1)], [(0, 0)], [[(0, int(k == 0))] for k in range(6)]
    for index, (kind, pointer) in enumerate(cycles):
        start = index * PERIOD_NS
        if index:
            rst.append((start + 15, int(kind == "r")))
            vbe.append((start + 15, int(kind == "v")))
            for k in range(6):
                units[k].append((start + 15, int(k == pointer)))
        if kind != "v":
            for k in range(6):
                units[k].append((start + PERIOD_NS // 2 + 7, int(k != pointer)))
                units[k].append((start + PERIOD_NS + 3, int(k == pointer)))
    return rst, vbe, units


def deck(includes, code, temp, vdd, header="", pattern=PATTERN):
    """Bias, core, both integrators and the comparator in the phase timing of the switch
    drivers, chop held at phase 0, strobe held low, printing y1, y2 and the sum each cycle."""
    cycles = schedule(pattern)
    rst, vbe, units = controls(cycles)
    stop_ns = len(cycles) * PERIOD_NS + 10
    lines = ["* integrator1 charge per cycle", header.rstrip()]
    lines += [f".include {path}" for path in [*includes, FRONTEND]]
    lines += [f".temp {temp}", f"vdda VDDA 0 {vdd}", "vddd VDDD 0 {vddd}", f"vhi hi 0 {vdd}",
              "rpwr hi pwr 1k", "rpwrb 0 pwr_b 1k", "rstrb 0 strb 1k", "rchp 0 chp 1k", "rchpb hi chp_b 1k"]
    for k in range(6):
        bit = (code >> k) & 1
        lines += [f"rtr{k} {'hi' if bit else '0'} tr{k} 1k", f"rtrb{k} {'0' if bit else 'hi'} tr{k}_b 1k"]

    # phases with 1 ns edges through 1 kOhm, the run starting in phase 1
    for name, fall in (("p1", 2001), ("p1d", 2003)):
        lines += [f"v{name} {name}_s 0 pulse({vdd} 0 {fall}n 1n 1n 2003n 4u)", f"v{name}b {name}_b_s 0 pulse(0 {vdd} {fall}n 1n 1n 2003n 4u)"]
    for name, rise in (("p2", 2005), ("p2d", 2007)):
        lines += [f"v{name} {name}_s 0 pulse(0 {vdd} {rise}n 1n 1n 1995n 4u)", f"v{name}b {name}_b_s 0 pulse({vdd} 0 {rise}n 1n 1n 1995n 4u)"]
    signals = {"rst": rst, "vbe": vbe, **{f"sl{k}": units[k] for k in range(6)}}
    for name, levels in signals.items():
        lines += [f"v{name} {name}_s 0 {_pwl(levels, vdd)}",
                  f"v{name}b {name}_b_s 0 {_pwl([(when, 1 - level) for when, level in levels], vdd)}"]
    for name in ("p1", "p1d", "p2", "p2d", *signals):
        lines += [f"r{name} {name}_s {name} 1k", f"r{name}b {name}_b_s {name}_b 1k"]

    sl = " ".join(f"sl{k}" for k in range(6)) + " " + " ".join(f"sl{k}_b" for k in range(6))
    tr = " ".join(f"tr{k}" for k in range(6)) + " " + " ".join(f"tr{k}_b" for k in range(6))
    lines += [f"xfe VDDA 0 VDDD 0 pwr pwr_b rst rst_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b strb vbe vbe_b chp chp_b {sl} {tr} comp sensor_frontend",
              "xcomp comp 0 cparasitic C=5f",
              f".nodeset v(xfe.xbias.xamp.vp)={vdd - 1.09} v(xfe.xbias.xamp.vpc)={vdd - 1.8} v(xfe.xbias.xamp.nb)=0.93 v(xfe.xbias.xamp.nbc)=1.2",
              f".nodeset v(xfe.xbias.xamp.sense)={vdd} v(xfe.xbias.xamp.kick)=0 v(xfe.xbias.xamp.follow)=2.1",
              ".nodeset v(xfe.y1p)=1.2 v(xfe.y1n)=1.2 v(xfe.xint1.sa)=1.2 v(xfe.xint1.sb)=1.2 v(xfe.xint1.ctl)=0.72 v(xfe.xint1.tail)=2.0",
              ".nodeset v(xfe.y2p)=1.2 v(xfe.y2n)=1.2 v(xfe.xint2.s2a)=1.2 v(xfe.xint2.s2b)=1.2 v(xfe.xint2.ctl)=0.72 v(xfe.xint2.tail)=2.0",
              f".nodeset v(xfe.xcmp.q)=0 v(xfe.xcmp.qb)={vdd}",
              ".control",
              "save xfe.y1p xfe.y1n xfe.y2p xfe.y2n xfe.sump xfe.sumn",
              f"tran 1n {stop_ns}n 0 100n",
              "let y1d = v(xfe.y1p) - v(xfe.y1n)",
              "let y2d = v(xfe.y2p) - v(xfe.y2n)",
              "let sumd = v(xfe.sump) - v(xfe.sumn)"]

    # end of phase 2, and the held sum after p2 has opened the sum switches
    for index in range(len(cycles)):
        end = index * PERIOD_NS + PERIOD_NS - 10
        lines += [f"meas tran y1_{index} find y1d at={end}n", f"meas tran y2_{index} find y2d at={end}n",
                  f"meas tran sum_{index} find sumd at={end}n", f"meas tran held_{index} find sumd at={end + 16}n"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _solve(rows, values):
    """Least squares by the normal equations, with a check that the columns are independent."""
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(matrix[r][column]))
        if abs(matrix[pivot][column]) < 1e-12 * max(1.0, max(abs(x) for x in matrix[column])):
            raise ValueError("the cycles do not separate the charge terms")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for other in range(size):
            if other != column:
                ratio = matrix[other][column] / matrix[column][column]
                matrix[other] = [a - ratio * b for a, b in zip(matrix[other], matrix[column])]
                vector[other] -= ratio * vector[column]
    return [vector[i] / matrix[i][i] for i in range(size)]


def fit(log, temp, vbe, dvbe, pattern=PATTERN, reset_cycles=RESET_CYCLES):
    """Charge terms of one run, against the core's settled VBE and dVBE at the same
    temperature, supply, code and chop phase."""
    if not (vbe > 0 and dvbe > 0):
        raise ValueError(f"VBE and dVBE must be positive, not {vbe} and {dvbe}")
    cycles = schedule(pattern, reset_cycles)
    count = len(cycles)
    names = [f"{name}_{index}" for name in ("y1", "y2", "sum", "held") for index in range(count)]
    found = dict(zip(names, measures.require(log, names)))
    y1 = [found[f"y1_{index}"] for index in range(count)]
    y2 = [found[f"y2_{index}"] for index in range(count)]
    if max(abs(value) for value in y1[:reset_cycles]) > 0.02:
        raise ValueError("integrator1 did not hold its reset")

    # y1 steps after the release cycle: columns dVBE, VBE, leak, after_vbe, after_dvbe
    rows, steps = [], []
    for index in range(reset_cycles + 1, count):
        kind, before = cycles[index][0], cycles[index - 1][0]
        rows.append([int(kind == "d"), int(kind == "v"), y1[index - 1],
                     int(kind == "d" and before == "v"), int(kind == "v" and before != "v")])
        steps.append(y1[index] - y1[index - 1])
    step_dvbe, step_vbe, leak, after_vbe, after_dvbe = _solve(rows, steps)
    if step_dvbe <= 0 or step_vbe >= 0:
        raise ValueError(f"a dVBE cycle must raise y1 and a VBE cycle lower it, not {step_dvbe:+.4g} and {step_vbe:+.4g} V")
    release = y1[reset_cycles] - y1[reset_cycles - 1] - step_dvbe

    # integrator2 takes c*y1 in the next phase 1, and the sum tracks k1*y1 + k2*y2
    c = _solve([[y1[index - 1]] for index in range(reset_cycles + 1, count)],
               [y2[index] - y2[index - 1] for index in range(reset_cycles + 1, count)])[0]
    k1, k2 = _solve([[y1[index], y2[index]] for index in range(reset_cycles, count)],
                    [found[f"sum_{index}"] for index in range(reset_cycles, count)])
    kick = sum(found[f"held_{index}"] - found[f"sum_{index}"] for index in range(reset_cycles, count)) / (count - reset_cycles)
    values = Charge(temp, step_dvbe / dvbe, -step_vbe / vbe, leak, after_vbe, after_dvbe, release, c, k1, k2, kick)
    if not all(map(math.isfinite, dataclasses.astuple(values))):
        raise ValueError("a charge term is not finite")
    return values
