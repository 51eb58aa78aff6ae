"""Random jitter from kick sensitivities and .noise densities, and the loop's transfer of control-line noise."""

import math

import numpy as np


def _samples(offsets, values, period):
    offsets, values = np.asarray(offsets, float), np.asarray(values, float)
    if offsets.ndim != 1 or offsets.size < 3 or values.shape[0] != offsets.size:
        raise ValueError("need three offsets or more, one value row each")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must rise")
    if offsets[-1] - offsets[0] >= period:
        raise ValueError("offsets must lie within one period")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold nan or inf")
    return offsets, values


def sensitivity(shifts, charge):
    """Edge shift per injected charge (s/C), one value a kick."""
    shifts = np.asarray(shifts, float)
    if charge == 0 or not math.isfinite(charge):
        raise ValueError("the kick's charge must be a nonzero number")
    if not np.all(np.isfinite(shifts)):
        raise ValueError("an edge shift is missing")
    return shifts / charge


def periodic_integral(offsets, values, period):
    """Integral over one period of values sampled at the rising offsets, trapezoids closing round the period.
    values may carry further axes after the first."""
    offsets, values = _samples(offsets, values, period)
    steps = np.append(np.diff(offsets), offsets[0] + period - offsets[-1])
    following = np.roll(values, -1, axis=0)
    shape = (-1,) + (1,) * (values.ndim - 1)
    return np.sum(steps.reshape(shape) * (values + following) / 2, axis=0)


def thermal_variance(offsets, gamma, density, period):
    """Edge-time variance (s^2) from a white current of one-sided density `density` (A^2/Hz) at each offset into a
    node whose sensitivity is gamma (s/C): the integral of gamma^2 S / 2 over the cycle."""
    gamma, density = np.asarray(gamma, float), np.asarray(density, float)
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    return float(periodic_integral(offsets, gamma ** 2 * density / 2, period))


def flicker_density(offsets, gamma, density, period):
    """One-sided density (s^2/Hz) of the edge-time sequence at each frequency from one device's flicker current,
    density[offset, frequency] in A^2/Hz. The noise is slow against the cycle, so its samples add coherently:
    (integral of gamma sqrt(S))^2."""
    gamma, density = np.asarray(gamma, float), np.asarray(density, float)
    if density.ndim != 2 or density.shape[0] != gamma.size:
        raise ValueError("the flicker density needs one row a kick offset")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    return periodic_integral(offsets, gamma[:, None] * np.sqrt(density), period) ** 2


def band_power(frequency, density, low, high):
    """Integral of a one-sided density from low to high, taken as a power law between its points."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.size < 2 or density.shape != frequency.shape:
        raise ValueError("need two frequencies or more, one density each")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rise")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise ValueError(f"the band {low:g} to {high:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("densities must be finite and not negative")
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        a, b = max(f1, low), min(f2, high)
        if b <= a:
            continue
        if s1 <= 0 or s2 <= 0:
            total += (s1 + s2) / 2 * (b - a)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        start = s1 * (a / f1) ** slope
        total += (start * a * (math.log(b / a) if abs(slope + 1) < 1e-9 else ((b / a) ** (slope + 1) - 1) / (slope + 1)))
    return total


def white_band(variance, fref, low, high):
    """Share of a white edge-time sequence's variance between low and high; the sequence spans 0 to fref/2."""
    if not 0 <= low < high <= fref / 2 * (1 + 1e-9):
        raise ValueError(f"the band {low:g} to {high:g} Hz must lie in 0 to fref/2")
    return variance * (min(high, fref / 2) - low) / (fref / 2)


def loop_gain(beta, fref, frequency):
    """|1 / (z - 1 + beta)|^2 on the unit circle, z = exp(j 2 pi f / fref): a charge of one period's current
    into the control lines, to vd in units of that charge over C."""
    if not 0 < beta < 2:
        raise ValueError(f"beta = {beta:g} is not a stable first-order loop")
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / fref)
    return np.abs(1 / (z - 1 + beta)) ** 2


def closed_loop(beta, fref, frequency):
    """|beta / (z - 1 + beta)|^2: how the line follows an error at the detector's reference side."""
    return beta ** 2 * loop_gain(beta, fref, frequency)


