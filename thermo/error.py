"""Temperature error of readings against the die temperature."""

import math


def error(reading, die):
    """Reading minus die temperature, in kelvin."""
    for value in (reading, die):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"a temperature must be a finite number, not {value!r}")
    return reading - die


def worst(errors):
    """The error of largest magnitude, with its sign. A tie keeps the first."""
    errors = list(errors)
    if not errors:
        raise ValueError("there is no error to judge")
    for value in errors:
        error(value, 0.0)
    return max(errors, key=abs)
