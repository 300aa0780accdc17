"""VBE and dVBE of the bias and core over temperature, and the ideal density they give."""

import dataclasses
from pathlib import Path

from . import measures
from .reading import ideal_mu

BIAS = Path(__file__).resolve().parent.parent / "spice/ptat_bias.sp"
BIAS_PINS = "VDDA VSSA pwr pwr_b chp chp_b ibc ibi1 ibi2 ibcmp vcm"
CORE_PINS = ("VDDA VSSA pwr pwr_b ibc " + " ".join(f"sl{k}" for k in range(6)) + " " + " ".join(f"sl{k}_b" for k in range(6))
             + " " + " ".join(f"tr{k}" for k in range(6)) + " " + " ".join(f"tr{k}_b" for k in range(6)) + " vl vr")


@dataclasses.dataclass(frozen=True)
class Point:
    temp: float
    vbe: float
    dvbe: float

    def mu(self, alpha):
        return ideal_mu(self.vbe, self.dvbe, alpha)


# Settled windows of the transient, in us: (name, chop, split, start, stop).
# Split A puts unit 0 alone on QL (QL at 1 Iu, QR at 5 Iu), split B the other five.
WINDOWS = (("a0", 0, "a", 22, 24), ("a1", 1, "a", 30, 32), ("b1", 1, "b", 38, 40), ("b0", 0, "b", 46, 48))
STOP_US = 48


def _steps(levels, vdd):
    """PWL of a control that takes the given level (0 or 1) in each 8 us slot after the first 24 us."""
    points, level = [f"0 {levels[0] * vdd}"], levels[0]
    for slot, wanted in enumerate(levels[1:], start=1):
        if wanted != level:
            edge = (16 + 8 * slot) * 1e-6
            points += [f"{edge:.6g} {level * vdd}", f"{edge + 5e-9:.6g} {wanted * vdd}"]
            level = wanted
    return "pwl(" + " ".join(points) + ")"


def deck(includes, code, temp, vdd, header=""):
    """One transient at one temperature: start-up, then each chop phase with each 1:5 split."""
    chops = [window[1] for window in WINDOWS]
    alone = [1 if window[2] == "a" else 0 for window in WINDOWS]
    lines = ["* bias and core at one temperature", header.rstrip()]
    lines += [f".include {path}" for path in [*includes, BIAS]]
    lines += [f".temp {temp}", f"vdda VDDA 0 {vdd}", "vssa VSSA 0 0",
              f"vpwr pwr 0 {vdd}", "vpwrb pwr_b 0 0",
              f"vchp chp 0 {_steps(chops, vdd)}", f"vchpb chp_b 0 {_steps([1 - c for c in chops], vdd)}",
              f"xbias {BIAS_PINS} ptat_bias",
              # the operating point starts near the running bias, because from zero the
              # self-biased loop can fail to converge (it did at ff, 27 C, 3.6 V)
              f".nodeset v(xbias.xamp.vp)={vdd - 1.09} v(xbias.xamp.vpc)={vdd - 1.8} v(xbias.xamp.nb)=0.93 v(xbias.xamp.nbc)=1.2",
              f".nodeset v(xbias.xamp.sense)={vdd} v(xbias.xamp.kick)=0 v(xbias.xamp.follow)=2.1",
              "xload1 ibi1 ibi1 VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=2",
              "xload2 ibi2 ibi2 VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=2",
              "xload3 ibcmp ibcmp VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=2",
              "cvcm vcm 0 2p",
              f"xcore {CORE_PINS} bjt_core",
              "cvl vl 0 3.45p", "cvr vr 0 3.45p"]
    for k in range(6):
        bit = (code >> k) & 1
        steering = alone if k == 0 else [1 - a for a in alone]
        lines += [f"vsl{k} sl{k} 0 {_steps(steering, vdd)}", f"vslb{k} sl{k}_b 0 {_steps([1 - a for a in steering], vdd)}",
                  f"vtr{k} tr{k} 0 {vdd if bit else 0}", f"vtrb{k} tr{k}_b 0 {0 if bit else vdd}"]
    lines += [f".tran 20n {STOP_US}u", ".control", "run"]
    for name, _, _, begin, end in WINDOWS:
        lines += [f"meas tran vl_{name} avg v(vl) from={begin}u to={end}u", f"meas tran vr_{name} avg v(vr) from={begin}u to={end}u"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def phases(log, temp):
    """One point for each chop phase. VBE is QL with unit 0 alone, and dVBE the mean of QL's and QR's."""
    names = [f"{side}_{window[0]}" for window in WINDOWS for side in ("vl", "vr")]
    found = dict(zip(names, measures.require(log, names)))
    points = []
    for chop in "01":
        left = found[f"vl_b{chop}"] - found[f"vl_a{chop}"]
        right = found[f"vr_a{chop}"] - found[f"vr_b{chop}"]
        points.append(Point(temp, found[f"vl_a{chop}"], (left + right) / 2))
    return tuple(points)


def point(log, temp):
    """Average of the two chop phases."""
    first, second = phases(log, temp)
    return Point(temp, (first.vbe + second.vbe) / 2, (first.dvbe + second.dvbe) / 2)