def control_density(current, beta, fref, capacitance, gain, delay, frequency):
    """One-sided edge-time density (s^2/Hz) at the line's output from a differential control-line current of
    one-sided density `current` (A^2/Hz): q = i T a period into C, vd through the loop, then delay * gain per volt."""
    if capacitance <= 0 or delay <= 0:
        raise ValueError("capacitance and delay must be positive")
    period = 1 / fref
    current = np.asarray(current, float)
    if np.any(current < 0):
        raise ValueError("a noise density is negative")
    return (gain * delay * period / capacitance) ** 2 * current * loop_gain(beta, fref, frequency)


def referred(device, output, total_input):
    """A device's noise current (A^2/Hz) at the node where the analysis injected its input: its share of the output
    voltage density over |Z| = output / input. Every argument is a square-root density, as ngspice writes them."""
    device, output, total_input = (np.asarray(value, float) for value in (device, output, total_input))
    if np.any(output <= 0) or np.any(total_input <= 0):
        raise ValueError("the output and input noise must be positive")
    return (device * total_input / output) ** 2


# kicks along a path

def members(nodes, group, spacing):
    """The nodes kicked together on one edge: every spacing-th node of the path from position `group`."""
    if not 0 <= group < spacing:
        raise ValueError(f"group {group} lies outside 0 to {spacing - 1}")
    return list(nodes[group::spacing])


def observer(nodes, node, spacing, lookahead):
    """Where a kick at `node` is read: lookahead places down the path, upstream of the next node kicked with it, or
    the path's end for the last of a group."""
    if not 0 < lookahead < spacing:
        raise ValueError("a kick must be read downstream of it and upstream of the next kicked node")
    position = list(nodes).index(node)
    if position + spacing >= len(nodes):
        return nodes[-1]
    return nodes[position + lookahead]


def sensitivities(nodes, runs, count, charge, spacing, lookahead, single=None):
    """{node: sensitivity of the path's end (s/C) at each kick index} from group kicks, and {node: ratio} from single
    kicks: the shift at the path's end over the shift where the kick is read, which the group kicks take as 1.
    single(nodes, group) names the member that a group's single kick moves, the first member unless given.

    runs holds (slots, shifts): slots are (kind, group, index) with kind reference, single or group, and shifts
    {node: shift at every slot}. A group's members are read in path order, each less the shift read for the one
    before it, since that shift has carried on downstream."""
    gamma = {node: np.full(count, np.nan) for node in nodes}
    ratios = {}
    for slots, table in runs:
        for slot, (kind, group, index) in enumerate(slots):
            if kind == "reference":
                continue
            chain = members(nodes, group, spacing)
            if kind == "single":
                alone = chain[0] if single is None else single(nodes, group)
                read = table[observer(nodes, alone, spacing, lookahead)][slot]
                if read == 0 or not np.isfinite(read):
                    raise ValueError(f"the single kick at {alone} moved nothing")
                ratios[alone] = table[nodes[-1]][slot] / read
                continue
            if kind != "group":
                raise ValueError(f"unknown slot kind {kind!r}")
            before = 0.0
            for node in chain:
                read = table[observer(nodes, node, spacing, lookahead)][slot]
                gamma[node][index] = sensitivity([read - before], charge)[0]
                before = read
    if missing := [node for node, row in gamma.items() if not np.all(np.isfinite(row))]:
        raise ValueError(f"no sensitivity for every kick at {missing}")
    return gamma, ratios


def owners(lines, nodes, held):
    """{node: [(device, model)]}: the transistors whose channels reach the node without passing another path node or a
    held net, so that each device's noise is counted once, at the node that it drives. lines are flattened element
    lines whose transistors are the kit's subcircuits, drain gate source body."""
    from .netlist import terminals

    channels = []
    for entry in lines:
        words = entry.split()
        nets, model = terminals(words)
        if words[0][0].lower() == "x" and model and model.startswith("sky130_fd_pr__") and "fet" in model:
            if len(nets) != 4:
                raise ValueError(f"{words[0]} has {len(nets)} nets, not drain, gate, source and body")
            channels.append((words[0].lower(), model, nets[0], nets[2]))
    stops = set(nodes) | set(held)
    found = {}
    for node in nodes:
        reach, frontier = {node}, [node]
        while frontier:
            net = frontier.pop()
            for _, _, drain, source in channels:
                for here, there in ((drain, source), (source, drain)):
                    if here == net and there not in reach and there not in stops:
                        reach.add(there)
                        frontier.append(there)
        found[node] = [(name, model) for name, model, drain, source in channels if drain in reach or source in reach]
    counted = [name for devices in found.values() for name, _ in devices]
    if len(counted) != len(set(counted)):
        raise ValueError("a transistor's channel reaches two path nodes")
    return found
