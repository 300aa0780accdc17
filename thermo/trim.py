"""Trim code of the core's unit current from one reading at a known temperature."""

import math

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
CODES = 64
NOMINAL_CODE = 29
DVBE_RATIO = 5


def scale(code):
    """Unit current of the trim DAC, in units of Iu."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"a trim code is a whole number from 0 to {CODES - 1}, not {code!r}")
    return 0.55 + 0.98 * code / (CODES - 1)


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


def code_for(density, reference, code, coefficients, emission=1.0):
    """The code that brings a reading of bitstream density `density`, taken at the
    known temperature `reference` with trim code `code`, onto that temperature.

    alpha*dVBE does not depend on the unit current, so the density fixes VBE, and
    the wanted shift of VBE sets the current: dV = n*VT*ln(I_new/I_old).
    """
    if not 0.0 < density < 1.0:
        raise ValueError(f"a bitstream density lies strictly between 0 and 1, not {density}")
    wanted = (reference - coefficients.b) / coefficients.a
    if not 0.0 < wanted < 1.0:
        raise ValueError(f"{reference} C lies outside the sensor's range")
    ptat = coefficients.alpha * emission * thermal_voltage(reference) * math.log(DVBE_RATIO)
    shift = ptat * (1.0 / wanted - 1.0 / density)
    current = scale(code) * math.exp(shift / (emission * thermal_voltage(reference)))
    best = round((current - 0.55) * (CODES - 1) / 0.98)
    return min(max(best, 0), CODES - 1)

