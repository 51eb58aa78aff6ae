"""Capacitance from small-signal AC currents, and the linearity of a C-V curve."""

import re
from pathlib import Path

import numpy as np

from .oppoint import number

# A C-V flank counts as a regime change where |dC/dvd|, over the swing of C across the sweep, peaks above this (1/V).
TRANSITION_SLOPE = 1.5

GATE = re.compile(r"^\s*x\S*\s+(?:\S+\s+){4}sky130_fd_pr__[np]fet_01v8\w*\s+(.*)$", re.I)


def from_current(current, frequency, drive=1.0):
    """C = Im(I)/(2 pi f V) for the AC current I into a node driven with V."""
    current = np.asarray(current, float)
    if frequency <= 0 or drive == 0:
        raise ValueError("frequency must be positive and the drive non-zero")
    if not np.all(np.isfinite(current)):
        raise ValueError("AC current holds nan or inf")
    return current / (2 * np.pi * frequency * drive)


def read_print(path):
    """Columns of an ngspice 'print ... > file' listing: {name: values}, index column dropped."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no listing {path}")
    names, rows = None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "Index":
            if names is None:
                names = [word.lower() for word in words[1:]]
            continue
        if words[0].isdigit():
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise ValueError(f"{path}: unreadable row {line!r}") from None
    if names is None or not rows:
        raise ValueError(f"{path} holds no listing")
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: rows do not have {len(names)} columns")
    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(names)}


def inside(vd, values, low, high):
    """The values at low <= vd <= high (both edges must lie on the grid)."""
    vd, values = np.asarray(vd, float), np.asarray(values, float)
    if vd.shape != values.shape:
        raise ValueError("vd and values must be equal arrays")
    tolerance = 1e-9 + 1e-6 * (high - low)
    if not (np.any(np.abs(vd - low) < tolerance) and np.any(np.abs(vd - high) < tolerance)):
        raise ValueError(f"the sweep does not reach both window edges {low:g} and {high:g} V")
    keep = (vd >= low - tolerance) & (vd <= high + tolerance)
    return values[keep]


def linearity(capacitance):
    """(Cmax - Cmin)/(2 Cavg) in percent."""
    capacitance = np.asarray(capacitance, float)
    if capacitance.size < 2 or not np.all(np.isfinite(capacitance)):
        raise ValueError("linearity needs two finite points or more")
    if np.any(capacitance <= 0):
        raise ValueError("capacitance must be positive")
    return float(100 * (capacitance.max() - capacitance.min()) / (2 * capacitance.mean()))


def pair(vd, capacitance):
    """C(vd) + C(-vd): a device and its reversed twin in parallel. vd must be a grid symmetric about zero."""
    vd, capacitance = np.asarray(vd, float), np.asarray(capacitance, float)
    if vd.shape != capacitance.shape or not np.allclose(vd, -vd[::-1], atol=1e-9):
        raise ValueError("pair needs a vd grid symmetric about zero")
    return capacitance + capacitance[::-1]


def transitions(vd, capacitance, threshold=TRANSITION_SLOPE):
    """vd of each C-V flank: local peaks of |dC/dvd|/(Cmax - Cmin) above threshold, outermost sweep points excluded."""
    vd, capacitance = np.asarray(vd, float), np.asarray(capacitance, float)
    if vd.size < 5 or vd.shape != capacitance.shape or np.any(np.diff(vd) <= 0):
        raise ValueError("transitions need a rising vd grid of five points or more")
    if not np.all(np.isfinite(capacitance)):
        raise ValueError("capacitance holds nan or inf")
    swing = capacitance.max() - capacitance.min()
    if swing <= 0:
        return vd[:0]
    slope = np.abs(np.gradient(capacitance, vd)) / swing
    peaks = (slope[1:-1] > slope[:-2]) & (slope[1:-1] >= slope[2:]) & (slope[1:-1] > threshold)
    return vd[1:-1][peaks]


def gate_area(netlist, cell):
    """Drawn W x L of every kit MOS gate in one subcircuit of a netlist, um2 (m counted)."""
    inside, total, found = False, 0.0, 0
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", cell.lower()]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and (match := GATE.match(line)):
            values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match[1].lower()))
            if "w" not in values or "l" not in values:
                raise ValueError(f"gate without w or l: {line.strip()}")
            total += number(values["w"]) * number(values["l"]) * number(values.get("m", "1"))
            found += 1
    if not found:
        raise ValueError(f"no MOS gate found in {cell} in {netlist}")
    return total
