"""Figures that ngspice printed as `name = value`."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def last_values(log):
    """{name: its last printed value}, names in lower case."""
    found = {}
    for line in log.splitlines():
        match = LINE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def require(log, names):
    """The named values, each finite; a missing or garbled one raises."""
    found = last_values(log)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ValueError(f"ngspice printed no value for {', '.join(missing)}")
    values = [found[name.lower()] for name in names]
    if not all(map(math.isfinite, values)):
        raise ValueError(f"a value of {', '.join(names)} is not finite")
    return values


def largest(log, names):
    return max(require(log, names))


STATISTIC = re.compile(r"^\s*(Accepted timepoints|Rejected timepoints|Total analysis time \(seconds\))\s*=\s*(\S+)\s*$")


def run_statistics(log):
    """Accepted and rejected time points and analysis seconds from `rusage all`."""
    found = {}
    for line in log.splitlines():
        match = STATISTIC.match(line)
        if match:
            found[match[1].split()[0].lower()] = float(match[2])
    if set(found) != {"accepted", "rejected", "total"} or not all(map(math.isfinite, found.values())):
        raise ValueError("ngspice printed no complete `rusage all` statistics")
    return found["accepted"], found["rejected"], found["total"]
