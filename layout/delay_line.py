"""Draws the delay line (circuits/delay_line.spice) on SKY130 and writes build/gds/delay_line.gds."""

import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "delay_line.spice"
OUTPUT = ROOT / "build" / "gds" / "delay_line.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20), "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

GRID = 0.005
DBU = 0.001

# device rules
SD = 0.29             # source/drain contact region, licon plus gate spacing on both sides
ENDCAP = 0.15
BAR_GAP = 0.15        # gate bar to diffusion
BAR = 0.33
CONTACT_OFFSET = 0.3  # gate contact left of the diffusion, clear of the channel-side wires
FINGER_MAX = 2.6      # tallest finger; keeps the band switches single-finger over a 40 % resize
COLUMN_GAP = 0.3
CONTACT_LEFT = 0.45   # column start to diffusion, room for the gate contact

# spines in met2: controls over the rows, stage links in the channel between them
N_SPINES = ["vcnt", "band0", "band1", "vdd_tie"]
P_SPINES = ["vcntb", "vss_tie"]
SPINE_WIDTH = 0.26
SPINE_PITCH = 0.45
LINK_WIDTH = 0.3


def snap(value):
    return round(value / GRID) * GRID


def read_halves(path):
    """Device sizes of delay_inner and delay_outer, and the instance list of delay_line."""
    text = path.read_text()
    subckts = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
        subckts[match.group(1)] = (match.group(2).split(), match.group(3))
    for name in ("delay_inner", "delay_outer", "delay_line"):
        if name not in subckts:
            raise ValueError(f"{path}: no subcircuit {name}")

    halves = {}
    for name in ("delay_inner", "delay_outer"):
        devices = {}
        for line in subckts[name][1].splitlines():
            line = line.split("$")[0].strip()
            if not line.lower().startswith("x"):
                continue
            words = line.split()
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            devices[words[0][1:].lower()] = {
                "nets": nodes[:4], "model": nodes[4], "w": float(params["w"]), "l": float(params["l"])}
        expected = {"ps", "ns", "pl", "nl", "p", "n", "s0", "c0", "s1", "c1"}
        if set(devices) != expected:
            raise ValueError(f"{path}: {name} has devices {sorted(devices)}, expected {sorted(expected)}")
        halves[name] = devices

    ports, body = subckts["delay_line"]
    instances = []
    for line in body.splitlines():
        line = line.split("$")[0].strip()
        if line.lower().startswith("x"):
            words = line.split()
            instances.append({"name": words[0], "in": words[1], "out": words[2], "kind": words[-1]})
    return halves, ports, instances


