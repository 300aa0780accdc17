"""Read the digital event lists that ngspice's eprint writes."""

import re

LEVELS = {"0": 0, "1": 1}


def parse(text):
    """{node: [(time, level)]} from `eprint a b c > file`. Unknown levels are None."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    try:
        start = next(index for index, line in enumerate(lines) if line[:2] == ["Time", "or"])
    except StopIteration:
        raise ValueError("no eprint table in the text") from None
    names, index = [], start + 1
    while index < len(lines) and len(lines[index]) == 1 and not _is_number(lines[index][0]):
        names.append(lines[index][0].lower())
        index += 1
    if not names:
        raise ValueError("the eprint table names no node")
    found = {name: [] for name in names}
    for line in lines[index:]:
        if not _is_number(line[0]):
            break
        if len(line) != len(names) + 1:
            raise ValueError(f"an eprint row has {len(line) - 1} levels for {len(names)} nodes: {' '.join(line)}")
        time = float(line[0])
        for name, level in zip(names, line[1:]):
            found[name].append((time, LEVELS.get(level[0])))
    if not found[names[0]]:
        raise ValueError("the eprint table has no rows")
    return found


def _is_number(word):
    return re.fullmatch(r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?", word) is not None


def level_at(events, time):
    """The level a node holds at `time` (the last event at or before it)."""
    held, seen = None, False
    for when, level in events:
        if when > time:
            break
        held, seen = level, True
    if not seen:
        raise ValueError(f"the node has no event at or before {time:g} s")
    if held is None:
        raise ValueError(f"the node's level is unknown at {time:g} s")
    return held


def bus_at(found, names, time):
    """Whole number on a bus, names listed from the most significant bit."""
    value = 0
    for name in names:
        value = value * 2 + level_at(found[name.lower()], time)
    return value


def first_rise(events, after=0.0):
    """Time of the first 0 to 1 step after `after`."""
    previous = None
    for when, level in events:
        if when > after and previous == 0 and level == 1:
            return when
        previous = level
    raise ValueError(f"the node never rises after {after:g} s")
