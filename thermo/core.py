"""VBE and dVBE of the bias and core over temperature, and the ideal density they give."""

import dataclasses

from .reading import ideal_mu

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


def deck(includes, code, temps, vdd, header=""):
    """One DC temperature sweep for each chop phase and each 1:5 split.

    Split A puts unit 0 alone on QL (QL at 1 Iu, QR at 5 Iu), split B the other
    five, so QL gives VBE at 1 and 5 Iu and QR the same in reverse.
    """
    start, stop, step = temps
    units = range(6)
    lines = ["* bias and core temperature sweep", header.rstrip()]
    lines += [f".include {path}" for path in includes]
    lines += [f"vdda VDDA 0 {vdd}", f"vpwr pwr 0 {vdd}", "vpwrb pwr_b 0 0", "vchp chp 0 0", f"vchpb chp_b 0 {vdd}",
              f"xbias {BIAS_PINS} ptat_bias", "vibi1 ibi1 VDDA 0", "vibi2 ibi2 VDDA 0", "vibcmp ibcmp VDDA 0",
              f"xcore {CORE_PINS} bjt_core"]
    for k in units:
        bit = (code >> k) & 1
        lines += [f"vsl{k} sl{k} 0 0", f"vslb{k} sl{k}_b 0 {vdd}", f"vtr{k} tr{k} 0 {vdd if bit else 0}", f"vtrb{k} tr{k}_b 0 {0 if bit else vdd}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for chop in (0, 1):
        for split in "ab":
            lines += [f"alter vchp dc = {vdd if chop else 0}", f"alter vchpb dc = {0 if chop else vdd}"]
            for k in units:
                on = (k == 0) == (split == "a")
                lines += [f"alter vsl{k} dc = {vdd if on else 0}", f"alter vslb{k} dc = {0 if on else vdd}"]
            lines += [f"dc temp {start} {stop} {step}", f"wrdata sweep_{chop}{split}.txt v(vl) v(vr)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path):
    rows = [line.split() for line in path.read_text().splitlines()]
    head, body = rows[0], rows[1:]
    if not body or len(head) != 3:
        raise ValueError(f"{path}: no sweep in it")
    return [tuple(map(float, row)) for row in body]


def points(folder):
    """Average the two chop phases; dVBE is the mean of QL's and QR's."""
    sweeps = {key: read_sweep(folder / f"sweep_{key}.txt") for key in ("0a", "0b", "1a", "1b")}
    lengths = {len(rows) for rows in sweeps.values()}
    if len(lengths) != 1:
        raise ValueError(f"{folder}: the sweeps differ in length")
    found = []
    for index in range(lengths.pop()):
        temp = sweeps["0a"][index][0]
        vbe = sum(sweeps[f"{chop}a"][index][1] for chop in "01") / 2
        dvbe_left = sum(sweeps[f"{chop}b"][index][1] - sweeps[f"{chop}a"][index][1] for chop in "01") / 2
        dvbe_right = sum(sweeps[f"{chop}a"][index][2] - sweeps[f"{chop}b"][index][2] for chop in "01") / 2
        found.append(Point(temp, vbe, (dvbe_left + dvbe_right) / 2))
    return found
