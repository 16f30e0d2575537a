#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# integ1.py  gdstk drawing of the first integrator
# ------------------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# ---- Layers of sky130 ----------------------------------------------------------------------
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# ---- Spacings of the drawing (um) ------------------------------------------------------------
GRID = 0.005
DEVICE_GAP = 1.4       # nwell to nwell 1.27, MIM plate to other met3 1.2
TRACK_PITCH = 0.8      # met4 tracks 0.4 wide
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.33      # met3 around via2 and via3
TRUNK_PITCH = 0.8
ROW_WIDTH = 270.0
QUIET = {"vgp", "vgn", "tp", "tn"}  # charge-transfer nodes, spaced from their neighbours
CAP_PITCH_X = 10.0     # 8 um unit, plates 1.72 apart (capm.2b 1.2)
CAP_PITCH_Y = 10.4     # room for the bottom-plate tab under each unit


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def square(cell, layer, cx, cy, size):
    cx, cy = snap(cx), snap(cy)
    rect(cell, layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


class Block:
    """A drawn cell with its pins: name -> (x, y, layer), where a met3 stub may start."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = {}

    def bbox(self):
        box = self.cell.bounding_box()
        return box if box is not None else ((0, 0), (0, 0))


# ---- Vias ----------------------------------------------------------------------------------
def via1_m2pad(cell, x, y):
    """via1 with its met1 and met2 pads; the met2 pad also takes a via2."""
    square(cell, "via1", x, y, 0.15)
    rect(cell, "m1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    rect(cell, "m2", x - 0.19, y - 0.15, x + 0.19, y + 0.15)


def via2_stub(cell, x, y):
    square(cell, "via2", x, y, 0.2)
    rect(cell, "m2", x - 0.19, y - 0.15, x + 0.19, y + 0.15)


def via3_at(cell, x, y):
    square(cell, "via3", x, y, 0.2)
    rect(cell, "m3", x - STUB_WIDTH / 2, y - 0.4, x + STUB_WIDTH / 2, y + 0.4)
    rect(cell, "m4", x - TRACK_WIDTH / 2, y - TRACK_WIDTH / 2, x + TRACK_WIDTH / 2, y + TRACK_WIDTH / 2)


def contact_row(cell, x0, x1, y0, y1, layer, size, space, enclosure):
    """Squares of one cut layer along the longer side of a box, centred."""
    along_x = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if along_x else (y1 - y0)
    count = max(1, int((length - 2 * enclosure - size) // (size + space)) + 1)
    span = count * size + (count - 1) * space
    start = (x0 + x1 - span) / 2 if along_x else (y0 + y1 - span) / 2
    start = round(start / GRID) * GRID
    centres = []
    for index in range(count):
        centre = start + size / 2 + index * (size + space)
        cx, cy = (centre, (y0 + y1) / 2) if along_x else ((x0 + x1) / 2, centre)
        square(cell, layer, cx, cy, size)
        centres.append((cx, cy))
    return centres


# ---- MOS transistor ------------------------------------------------------------------------
def mos(name, model, w, l, nf):
    """nfet or pfet (standard or lvt) with nf fingers, gate bar on top and body tap below.

    Pins: d (met2 strap over the diffusion, right end), s (met1 comb under it, left end),
    g (top centre), b (tap strip, right end)."""
    block = Block(name)
    cell = block.cell
    pch = "pfet" in model
    lvt = "lvt" in model
    fw = w / nf
    end, between = 0.31, 0.33
    length = 2 * end + nf * l + (nf - 1) * between
    columns = [0.145 + index * (l + between) for index in range(nf + 1)]
    gates = [end + index * (l + between) for index in range(nf)]

    # diffusion and implants
    rect(cell, "diff", 0, 0, length, fw)
    rect(cell, "psdm" if pch else "nsdm", -0.125, -0.125, length + 0.125, fw + 0.125)
    if lvt:
        rect(cell, "lvtn", gates[0] - 0.18, -0.18, gates[-1] + l + 0.18, fw + 0.18)

    # gates and the gate bar
    ly = fw + 0.35
    bar0, bar1 = ly - 0.165, ly + 0.165
    for gx in gates:
        rect(cell, "poly", gx, -0.13, gx + l, bar0)
    centres = [gx + l / 2 for gx in gates]
    rect(cell, "poly", min(centres[0] - 0.165, gates[0]), bar0, max(centres[-1] + 0.165, gates[-1] + l), bar1)
    rect(cell, "npc", centres[0] - 0.185, ly - 0.185, centres[-1] + 0.185, ly + 0.185)
    for cx in centres:
        square(cell, "licon", cx, ly, 0.17)
        square(cell, "mcon", cx, ly, 0.17)
    rect(cell, "li", centres[0] - 0.165, ly - 0.085, centres[-1] + 0.165, ly + 0.085)
    gate_mid = (centres[0] + centres[-1]) / 2
    rect(cell, "m1", min(centres[0] - 0.145, gate_mid - 0.25), ly - 0.145,
         max(centres[-1] + 0.145, gate_mid + 0.25), ly + 0.145)
    via1_m2pad(cell, gate_mid, ly)
    block.pins["g"] = (gate_mid, ly, "m2")

    # source and drain columns
    count = max(1, int((fw - 0.12 - 0.17) // 0.34) + 1)
    span = count * 0.17 + (count - 1) * 0.17
    first = int((fw - span) / 2 / GRID + 1e-6) * GRID
    m1_lo = max(first - 0.03, fw / 2 - 0.18)
    m1_hi = min(first + span + 0.03, fw + 0.06)
    m1_hi = max(m1_hi, fw / 2 + 0.18)
    for index, cx in enumerate(columns):
        for row in range(count):
            square(cell, "licon", cx, first + 0.085 + row * 0.34, 0.17)
        rect(cell, "li", cx - 0.085, first - 0.08, cx + 0.085, first + span + 0.08)
        mcons = contact_row(cell, cx - 0.085, cx + 0.085, first, first + span, "mcon", 0.17, 0.19, 0.0)
        top = max(m1_hi, mcons[-1][1] + 0.145)
        bottom = min(m1_lo, mcons[0][1] - 0.145)
        if index % 2 == 0:
            rect(cell, "m1", cx - 0.13, -0.55, cx + 0.13, top)
        else:
            rect(cell, "m1", cx - 0.13, bottom, cx + 0.13, top)
            square(cell, "via1", cx, fw / 2, 0.15)
            rect(cell, "m1", cx - 0.13, fw / 2 - 0.16, cx + 0.13, fw / 2 + 0.16)
    sources = columns[0::2]
    drains = columns[1::2]
    source_x, drain_x = -0.6, length + 0.6
    rect(cell, "m1", source_x - 0.16, -0.55, sources[-1] + 0.13, -0.29)
    via1_m2pad(cell, source_x, -0.42)
    block.pins["s"] = (source_x, -0.42, "m2")
    rect(cell, "m2", drains[0] - 0.16, fw / 2 - 0.15, drain_x + 0.19, fw / 2 + 0.15)
    block.pins["d"] = (drain_x, fw / 2, "m2")

    # body tap strip
    tap0, tap1 = -1.45, -1.03
    tap_right = length + 1.5
    rect(cell, "tap", 0, tap0, tap_right, tap1)
    rect(cell, "nsdm" if pch else "psdm", -0.125, tap0 - 0.125, tap_right + 0.125, tap1 + 0.125)
    contact_row(cell, 0, tap_right, tap0, tap1, "licon", 0.17, 0.17, 0.06)
    rect(cell, "li", -0.05, tap0 + 0.125, tap_right + 0.05, tap1 - 0.125)
    contact_row(cell, 0, tap_right, tap0 + 0.125, tap1 - 0.125, "mcon", 0.17, 0.19, 0.06)
    rect(cell, "m1", 0, tap0 + 0.095, tap_right, tap1 - 0.095)
    body_x = length + 1.3
    via1_m2pad(cell, body_x, (tap0 + tap1) / 2)
    block.pins["b"] = (body_x, (tap0 + tap1) / 2, "m2")
    if pch:
        rect(cell, "nwell", -0.18, tap0 - 0.18, tap_right + 0.18, fw + 0.18)
    return block


# ---- MIM capacitor -------------------------------------------------------------------------
def mim(name, w, l, with_pins=True):
    """cap_mim_m3_1: capm w x l on a met3 plate; top plate met4 through via3.

    Pins: c0 top plate (met3 stub above the plate, reached through met4), c1 bottom plate
    (a met3 tab of the plate)."""
    block = Block(name)
    cell = block.cell
    rect(cell, "capm", 0, 0, w, l)
    rect(cell, "m3", -0.2, -0.2, w + 0.2, l + 0.2)
    rect(cell, "m4", 0.1, 0.1, w - 0.1, l - 0.1)
    nx = max(1, int((w - 0.6) // 0.8) + 1)
    ny = max(1, int((l - 0.6) // 0.8) + 1)
    for ix in range(nx):
        for iy in range(ny):
            x = 0.3 + 0.1 + ix * ((w - 0.8) / max(nx - 1, 1)) if nx > 1 else w / 2
            y = 0.3 + 0.1 + iy * ((l - 0.8) / max(ny - 1, 1)) if ny > 1 else l / 2
            square(cell, "via3", x, y, 0.2)
    if with_pins:
        # bottom plate: a met3 tab rising from the plate's left part
        bx = 0.4
        rect(cell, "m3", bx - STUB_WIDTH / 2, l, bx + STUB_WIDTH / 2, l + 2.0)
        block.pins["c1"] = (bx, l + 2.0, "m3")
        # top plate: met4 up past the plate, via3 to a met3 stub 1.8 um clear of it
        tx = max(w - 0.4, bx + 1.0)
        rect(cell, "m4", tx - 0.2, l - 0.5, tx + 0.2, l + 2.4)
        via3_at(cell, tx, l + 2.2)
        block.pins["c0"] = (tx, l + 2.2, "m3")
    return block


# ---- High-resistance poly resistor -----------------------------------------------------------
def res_high_po(name, l):
    """res_high_po_0p35 of body length l, vertical, with the kit generator's slotted contacts."""
    block = Block(name)
    cell = block.cell
    half = l / 2
    head = 2.08
    rect(cell, "poly", -0.175, -half - head, 0.175, half + head)
    rect(cell, "psdm", -0.285, -half - head - 0.11, 0.285, half + head + 0.11)
    rect(cell, "rpm", -0.635, -half - head - 0.2, 0.635, half + head + 0.2)
    rect(cell, "npc", -0.27, -half - head - 0.095, 0.27, half + head + 0.095)
    rect(cell, "polyres", -0.175, -half, 0.175, half)
    for sign, pin in ((1, "a"), (-1, "b")):
        rect(cell, "licon", -0.095, sign * half, 0.095, sign * (half + 2.0))
        rect(cell, "li", -0.175, sign * (half - 0.08), 0.175, sign * (half + 2.08))
        lo, hi = sorted((sign * (half + 0.01), sign * (half + 1.98)))
        contact_row(cell, -0.085, 0.085, lo, hi, "mcon", 0.17, 0.19, 0.0)
        rect(cell, "m1", -0.16, sign * (half - 0.055), 0.16, sign * (half + 2.05))
        y = sign * (half + 1.05)
        square(cell, "via1", 0, y, 0.15)
        px = -0.8 * sign
        rect(cell, "m2", min(px, 0) - 0.19, y - 0.15, max(px, 0) + 0.19, y + 0.15)
        block.pins[pin] = (px, y, "m2")
    return block


# ---- Netlist of the schematic ----------------------------------------------------------------
def read_subckts(paths):
    """{name: (ports, params, lines)} from hand-written SPICE files."""
    subckts, current = {}, None
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            text = raw.split("$")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = words[1].lower()
                subckts[current] = (ports, params, [])
            elif head == ".ends":
                current = None
            elif current is not None:
                subckts[current][2].append(words)
    return subckts


def evaluate(text, params):
    text = text.strip("{}'")
    return float(eval(re.sub(r"[A-Za-z_]\w*", lambda m: repr(params[m.group(0)]) if m.group(0) in params else m.group(0),
                             text), {"__builtins__": {}}))


def flatten(subckts, name, nets, params, path, devices):
    """Primitive devices of subckt name as (path, model, [nets], {w, l, nf})."""
    ports, defaults, lines = subckts[name]
    scope = {key: evaluate(value, {}) for key, value in defaults.items()}
    scope.update(params)
    local = dict(zip(ports, nets))

    def net(word):
        return local.get(word, f"{path}{word}" if path else word)

    for words in lines:
        instance = words[0].lower()
        if not instance.startswith("x"):
            raise ValueError(f"integ1.py: {instance} is no subcircuit instance")
        plain = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = plain[-1].lower()
        pins = [net(word) for word in plain[:-1]]
        if model in subckts:
            flatten(subckts, model, pins, {key: evaluate(value, scope) for key, value in values.items()},
                    f"{path}{instance}/", devices)
        else:
            devices.append((f"{path}{instance}", model, pins, {key: evaluate(value, scope) for key, value in values.items()}))
    return devices


def kind_of_net(net):
    name = net.split("/")[-1]
    if re.fullmatch(r"p[12]e?b?|rst|s\d+|a|b|c|d|g1|g2", name):
        return 0
    return 1 if name in ("vdd", "vss") else 2


# ---- Rows, channels and the spine ------------------------------------------------------------
class Plan:
    """Devices in rows; each pin rises on met3 to its net's met4 track in the channel above
    its row; tracks of a net in several channels meet on one met3 trunk at the right."""

    def __init__(self, top):
        self.top = top
        self.rows = []          # [(y0, height, [(block, x, y, {pin: net})])]
        self.tracks = {}        # net -> [(y, x0, x1)]
        self.cursor = 0.0
        self.x_right = 0.0

    def add_rows(self, groups):
        """groups: lists of (block, {pin: net}); a group is never split between rows."""
        row, width = [], 0.0
        for group in groups:
            group_width = sum(self.width(block) + DEVICE_GAP for block, _ in group)
            if row and width + group_width > ROW_WIDTH:
                self.place_row(row)
                row, width = [], 0.0
            row.extend(group)
            width += group_width
        if row:
            self.place_row(row)

    @staticmethod
    def width(block):
        (x0, _), (x1, _) = block.bbox()
        return x1 - x0

    def place_row(self, items):
        x = 0.0
        placed = []
        height = 0.0
        for block, nets in items:
            (bx0, by0), (bx1, by1) = block.bbox()
            ox, oy = x - bx0, self.cursor - by0
            self.top.add(gdstk.Reference(block.cell, (snap(ox), snap(oy))))
            placed.append((block, ox, oy, nets))
            height = max(height, by1 - by0)
            x += bx1 - bx0 + DEVICE_GAP
        self.x_right = max(self.x_right, x)
        channel_y = self.cursor + height + 1.0
        self.channel(placed, channel_y, up=True)

    def channel(self, placed, channel_y, up):
        """Tracks above (up) or below a set of placed blocks' pins, one a net, then the stubs."""
        pins = []
        for block, ox, oy, nets in placed:
            for pin, net in nets.items():
                px, py, layer = block.pins[pin]
                pins.append((ox + px, oy + py, layer, net))
        return self.channel_pins(pins, channel_y, up)

    def channel_pins(self, pins, channel_y, up):
        nets = []
        for _, _, _, net in pins:
            if net not in nets:
                nets.append(net)
        nets.sort(key=kind_of_net)
        track_y = {}
        offset = TRACK_PITCH / 2
        for index, net in enumerate(nets):
            # clocks and logic, then the supplies as a shield, then the analog nets
            if index and kind_of_net(net) != kind_of_net(nets[index - 1]):
                offset += TRACK_PITCH
            # the virtual grounds and top plates keep empty tracks beside them
            offset += 2 * TRACK_PITCH if net in QUIET else 0
            track_y[net] = channel_y + offset if up else channel_y - offset
            offset += 3 * TRACK_PITCH if net in QUIET else TRACK_PITCH
        spans = {}
        for x, y, layer, net in pins:
            if layer == "m2":
                via2_stub(self.top, x, y)
            ty = track_y[net]
            rect(self.top, "m3", x - STUB_WIDTH / 2, min(y, ty) - 0.2, x + STUB_WIDTH / 2, max(y, ty) + 0.2)
            via3_at(self.top, x, ty)
            lo, hi = spans.get(net, (x, x))
            spans[net] = (min(lo, x), max(hi, x))
        for net, (lo, hi) in spans.items():
            self.tracks.setdefault(net, []).append((track_y[net], lo, hi))
        if up:
            self.cursor = channel_y + offset + 1.0
        return track_y

    def spine(self, labels):
        """Trunks, left of the rows, for nets with tracks in several channels; ports labelled on them."""
        x = -3.0
        for net in sorted(self.tracks, key=lambda net: (net not in QUIET, net)):
            x -= 2.0 if net in QUIET else 0.0
            tracks = self.tracks[net]
            if len(tracks) < 2 and net not in labels:
                y, lo, hi = tracks[0]
                rect(self.top, "m4", lo - TRACK_WIDTH / 2, y - TRACK_WIDTH / 2, hi + TRACK_WIDTH / 2, y + TRACK_WIDTH / 2)
                continue
            ys = [y for y, _, _ in tracks]
            for y, lo, hi in tracks:
                rect(self.top, "m4", x - TRACK_WIDTH / 2, y - TRACK_WIDTH / 2, hi + TRACK_WIDTH / 2, y + TRACK_WIDTH / 2)
                via3_at(self.top, x, y)
            rect(self.top, "m3", x - STUB_WIDTH / 2, min(ys) - 0.2, x + STUB_WIDTH / 2, max(ys) + 0.2)
            if net in labels:
                self.top.add(gdstk.Label(net, (snap(x), snap(min(ys))), layer=TEXT["m3"][0], texttype=TEXT["m3"][1]))
            x -= TRUNK_PITCH + (2.0 if net in QUIET else 0.0)
        # ports that no device uses still get a labelled pad
        for net in sorted(labels - set(self.tracks)):
            rect(self.top, "m3", x - STUB_WIDTH / 2, 0, x + STUB_WIDTH / 2, 1.0)
            via3_at(self.top, x, 0.5)
            rect(self.top, "m4", x - TRACK_WIDTH / 2, 0, x + TRACK_WIDTH / 2, 1.0)
            self.top.add(gdstk.Label(net, (snap(x), 0.5), layer=TEXT["m3"][0], texttype=TEXT["m3"][1]))
            x -= TRUNK_PITCH


# ---- Common-centroid capacitor array ----------------------------------------------------------
def cap_array(plan, units):
    """units: {"A": [(top, bottom)] x 15 sampling p, "B": sampling n, "C": integrating p,
    "D": integrating n}. Four rows of 15 in the order p n n p: a p row alternates A and C,
    an n row B and D, the second row of each side starting with the other group, so both
    groups of a side share their centroid. A ring of dummies has both plates on vss.
    Each row carries only its own side's two top-plate nets, which meet in phase 2."""
    rows, cols = 6, 17
    grid = {}
    counters = {key: 0 for key in "ABCD"}
    for core_row, (first, second) in enumerate((("A", "C"), ("D", "B"), ("B", "D"), ("C", "A"))):
        for core_col in range(15):
            key = first if core_col % 2 == 0 else second
            grid[(1 + core_row, 1 + core_col)] = units[key][counters[key]]
            counters[key] += 1
    if any(counters[key] != len(units[key]) for key in "ABCD"):
        raise ValueError(f"integ1.py: the array takes 15 units a group, got { {k: len(v) for k, v in units.items()} }")

    # channel under the array: bottom plates come down on met3
    bottom_nets = {}
    for c in range(cols):
        nets = []
        for r in range(rows):
            net = grid.get((r, c), ("vss", "vss"))[1]
            if net not in nets:
                nets.append(net)
        bottom_nets[c] = nets
    channel_nets = []
    for c in range(cols):
        for net in bottom_nets[c]:
            if net not in channel_nets:
                channel_nets.append(net)
    channel_y = plan.cursor
    x0 = 2.0
    y0 = channel_y + len(channel_nets) * TRACK_PITCH + 4.0
    cell = plan.top
    pins = []
    for c in range(cols):
        cx = x0 + c * CAP_PITCH_X
        for j, net in enumerate(bottom_nets[c]):
            tx = cx + 0.6 + 0.8 * j
            caps = [r for r in range(rows) if grid.get((r, c), ("vss", "vss"))[1] == net]
            top_y = y0 + max(caps) * CAP_PITCH_Y - 0.6
            for r in caps:
                via2_stub(cell, tx, y0 + r * CAP_PITCH_Y - 0.6)
            rect(cell, "m2", tx - 0.15, y0 - 2.2, tx + 0.15, top_y)
            pins.append((tx, y0 - 2.2, "m2", net))
    plan.channel_pins(pins, y0 - 3.0, up=False)

    # units, their top-plate tracks and vias
    for r in range(rows):
        ry = y0 + r * CAP_PITCH_Y
        nets = []
        for c in range(cols):
            net = grid.get((r, c), ("vss", "vss"))[0]
            if net not in nets:
                nets.append(net)
        track = {net: ry + 4.0 + (j - (len(nets) - 1) / 2) * 2.0 for j, net in enumerate(nets)}
        for net, y in track.items():
            rect(cell, "m4", x0 - 0.2, y - 0.2, x0 + cols * CAP_PITCH_X, y + 0.2)
            plan.tracks.setdefault(net, []).append((y, x0, x0 + cols * CAP_PITCH_X))
        for c in range(cols):
            cx = x0 + c * CAP_PITCH_X
            top, bottom = grid.get((r, c), ("vss", "vss"))
            rect(cell, "capm", cx, ry, cx + 8, ry + 8)
            rect(cell, "m3", cx - 0.2, ry - 0.9, cx + 8.2, ry + 8.2)
            for index in range(7):
                square(cell, "via3", cx + 1.0 + index, track[top], 0.2)
    plan.cursor = y0 + rows * CAP_PITCH_Y + 2.0
    plan.x_right = max(plan.x_right, x0 + cols * CAP_PITCH_X + 2.0)


# ---- Blocks from the schematic's devices ----------------------------------------------------
def device_block(path, model, params, cache):
    short = model.replace("sky130_fd_pr__", "")
    if short.startswith(("nfet", "pfet")):
        nf = int(params.get("nf", 1))
        # Fingers over 14 um are split: LU.3 wants every diffusion within 15 um of a tap. The parts
        # stay over 7 um, in the model bin of the schematic's fingers, so the currents agree.
        nf *= -(-params["w"] / nf // 14) if params["w"] / nf > 14 else 1
        key = (short, params["w"], params["l"], int(nf))
        if key not in cache:
            cache[key] = mos(f"{short}_w{key[1]:g}_l{key[2]:g}_nf{key[3]}".replace(".", "p"), model, *key[1:])
        return cache[key], ["d", "g", "s", "b"]
    if short.startswith("cap_mim"):
        key = ("mim", params["w"], params["l"])
        if key not in cache:
            cache[key] = mim(f"mim_w{key[1]:g}_l{key[2]:g}".replace(".", "p"), key[1], key[2])
        return cache[key], ["c0", "c1"]
    if short.startswith("res_high_po"):
        key = ("res", params["l"])
        if key not in cache:
            cache[key] = res_high_po(f"res_high_po_l{key[1]:g}".replace(".", "p"), key[1])
        return cache[key], ["a", "b"]
    raise ValueError(f"integ1.py: no drawing for {model} ({path})")


def paired(path, model, params, nets_a, nets_b, cache):
    """A matched pair as A B B A, each device halved (A B for one finger), in a guard ring of its body's tap."""
    fingers = int(params.get("nf", 1))
    if fingers % 2 == 0:
        part = dict(params, w=params["w"] / 2, nf=fingers // 2)
        order = (nets_a, nets_b, nets_b, nets_a)
    else:
        # An odd finger count is not halved, which would move its fingers to another model bin.
        part = dict(params)
        order = (nets_a, nets_b)
    block_half, pin_names = device_block(path, model, part, cache)
    pch = "pfet" in model
    name = f"pair_{block_half.cell.name}"
    group = Block(name)
    group.nets = {}
    x = 0.0
    for index, nets in enumerate(order):
        (bx0, by0), (bx1, by1) = block_half.bbox()
        ox, oy = x - bx0, -by0
        group.cell.add(gdstk.Reference(block_half.cell, (snap(ox), snap(oy))))
        for pin, net in zip(pin_names, nets):
            px, py, layer = block_half.pins[pin]
            group.pins[f"{index}{pin}"] = (ox + px, oy + py, layer)
            group.nets[f"{index}{pin}"] = net
        x += bx1 - bx0 + DEVICE_GAP
    width, height = x - DEVICE_GAP, by1 - by0
    guard_ring(group, -1.0, -1.0, width + 1.0, height + 1.0, pch, nets_a[3])
    return group


def guard_ring(block, x0, y0, x1, y1, pch, net):
    """Tap ring 0.42 wide around the box, tap, li and met1 alike, with a pin on its right side."""
    cell = block.cell
    ring = 0.42
    sides = ((x0 - ring, y0 - ring, x1 + ring, y0), (x0 - ring, y1, x1 + ring, y1 + ring),
             (x0 - ring, y0, x0, y1), (x1, y0, x1 + ring, y1))
    for a, b, c, d in sides:
        for layer in ("tap", "li", "m1"):
            rect(cell, layer, a, b, c, d)
        contact_row(cell, a, c, b, d, "licon", 0.17, 0.17, 0.12)
        contact_row(cell, a, c, b, d, "mcon", 0.17, 0.19, 0.12)
    implant = "nsdm" if pch else "psdm"
    grow = 0.125
    rect(cell, implant, x0 - ring - grow, y0 - ring - grow, x1 + ring + grow, y0 + grow)
    rect(cell, implant, x0 - ring - grow, y1 - grow, x1 + ring + grow, y1 + ring + grow)
    rect(cell, implant, x0 - ring - grow, y0 - ring - grow, x0 + grow, y1 + ring + grow)
    rect(cell, implant, x1 - grow, y0 - ring - grow, x1 + ring + grow, y1 + ring + grow)
    if pch:
        rect(cell, "nwell", x0 - ring - 0.18, y0 - ring - 0.18, x1 + ring + 0.18, y1 + ring + 0.18)
    px, py = x1 + ring / 2, (y0 + y1) / 2
    square(cell, "via1", px, py, 0.15)
    rect(cell, "m2", px - 0.19, py - 0.15, px + 0.19, py + 0.15)
    block.pins["ring"] = (px, py, "m2")
    block.nets["ring"] = net


def draw_cell(name, files, cell_name=None):
    """One subcircuit, every device in rows, for the device checks and small cells."""
    subckts = read_subckts([ROOT / f for f in files])
    ports = subckts[name][0]
    devices = flatten(subckts, name, ports, {}, "", [])
    top = gdstk.Cell(cell_name or name)
    plan = Plan(top)
    cache = {}
    groups = []
    for path, model, nets, params in devices:
        block, pin_names = device_block(path, model, params, cache)
        groups.append([(block, dict(zip(pin_names, nets)))])
    plan.add_rows(groups)
    plan.spine(set(ports))
    return top


def draw_integ1(files):
    """integ1: every device of the schematic, the 60 units in the array, the rest in rows."""
    subckts = read_subckts([ROOT / f for f in files])
    ports = subckts["integ1"][0]
    devices = flatten(subckts, "integ1", ports, {}, "", [])
    top = gdstk.Cell("integ1")
    plan = Plan(top)
    cache = {}
    units = {"A": [], "B": [], "C": [], "D": []}
    groups = {}
    pairs = {}
    for path, model, nets, params in devices:
        if "cap_mim" in model and params["w"] == 8 and params["l"] == 8:
            top_net, bottom_net = nets[0], nets[1]
            key = {"tp": "A", "tn": "B", "vgn": "C", "vgp": "D"}.get(top_net)
            if key is None:
                raise ValueError(f"integ1.py: unit {path} on {top_net} has no place in the array")
            units[key].append((top_net, bottom_net))
            continue
        group = path.split("/")[0] if "/" in path else "top"
        partner = re.sub(r"2$", "1", path)
        matched = re.fullmatch(r"xota/xcore/xm(in|top|pc|nc|sink)[12]", path)
        if matched and partner != path and partner in pairs:
            first_model, first_nets, first_params = pairs.pop(partner)
            block = paired(path, first_model, first_params, first_nets, nets, cache)
            groups.setdefault("xota/xcore", []).append((block, block.nets))
            continue
        if matched and path.endswith("1"):
            pairs[path] = (model, nets, params)
            continue
        block, pin_names = device_block(path, model, params, cache)
        if group == "xota":
            group = "/".join(path.split("/")[:2])
        groups.setdefault(group, []).append((block, dict(zip(pin_names, nets))))
    for key in "AB":
        units[key].sort(key=lambda unit: int(re.search(r"\d+", unit[1]).group(0)))
    order = sorted(groups, key=lambda name: (name.startswith("xota") or name == "top", name))
    plan.add_rows([groups[name] for name in order])
    cap_array(plan, units)
    plan.spine(set(ports) | {"vgp", "vgn", "tp", "tn"})
    return top


def write(top, out):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


def main():
    parser = argparse.ArgumentParser(description="Draw integ1, or one subcircuit alone for the device checks.")
    parser.add_argument("--cell", default="integ1")
    parser.add_argument("--files", nargs="*", default=["blocks/integ1.sp", "blocks/ota1.sp", "blocks/tg.sp"])
    parser.add_argument("--out", default="build/layout/integ1.gds")
    args = parser.parse_args()
    top = draw_integ1(args.files) if args.cell == "integ1" else draw_cell(args.cell, args.files)
    write(top, ROOT / args.out)


if __name__ == "__main__":
    main()
