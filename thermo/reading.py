"""Turn a sinc2 result D into a temperature."""

import dataclasses
import math
import tomllib
from pathlib import Path

COEFFICIENTS = Path(__file__).with_name("coefficients.toml")
OSR = {"fast": 32, "accurate": 256}


@dataclasses.dataclass(frozen=True)
class Coefficients:
    """T = a * mu + b in degrees Celsius, and the loop ratio alpha that the fit assumed."""

    a: float
    b: float
    alpha: float


def load(path=COEFFICIENTS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    try:
        values = Coefficients(float(table["a"]), float(table["b"]), float(table["alpha"]))
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: needs numbers a, b and alpha ({error})") from None
    if not all(map(math.isfinite, dataclasses.astuple(values))) or values.a <= 0 or values.alpha <= 0:
        raise ValueError(f"{path}: a and alpha must be positive and finite")
    return values


def mu(result, mode):
    """Bitstream density of a sinc2 result: D / OSR^2."""
    osr = OSR[mode]
    if isinstance(result, bool) or not isinstance(result, int) or not 0 <= result <= osr * osr:
        raise ValueError(f"a {mode}-mode result is a whole number from 0 to {osr * osr}, not {result!r}")
    return result / (osr * osr)


def temperature(density, coefficients):
    if not 0.0 <= density <= 1.0:
        raise ValueError(f"a bitstream density lies between 0 and 1, not {density}")
    return coefficients.a * density + coefficients.b


def reading(result, mode, coefficients):
    return temperature(mu(result, mode), coefficients)


def ideal_mu(vbe, dvbe, alpha):
    """Density of an ideal loop: alpha*dVBE / (VBE + alpha*dVBE)."""
    if vbe <= 0 or dvbe <= 0:
        raise ValueError(f"VBE and dVBE must be positive, not {vbe} and {dvbe}")
    return alpha * dvbe / (vbe + alpha * dvbe)
