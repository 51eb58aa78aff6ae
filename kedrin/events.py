"""Digital event traces written by ngspice's eprvcd: one-bit nodes of the co-simulated controller."""

import re
from pathlib import Path

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def load(path):
    """{node: [(time in s, '0' | '1' | 'x' | 'z'), ...]} in time order, from a value-change dump of one-bit nodes."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no event trace {path}")
    text = path.read_text()
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise ValueError(f"{path} has no $timescale")
    unit = int(scale[1]) * UNITS[scale[2]]
    names = {}
    for width, identifier, name in re.findall(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)", text):
        if width != "1":
            raise ValueError(f"{path}: node {name} is {width} bits wide, only one-bit nodes are read")
        names[identifier] = name.lower()
    if not names:
        raise ValueError(f"{path} declares no node")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise ValueError(f"{path} has no $enddefinitions")
    changes = {name: [] for name in names.values()}
    # ngspice writes the initial $dumpvars without a #0 ahead of it
    now = 0.0
    for word in body[1].split():
        if word.startswith("#"):
            try:
                now = int(word[1:]) * unit
            except ValueError:
                raise ValueError(f"{path}: unreadable time {word!r}") from None
        elif word[0] in "01xzXZ" and len(word) > 1:
            if word[1:] not in names:
                raise ValueError(f"{path}: value for undeclared node {word[1:]!r}")
            changes[names[word[1:]]].append((now, word[0].lower()))
        elif word.startswith("$"):
            continue
        else:
            raise ValueError(f"{path}: unreadable word {word!r}")
    return changes


def trace(changes, node):
    """The changes of one node; a node missing from the dump raises."""
    if node.lower() not in changes:
        raise KeyError(f"the event trace holds no node {node}")
    return changes[node.lower()]


def value_at(pairs, time, name):
    """The value of (time, value) pairs in time order at `time`: the last at or before it. None before the first."""
    value = None
    for when, state in pairs:
        if when > time:
            break
        value = state
    if value is None:
        raise ValueError(f"{name} has no value at {time:g} s")
    return value


def level(changes, node, time):
    """The node's value at `time` (the last change at or before it)."""
    return value_at(trace(changes, node), time, node)


def edges(changes, node, state):
    """Times at which the node turned to `state` ('0' or '1') from another value."""
    found, previous = [], None
    for when, value in trace(changes, node):
        if value == state and previous is not None and previous != state:
            found.append(when)
        previous = value
    return found


def held(changes, node, state, start, stop):
    """True when the node is `state` at `start` and never leaves it before `stop`."""
    if level(changes, node, start) != state:
        return False
    return all(value == state for when, value in trace(changes, node) if start < when < stop)
