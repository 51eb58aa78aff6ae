"""The operating point's .param values, read from benches/operating_point.spice."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILE = ROOT / "benches" / "operating_point.spice"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(word):
    """A SPICE number such as 60p or 250e6."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", word.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {word!r}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def read(path=FILE):
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
            values[name.lower()] = number(value)
    if not values:
        raise ValueError(f"{path} holds no .param line")
    return values
