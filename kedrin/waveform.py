"""Edges and delays from ngspice waveforms written by wrdata."""

import re
from pathlib import Path

import numpy as np


def load(path, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: (scale, {name: values}). A noise plot's
    scale is its frequency."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no waveform")
    names = lines[0].split()
    if not names or names[0].lower() != scale:
        raise ValueError(f"{path} has no vector names or no {scale} scale; set wr_singlescale and wr_vecnames")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not have {len(names)} columns")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: {scale} runs backwards")
    return data[:, 0], {name.lower(): data[:, column] for column, name in enumerate(names) if column}


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated. edge is rise, fall or both."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal arrays of two points or more")
    if not np.all(np.isfinite(value)):
        raise ValueError("waveform holds nan or inf")
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    elif edge != "both":
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    t0, t1, v0, v1 = time[change], time[change + 1], value[change], value[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def following(starts, ends):
    """For each start edge, the delay to the first end edge at or after it (nan where none follows)."""
    starts, ends = np.asarray(starts, float), np.sort(np.asarray(ends, float))
    index = np.searchsorted(ends, starts)
    found = index < ends.size
    delay = np.full(starts.shape, np.nan)
    delay[found] = ends[index[found]] - starts[found]
    return delay


def period(edges):
    """Mean spacing of a train of edges."""
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise ValueError("a period needs two edges or more")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def average(time, value, start, stop):
    """Time average of value from start to stop (trapezoids)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def load_raw(path):
    """Read a real ngspice rawfile written with filetype=ascii: (scale, {name: values}), names lowercased."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no rawfile {path}")
    text = path.read_text()
    head, found, values = text.partition("\nValues:\n")
    if not found:
        raise ValueError(f"{path} has no Values section")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", head.split("\nVariables:")[0]))
    if fields.get("Flags", "").strip() != "real":
        raise ValueError(f"{path} is not a real rawfile (flags {fields.get('Flags')!r})")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path} does not say how many variables and points it holds") from None
    names = [line.split()[1].lower() for line in head.split("\nVariables:\n")[-1].splitlines() if line.strip()]
    if len(names) != count:
        raise ValueError(f"{path} lists {len(names)} variables, not {count}")
    words = values.split()
    if len(words) != points * (count + 1):
        raise ValueError(f"{path} holds {len(words)} numbers, not {points} points of {count} variables")
    try:
        table = np.array(words, float).reshape(points, count + 1)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: points are out of order")
    return table[:, 1], {name: table[:, column + 1] for column, name in enumerate(names) if column}