class Canvas:
    def __init__(self, cell, layout):
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.label_index = {name: layout.layer(*number) for name, number in LABELS.items()}
        self.pin_index = {name: layout.layer(*number) for name, number in PINS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(
            db.Box(*(round(snap(v) / DBU) for v in (x1, y1, x2, y2))))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.cell.shapes(self.pin_index[layer]).insert(
            db.Box(*(round(snap(v) / DBU) for v in (x1, y1, x2, y2))))
        where = db.Trans(round(snap((x1 + x2) / 2) / DBU), round(snap((y1 + y2) / 2) / DBU))
        self.cell.shapes(self.label_index[layer]).insert(db.Text(text, where))

    # contacts and vias, each with its enclosures
    def contact_column(self, layer, pitch, x, y1, y2):
        """Contacts of 0.17 um at the given pitch along a strip from y1 to y2, centred on it."""
        count = max(1, int((y2 - y1 - 0.12 - 0.17) / pitch + 1e-6) + 1)
        span = (count - 1) * pitch
        first = snap((y1 + y2) / 2 - span / 2)
        for i in range(count):
            self.square(layer, x, first + i * pitch, 0.17)
        return snap(first) - 0.085, snap(first + span) + 0.085

    def licon_column(self, x, y1, y2):
        return self.contact_column("licon", 0.34, x, y1, y2)

    def mcon_column(self, x, y1, y2):
        return self.contact_column("mcon", 0.36, x, y1, y2)

    def via1(self, x, y):
        self.square("via", x, y, 0.15)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.box("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)
        self.box("met1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)

    def vline(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def hline(self, layer, y, x1, x2, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)


def fingers(device):
    count = max(1, -int(-device["w"] // FINGER_MAX))
    return count, snap(device["w"] / count)


def device_width(device):
    count, _ = fingers(device)
    return 2 * SD + count * device["l"] + (count - 1) * SD


def draw_device(canvas, device, x_left, edge, side, outer, lvt):
    """One transistor with its gate bar toward the channel.

    edge is the diffusion's channel-side edge and side is +1 where the channel is above (nMOS row)
    and -1 where it is below (pMOS row). Every strip gets licons and an li1 strip over the diffusion;
    outer[name] (for "s" and "d") is the y an outer strip runs to, or None for a channel strip,
    which gets mcons and met1 instead. Returns the strips' x and the gate contact.
    """
    count, finger = fingers(device)
    length = device["l"]
    far = edge - side * finger
    width = device_width(device)
    canvas.box("diff", x_left, far, x_left + width, edge)
    if lvt:
        canvas.box("lvtn", x_left - 0.18, far - side * 0.18, x_left + width + 0.18, edge + side * 0.18)

    bar_near = edge + side * BAR_GAP
    bar_far = edge + side * (BAR_GAP + BAR)
    gate_x = x_left - CONTACT_OFFSET
    gate_y = (bar_near + bar_far) / 2
    last_gate = x_left + SD + (count - 1) * (length + SD) + length
    canvas.box("poly", gate_x - 0.135, bar_near, last_gate, bar_far)
    for i in range(count):
        x = x_left + SD + i * (length + SD)
        canvas.box("poly", x, far - side * ENDCAP, x + length, bar_far)

    # gate contact
    canvas.square("licon", gate_x, gate_y, 0.17)
    canvas.box("li", gate_x - 0.115, gate_y - 0.165, gate_x + 0.115, gate_y + 0.165)
    canvas.square("npc", gate_x, gate_y, 0.37)
    canvas.mcon(gate_x, gate_y)

    strips = {"s": [], "d": []}
    low, high = sorted((far, edge))
    for i in range(count + 1):
        x = x_left + SD / 2 + i * (length + SD)
        name = "s" if i % 2 == 0 else "d"
        strips[name].append(x)
        contact_low, contact_high = canvas.licon_column(x, low, high)
        reach = outer[name]
        if reach is None:
            # mcons only at the channel end, so that little met1 of the stage's nodes runs under the spines
            near = edge - side * 0.145
            canvas.vline("li", x, min(contact_low - 0.08, near - 0.085), max(contact_high + 0.08, near + 0.085), 0.17)
            canvas.mcon(x, near)
            canvas.vline("met1", x, near - 0.145, near + 0.145, 0.23)
        else:
            top = max(contact_high + 0.08, reach + 0.085)
            bottom = min(contact_low - 0.08, reach - 0.085)
            canvas.vline("li", x, bottom, top, 0.17)
    return {"s": strips["s"], "d": strips["d"], "gate": (gate_x, gate_y)}


def main():
    halves, ports, instances = read_halves(SCHEMATIC)
    for device in (d for half in halves.values() for d in half.values()):
        if device["w"] < 0.42 or device["l"] < 0.15:
            raise ValueError(f"device below the kit's minimum: {device}")
    for name in ("s0", "s1"):
        for half in halves.values():
            if fingers(half[name])[0] != 1:
                raise ValueError(f"band switch {name} needs {fingers(half[name])[0]} fingers; "
                                 "the channel wiring takes one")

    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("delay_line")
    canvas = Canvas(top, layout)

    devices = [d for half in halves.values() for d in half.values()]
    n_height = max(fingers(d)[1] for d in devices if "nfet" in d["model"])
    p_height = max(fingers(d)[1] for d in devices if "pfet" in d["model"])

    # rows, bottom to top
    vss_rail = (0.0, 0.6)
    ptap = (0.095, 0.505)
    sn_strap = 0.915
    # the fixed-current nMOS gate runs down to its spine beside the sn strap, so the spines stay above it
    track_y = {name: snap(1.35 + i * SPINE_PITCH) for i, name in enumerate(N_SPINES)}
    n_edge = snap(max(1.2 + n_height, track_y[N_SPINES[-1]] + 0.3))
    n_joiner = n_edge + 0.7
    track_y["out_even"] = snap(n_edge + 0.95)
    track_y["out_odd"] = snap(n_edge + 1.65)
    p_edge = snap(track_y["out_odd"] + 0.95)
    p_joiner = p_edge - 0.7
    p_top = snap(p_edge + max(p_height, 0.6 + SPINE_PITCH * len(P_SPINES)))
    track_y.update({name: snap(p_edge + 0.6 + i * SPINE_PITCH) for i, name in enumerate(P_SPINES)})
    sp_strap = p_top + 0.285
    ntap = (p_top + 0.695, p_top + 1.105)
    vdd_rail = (p_top + 0.6, p_top + 1.2)
    height = snap(ntap[1] + 0.18)

    # columns of each half: starving, fixed current, switching pair, small band unit, large band unit
    x = 2.0
    placed = []
    for index, instance in enumerate(instances):
        half = halves[instance["kind"]]
        columns = {}
        for column, (p_name, n_name) in zip("abcde", [("ps", "ns"), ("pl", "nl"), ("p", "n"), ("c0", "s0"), ("c1", "s1")]):
            columns[column] = {"x": x, "p": p_name, "n": n_name}
            x += CONTACT_LEFT + max(device_width(half[n_name]), device_width(half[p_name])) + COLUMN_GAP
            x = snap(x)
        placed.append({"instance": instance, "half": half, "columns": columns, "parity": index % 2})
    width = snap(x + 1.0)

    # supplies, taps and wells
    canvas.box("met1", 0, vss_rail[0], width, vss_rail[1])
    canvas.box("tap", 0.2, ptap[0], width - 0.2, ptap[1])
    canvas.box("psdm", 0.075, ptap[0] - 0.125, width - 0.075, ptap[1] + 0.125)
    canvas.box("li", 0.2, ptap[0], width - 0.2, ptap[1])
    canvas.box("met1", 0, vdd_rail[0], width, vdd_rail[1])
    canvas.box("tap", 0.2, ntap[0], width - 0.2, ntap[1])
    canvas.box("nsdm", 0.075, ntap[0] - 0.125, width - 0.075, ntap[1] + 0.125)
    canvas.box("li", 0.2, ntap[0], width - 0.2, ntap[1])
    for y1, y2 in (ptap, ntap):
        x_tap = 0.5
        while x_tap < width - 0.5:
            canvas.square("licon", x_tap, (y1 + y2) / 2, 0.17)
            canvas.square("mcon", x_tap, (y1 + y2) / 2, 0.17)
            x_tap += 0.5

    # met2 doubled over both rails, since the block is fed from its left end only
    for y1, y2 in (vss_rail, vdd_rail):
        canvas.box("met2", 0, y1, width, y2)
        x_via = 0.75
        while x_via < width - 0.5:
            canvas.square("via", x_via, (y1 + y2) / 2, 0.15)
            x_via += 1.0
    canvas.box("nwell", 0, p_edge - 0.18, width, height)
    canvas.box("psdm", 0.075, p_edge - 0.125, width - 0.075, ntap[0] - 0.125)
    canvas.box("nsdm", 0.075, ptap[1] + 0.125, width - 0.075, n_edge + 0.125)

    # control and tie spines
    for name in ("vcnt", "band0", "band1", "vcntb"):
        canvas.hline("met2", track_y[name], 0, width, SPINE_WIDTH)
    tie_x = {"vss_tie": 0.6, "vdd_tie": 1.2}
    for name in ("vss_tie", "vdd_tie"):
        canvas.hline("met2", track_y[name], tie_x[name] - 0.16, width, SPINE_WIDTH)
        canvas.via1(tie_x[name], track_y[name])
    canvas.vline("met1", tie_x["vss_tie"], vss_rail[1] - 0.1, track_y["vss_tie"] + 0.16, 0.26)
    canvas.vline("met1", tie_x["vdd_tie"], track_y["vdd_tie"] - 0.16, vdd_rail[0] + 0.1, 0.26)

    # devices and their wiring
    gate_tracks = {"ps": "vcntb", "ns": "vcnt", "pl": "vss_tie", "nl": "vdd_tie", "s0": "band0", "s1": "band1"}
    for entry in placed:
        half, columns = entry["half"], entry["columns"]
        drawn = {}
        for column in columns.values():
            n_dev, p_dev = half[column["n"]], half[column["p"]]
            n_x = column["x"] + CONTACT_LEFT
            p_x = n_x
            if column["n"] in ("ns", "nl"):
                n_outer = {"s": ptap[0] + 0.1, "d": sn_strap}
            elif column["n"] == "n":
                n_outer = {"s": sn_strap, "d": None}
            else:
                n_outer = {"s": None, "d": None}
            if column["p"] in ("ps", "pl"):
                p_outer = {"s": ntap[1] - 0.1, "d": sp_strap}
            elif column["p"] == "p":
                p_outer = {"s": sp_strap, "d": None}
            else:
                p_outer = {"s": ntap[1] - 0.1, "d": ntap[1] - 0.1}
            drawn[column["n"]] = draw_device(canvas, n_dev, n_x, n_edge, +1, n_outer, "lvt" in n_dev["model"])
            drawn[column["p"]] = draw_device(canvas, p_dev, p_x, p_edge, -1, p_outer, "lvt" in p_dev["model"])

        # gates on spines
        for name, track in gate_tracks.items():
            gx, gy = drawn[name]["gate"]
            ty = track_y[track]
            canvas.vline("met1", gx, min(gy, ty) - 0.16, max(gy, ty) + 0.16, 0.26)
            canvas.via1(gx, ty)

        # starved nodes
        sn_points = drawn["ns"]["d"] + drawn["nl"]["d"] + drawn["n"]["s"]
        sp_points = drawn["ps"]["d"] + drawn["pl"]["d"] + drawn["p"]["s"]
        for points, y in ((sn_points, sn_strap), (sp_points, sp_strap)):
            for px in points:
                canvas.mcon(px, y)
            canvas.hline("met1", y, min(points) - 0.13, max(points) + 0.13, 0.23)

        # band units: switch source up to the capacitor gate, which lines up with the switch's own gate
        # contact so that both devices start at the column's left edge
        jog = n_edge + 0.75
        for switch, cap in (("s0", "c0"), ("s1", "c1")):
            sx = drawn[switch]["s"][0]
            gx, gy = drawn[cap]["gate"]
            if abs(gx - drawn[switch]["gate"][0]) > 1e-6:
                raise RuntimeError(f"band unit {switch}/{cap} gate contacts misaligned")
            canvas.vline("met1", sx, n_edge - 0.29, jog + 0.115, 0.23)
            canvas.hline("met1", jog, gx - 0.13, sx + 0.115, 0.23)
            canvas.vline("met1", gx, jog - 0.115, gy + 0.145, 0.26)

        # output node: drains joined in the channel
        out_y = track_y["out_even" if entry["parity"] == 0 else "out_odd"]
        n_drains, p_drains = drawn["n"]["d"], drawn["p"]["d"]
        drain_x = n_drains[0]
        canvas.hline("met1", n_joiner, min(n_drains + [drain_x]) - 0.115, max(n_drains + [drain_x]) + 0.115, 0.23)
        canvas.hline("met1", p_joiner, min(p_drains + [drain_x]) - 0.115, max(p_drains + [drain_x]) + 0.115, 0.23)
        for dx in n_drains:
            canvas.vline("met1", dx, n_edge - 0.29, n_joiner + 0.115, 0.23)
        for dx in p_drains:
            canvas.vline("met1", dx, p_joiner - 0.115, p_edge + 0.29, 0.23)
        canvas.vline("met1", drain_x, n_joiner - 0.115, p_joiner + 0.115, 0.23)
        taps = [drain_x]
        for switch in ("s0", "s1"):
            dx = drawn[switch]["d"][0]
            canvas.vline("met1", dx, n_edge - 0.29, out_y + 0.16, 0.23)
            taps.append(dx)
        for tx in taps:
            canvas.via1(tx, out_y)
        entry["drain_x"] = drain_x
        entry["out_y"] = out_y
        entry["tap_x"] = taps[-1]

        # input: both inverter gates on one vertical
        gx_n, gy_n = drawn["n"]["gate"]
        gx_p, gy_p = drawn["p"]["gate"]
        canvas.vline("met1", gx_n, gy_n - 0.145, gy_p + 0.145, 0.26)
        entry["gate_x"] = gx_n

    # stage links and taps
    for k, entry in enumerate(placed):
        instance = entry["instance"]
        in_y = track_y["out_odd" if entry["parity"] == 0 else "out_even"]
        canvas.via1(entry["gate_x"], in_y)
        if k == 0:
            canvas.hline("met2", in_y, 0, entry["gate_x"] + 0.16, LINK_WIDTH)
            canvas.label("met2", instance["in"], 0, in_y - 0.15, 0.3, in_y + 0.15)
        end = placed[k + 1]["gate_x"] if k + 1 < len(placed) else entry["tap_x"]
        canvas.hline("met2", entry["out_y"], entry["drain_x"] - 0.16, end + 0.16, LINK_WIDTH)
        if instance["out"] in ports:
            px = entry["tap_x"] + 0.6
            canvas.via2(px, entry["out_y"])
            canvas.vline("met3", px, entry["out_y"] - 0.2, height, 0.4)
            canvas.label("met3", instance["out"], px - 0.2, height - 0.4, px + 0.2, height)

    # port labels at the left edge
    for name in ("vcnt", "band0", "band1", "vcntb"):
        canvas.label("met2", name, 0, track_y[name] - 0.13, 0.3, track_y[name] + 0.13)
    canvas.label("met1", "vss", 0, vss_rail[0], 0.3, vss_rail[1])
    canvas.label("met1", "vdd", 0, vdd_rail[0], 0.3, vdd_rail[1])
    canvas.box("boundary", 0, 0, width, height)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"{OUTPUT.relative_to(ROOT)}: {width:.2f} x {height:.2f} um, "
          f"{sum(len(halves[i['kind']]) for i in instances)} devices")


if __name__ == "__main__":
    sys.exit(main())
