import argparse
import math
import os
import pathlib
import subprocess
import sys

import gdstk

from banks import BANKS, SWITCH_LENGTH

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
GRID = 0.005

# unit counts and sizes (um)
FOLLOWER = {"w": 43.6, "l": 0.45, "ng": 8}
SHIFTER = {"w": 13.0, "l": 0.45, "ng": 4}
SINK_UNITS = 6
SINK = {"w": 4.0, "l": 1.0}
CASCODE = {"w": 4.0, "l": 0.45}
SINK_RESISTOR = {"w": 1.0, "l": 29.0}
SOURCE_UNITS = 15
SOURCE = {"w": 9.0, "l": 0.45, "ng": 2}
SOURCE_RESISTOR = {"w": 1.0, "l": 77.0}
SWITCH_WIDTH = {kind: BANKS[f"c{kind}"].switch_width for kind in (1, 2, 3)}
SWITCH_FINGERS = {kind: BANKS[f"c{kind}"].switch_fingers for kind in (1, 2, 3)}
TRIM_UNITS = {kind: BANKS[f"c{kind}"].bits for kind in (1, 2, 3)}
BITS = len(TRIM_UNITS[1])
assert all(len(units) == BITS for units in TRIM_UNITS.values()), "every bank takes the same trim code"

# switch rows, lowest first, each holding its groups from the centre line outwards
SWITCH_ROWS = [(1,), (3, 2)]

# top edge of the left half: the terminals beside the C3 array, from the edge inwards. A P net's terminal
# must not sit under the C1 terminal of its N mirror, or the channel below C1 cannot order its tracks.
OUTER_TERMINALS = ["VSS", "C11", "X", "C10", "OUT", "C13", "C12", "C23", "C22", "C21", "C20"]
# no switch drain rises between these x, which the follower trunks take
TRUNK_BAND = (-7.5, -1.5)
RISER_PITCH = 1.0

SOURCE_GROUPS = 3
SINK_PITCH = 2.0
SOURCE_PITCH = 1.85
TRACK_PITCH = 0.8

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "metal2": (10, 0), "salblock": (28, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "tgo": (44, 0), "via3": (49, 0), "metal4": (50, 0), "extblock": (111, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4"]
VIAS = ["via1", "via2", "via3"]
LABEL_TYPE = 25


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Sheet:
    """Draws into a cell, mirrored about x = 0 when flip is set."""

    def __init__(self, cell, flip=False):
        self.cell = cell
        self.flip = flip

    def mirrored(self):
        return Sheet(self.cell, not self.flip)

    def x(self, x):
        return -x if self.flip else x

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((self.x(x0), self.x(x1)))
        y0, y1 = sorted((y0, y1))
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=kind))

    def place(self, cell, x, y):
        if self.flip:
            self.cell.add(gdstk.Reference(cell, (snap(-x), snap(y)), rotation=math.pi, x_reflection=True))
        else:
            self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(self.x(x)), snap(y)), layer=number, texttype=LABEL_TYPE))

    def via(self, level, x, y):
        """A via between metal level and level + 1, with pads on both metals."""
        self.box(VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (METALS[level - 1], METALS[level]):
            self.box(metal, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def stack(self, low, high, x, y):
        for level in range(low, high):
            self.via(level, x, y)
        # the metals between reach the minimum area
        for metal in METALS[low:high - 1]:
            self.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def contacts(self, x0, y0, x1, y1, pitch=0.36):
        """A row or column of contacts along the middle of the box."""
        horizontal = (x1 - x0) >= (y1 - y0)
        span = (x1 - x0) if horizontal else (y1 - y0)
        count = max(1, int((span - 0.16) / pitch + 1e-6) + 1)
        start = ((x0 + x1) if horizontal else (y0 + y1)) / 2 - (count - 1) * pitch / 2
        for n in range(count):
            c = start + n * pitch
            if horizontal:
                cy = (y0 + y1) / 2
                self.box("cont", c - 0.08, cy - 0.08, c + 0.08, cy + 0.08)
            else:
                cx = (x0 + x1) / 2
                self.box("cont", cx - 0.08, c - 0.08, cx + 0.08, c + 0.08)

    def tap(self, kind, x0, y0, x1, y1):
        """A well tie (kind "n") or substrate tie (kind "p") with contacts and Metal1 along it."""
        self.box("activ", x0, y0, x1, y1)
        if kind == "p":
            self.box("psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        self.contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
        self.box("metal1", x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)


class Buses:
    """Horizontal Metal2 buses that collect the vias landing on them, drawn once all are known."""

    def __init__(self):
        self.lines = {}

    def add(self, key, y, x, width=0.3):
        line = self.lines.setdefault(key, {"y": y, "xs": [], "width": width})
        if abs(line["y"] - y) > 1e-6:
            raise ValueError(f"bus {key} at two heights")
        line["xs"].append(x)

    def y(self, key):
        return self.lines[key]["y"]

    def draw(self, sheet, margin=0.2):
        for line in self.lines.values():
            half = line["width"] / 2
            sheet.box("metal2", min(line["xs"]) - margin, line["y"] - half, max(line["xs"]) + margin, line["y"] + half)


def mos(sheet, pcell, x0, y0, width, length, gates, strips, above, below, buses, key="", gate_key=None):
    """One multi-finger PCell with gate heads above and source/drain stubs below.

    gates and strips name the net of each gate and of each source/drain strip. above and below map a net to
    the y of its Metal2 bus. A gate whose net is that of the outer strip beside it is tied to that strip.
    A strip whose net is in above leaves upwards between the gate heads, so the first bus above must be a gate's.
    """
    pitch = length + 0.38
    sheet.place(pcell, x0, y0)
    top = y0 + width
    for index, net in enumerate(gates):
        xg = x0 + 0.34 + length / 2 + index * pitch
        sheet.box("poly", xg - length / 2, top, xg + length / 2, top + 0.53)
        sheet.box("cont", xg - 0.08, top + 0.30, xg + 0.08, top + 0.46)
        if index == 0 and strips[0] == net:
            xs = x0 + 0.15
            sheet.box("metal1", xs - 0.08, top - 0.1, xs + 0.08, top + 0.53)
            sheet.box("metal1", xs - 0.08, top + 0.23, xg + 0.15, top + 0.53)
        elif index == len(gates) - 1 and strips[-1] == net:
            xs = x0 + 0.15 + len(gates) * pitch
            sheet.box("metal1", xg - 0.15, top + 0.23, xs + 0.08, top + 0.53)
            sheet.box("metal1", xs - 0.08, top - 0.1, xs + 0.08, top + 0.53)
        elif net in above:
            yb = above[net]
            sheet.box("metal1", xg - 0.14, top + 0.23, xg + 0.14, yb + 0.145)
            sheet.via(1, xg, yb)
            buses.add((key if gate_key is None else gate_key, net), yb, sheet.x(xg))
        else:
            raise ValueError(f"gate {index} on {net} has no bus")
    for index, net in enumerate(strips):
        xs = x0 + 0.15 + index * pitch
        if net in above:
            yb = above[net]
            sheet.box("metal1", xs - 0.08, top - 0.1, xs + 0.08, top + 1.2)
            sheet.box("metal1", xs - 0.14, top + 1.2, xs + 0.14, yb + 0.145)
            sheet.via(1, xs, yb)
            buses.add((key if gate_key is None else gate_key, net), yb, sheet.x(xs))
            continue
        yb = below[net]
        sheet.box("metal1", xs - 0.14, yb - 0.145, xs + 0.14, y0 + 0.05)
        sheet.via(1, xs, yb)
        buses.add((key, net), yb, sheet.x(xs))


def pcell_name(device, **params):
    text = "_".join(f"{key}{value}" for key, value in params.items())
    return f"{device}_{text}".replace(".", "p")


def make_pcells(variants, folder):
    """Write the PCell variants {name: (device, params)} that the folder lacks, then read them all."""
    folder = pathlib.Path(folder)
    wanted = [f"{name}:{device}:" + ",".join(f"{key}={value}u" if key in "wl" else f"{key}={value}" for key, value in params.items())
              for name, (device, params) in variants.items() if not (folder / f"{name}.gds").exists()]
    if wanted:
        python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
        subprocess.run([python, str(HERE / "pcells.py"), "--out", str(folder), *wanted], check=True)
    cells = {}
    for name in variants:
        library = gdstk.read_gds(str(folder / f"{name}.gds"))
        cells[name] = next(cell for cell in library.cells if cell.name == name)
    return cells


def switch_strips(source, drains, fingers):
    """Source/drain nets of one row of trim switches that share their source strips."""
    strips = [drains[0] if fingers[0] % 2 else source]
    gates = []
    for bit, (drain, count) in enumerate(zip(drains, fingers)):
        for _ in range(count):
            strips.append(source if strips[-1] == drain else drain)
            gates.append(f"TRIM{bit}")
        if strips[-1] != source:
            raise ValueError("a trim bit must end on its source")
    return gates, strips


class Block:
    """The transistors and resistors of both halves, wired, with Metal4 terminals on the top edge."""

    def __init__(self, library, pcells, name):
        self.cell = library.new_cell(name)
        self.sheet = Sheet(self.cell)
        self.buses = Buses()
        self.pcells = pcells
        self.terminals = {}
        self.ports = {}

    def sides(self):
        return ((self.sheet, "P", "N"), (self.sheet.mirrored(), "N", "P"))

    # wiring helpers

    def trunk(self, sheet, x, y0, y1):
        sheet.box("metal3", x - 0.15, y0, x + 0.15, y1)

    def drop(self, sheet, x, key):
        """A via from a Metal3 trunk at x down onto the bus key, which is stretched to reach it."""
        y = self.buses.y(key)
        self.buses.add(key, y, sheet.x(x))
        sheet.via(2, x, y)
        return y

    # floorplan

    def plan(self):
        self.sink_columns = SINK_UNITS + 1
        self.sink_left = -1.1 - self.sink_columns * SINK_PITCH
        self.sink_tap = (self.sink_left - 1.2, self.sink_left - 0.7)
        self.source_inner = self.sink_tap[0] - 1.5
        strips = SOURCE_UNITS + 2
        self.source_outer = self.source_inner - 1.0 - (strips - 1) * SOURCE_PITCH
        self.tracks = {name: -7.0 + 0.7 * n for n, name in enumerate(["X", "OUT", "IN", "Xo", "OUTo", "INo", "Y", "VSS"])}
        self.plan_switches()
        field = -(self.source_outer - 0.2 - 1.0 - 0.8)
        self.half_width = snap(max(field, self.switch_edge + 1.4))
        self.ring = -(self.half_width - 0.8)
        self.channel = [self.ring + 1.6 + n * TRACK_PITCH for n in range(2 + BITS)]
        self.column_inner = -0.9

        self.vdd_bus = 1.6
        self.yb0 = 2.8
        self.sink_top = self.yb0 + SINK_RESISTOR["l"]
        self.ym = self.sink_top + 2.3
        self.yc = self.ym + SINK["w"] + 2.7
        self.cascode_top = self.yc + CASCODE["w"]
        self.sink_cap = self.cascode_top + 4.6

        finger = FOLLOWER["w"] / FOLLOWER["ng"]
        self.finger = finger
        self.ya = self.sink_cap + 0.5 + 1.25
        self.yb = self.ya + 9.4
        self.yc3 = self.yb + 8.5
        shifter = SHIFTER["w"] / SHIFTER["ng"]
        self.ym2 = self.yc3 + shifter + 3.9
        self.source_top = self.yb0 + SOURCE_RESISTOR["l"]
        self.yv = max(self.source_top + 4.9, self.ym2 + finger + 5.3)
        source = SOURCE["w"] / SOURCE["ng"]
        self.p2 = {"P": self.yv + source + 1.9, "N": self.yv + source + 2.9}
        self.field_p2 = {"P": self.source_top + 1.0, "N": self.source_top + 1.6}
        y = self.yv + source + 8.5
        self.switch_y = []
        for kinds in SWITCH_ROWS:
            self.switch_y.append(y)
            highest = self.trim_buses(y, kinds)[f"TRIM{BITS - 1}"]
            y = highest + 0.6 * (BITS + 1) + 1.6
        self.jogs = [highest + 0.6 + 0.6 * n for n in range(len(self.jog_order))]
        self.top = snap(self.jogs[-1] + 0.65)
        self.outer = {net: -(self.half_width - 0.5) + 0.9 * n for n, net in enumerate(OUTER_TERMINALS)}

    def plan_switches(self):
        """x of every switch group and of every drain riser, in the left half."""
        self.groups = {}
        self.switch_edge = 0.0
        for kinds in SWITCH_ROWS:
            right = -0.6
            for kind in kinds:
                active = SWITCH_FINGERS[kind] * sum(TRIM_UNITS[kind]) * 0.83 + 0.30
                self.groups[kind] = (right - active, right)
                edge = right - active - (0.64 if kind != 1 else 0.0)
                self.switch_edge = max(self.switch_edge, -edge)
                right -= active + 1.0

        # upper rows first, so that the drains of the rows below pass their risers
        taken = []
        self.risers = {}
        for kinds in reversed(SWITCH_ROWS):
            for kind in kinds:
                left, right = self.groups[kind]
                x = min(right - 1.0, TRUNK_BAND[0] - 0.5)
                for bit in range(BITS):
                    while any(abs(x - other) < 0.9 for other in taken):
                        x -= 0.5
                    if x < left + 0.5:
                        raise ValueError(f"no room for the drain risers of switch group {kind}")
                    self.risers[kind, bit] = x
                    taken.append(x)
                    x -= RISER_PITCH

        # a jog must clear the trunks that start left of it, so the leftmost jog is the lowest
        jogged = {f"C{kind}{bit}": x for (kind, bit), x in self.risers.items() if kind != 3}
        jogged.update({"X": self.tracks["X"], "OUT": self.tracks["OUT"]})
        self.jog_order = sorted(jogged, key=jogged.get)

    def trim_buses(self, y, kinds):
        top = y + max(SWITCH_WIDTH[kind] / SWITCH_FINGERS[kind] for kind in kinds)
        return {f"TRIM{bit}": top + 0.9 + 0.6 * bit for bit in range(BITS)}

    def build(self):
        self.plan()
        self.substrate_ring()
        self.source_resistors()
        self.sink_array()
        self.followers()
        self.shifters()
        self.mirror_row()
        self.source_row()
        for row in range(len(SWITCH_ROWS)):
            self.switch_row(row)
        self.trunks()
        self.buses.draw(self.sheet)
        self.cell.add(gdstk.rectangle((-self.half_width, 0), (self.half_width, self.top), layer=189, datatype=0))
        return self.cell

    # substrate ring

    def substrate_ring(self):
        s, w, t = self.sheet, self.half_width, self.top
        s.tap("p", -w + 0.3, 0.3, w - 0.3, 0.8)
        s.tap("p", -w + 0.3, t - 0.8, w - 0.3, t - 0.3)
        for sheet, _, _ in self.sides():
            sheet.tap("p", -w + 0.3, 0.8, -w + 0.8, t - 0.8)
            sheet.box("metal1", -w + 0.32, 0.32, -w + 0.78, t - 0.32)
        s.box("metal2", -w + 0.3, 0.0, w - 0.3, 0.8)
        count = int((2 * w - 2.0) / 2.0)
        for n in range(count + 1):
            s.via(1, -w + 1.0 + n * (2 * w - 2.0) / count, 0.55)
        self.ports["VSS"] = ("metal2", 0.0, 0.4)

    # resistor field

    def source_resistors(self):
        cell, length = self.pcells["source_resistor"], SOURCE_RESISTOR["l"]
        bottom, top = self.yb0 - 0.28, self.yb0 + length + 0.28
        for sheet, own, other in self.sides():
            for index in range(SOURCE_UNITS + 2):
                x = self.source_inner - 1.0 - index * SOURCE_PITCH
                xc = x + 0.5
                sheet.place(cell, x, self.yb0)
                if index in (0, SOURCE_UNITS + 1):
                    # dummy strip, shorted and tied to the ring
                    sheet.box("metal1", xc - 0.14, 0.5, xc + 0.14, top)
                    continue
                half = own if index % 2 else other
                sheet.box("metal1", xc - 0.14, self.vdd_bus - 0.145, xc + 0.14, bottom)
                sheet.via(1, xc, self.vdd_bus)
                self.buses.add(("field", "VDD" + own), self.vdd_bus, sheet.x(xc))
                yb = self.field_p2[half]
                sheet.box("metal1", xc - 0.14, top, xc + 0.14, yb + 0.145)
                sheet.via(1, xc, yb)
                self.buses.add(("field", "P2" + half, own), yb, sheet.x(xc))

    def sink_array(self):
        yb0, ym, yc = self.yb0, self.ym, self.yc
        mn_top, cascode_top = ym + SINK["w"], yc + CASCODE["w"]
        s1 = {"P": self.sink_top + 1.0, "N": self.sink_top + 1.6}
        vbn = mn_top + 0.9
        n1 = {"P": vbn + 0.6, "N": vbn + 1.2}
        vbnc = cascode_top + 1.9
        drain = {"P": vbnc - 1.0, "N": vbnc + 1.0}
        for sheet, own, other in self.sides():
            tap = self.sink_tap
            sheet.tap("p", tap[0], ym - 0.9, tap[1], self.sink_cap)
            for k in range(self.sink_columns):
                ox = self.sink_left + k * SINK_PITCH
                sheet.place(self.pcells["sink_resistor"], ox, yb0)
                sheet.place(self.pcells["sink"], ox, ym)
                # the cascode's source strip lies over the sink's drain strip
                sheet.place(self.pcells["cascode"], ox + 1.38, yc)
                sheet.box("metal1", ox + 0.36, 0.5, ox + 0.64, yb0 - 0.2)
                sheet.box("metal1", ox + 0.02, self.sink_top + 0.13, ox + 0.30, ym + 0.1)
                sheet.box("metal1", ox + 1.39, mn_top - 0.1, ox + 1.67, yc + 0.1)
                for xg, length, y in ((ox + 0.84, SINK["l"], mn_top), (ox + 1.945, CASCODE["l"], cascode_top)):
                    sheet.box("poly", xg - length / 2, y, xg + length / 2, y + 0.53)
                    sheet.box("cont", xg - 0.08, y + 0.30, xg + 0.08, y + 0.46)
                if k == 0:
                    # dummy column: every node on the side tap
                    sheet.box("metal1", ox + 0.07, mn_top - 0.1, ox + 0.23, mn_top + 0.53)
                    sheet.box("metal1", ox + 0.07, mn_top + 0.23, ox + 0.99, mn_top + 0.53)
                    sheet.box("metal1", ox + 1.45, cascode_top - 0.1, ox + 1.61, cascode_top + 0.53)
                    sheet.box("metal1", ox + 1.45, cascode_top + 0.23, ox + 2.095, cascode_top + 0.53)
                    sheet.box("metal1", ox + 2.28, cascode_top - 0.1, ox + 2.44, cascode_top + 1.48)
                    sheet.box("metal1", tap[0] + 0.1, ym + 1.8, ox + 0.23, ym + 2.08)
                    sheet.box("metal1", tap[0] + 0.1, mn_top + 1.36, ox + 1.67, mn_top + 1.64)
                    sheet.box("metal1", tap[0] + 0.1, cascode_top + 1.2, ox + 2.44, cascode_top + 1.48)
                    continue
                half = own if k % 2 else other
                sheet.via(1, ox + 0.16, s1[half])
                self.buses.add(("sink", "S1" + half), s1[half], sheet.x(ox + 0.16))
                sheet.box("metal1", ox + 0.70, mn_top + 0.23, ox + 0.98, vbn + 0.145)
                sheet.via(1, ox + 0.84, vbn)
                self.buses.add(("sink", "VBN"), vbn, sheet.x(ox + 0.84))
                sheet.via(1, ox + 1.53, n1[half])
                self.buses.add(("sink", "N1" + half), n1[half], sheet.x(ox + 1.53))
                sheet.box("metal1", ox + 1.805, cascode_top + 0.23, ox + 2.085, vbnc + 0.145)
                sheet.via(1, ox + 1.945, vbnc)
                self.buses.add(("sink", "VBNC"), vbnc, sheet.x(ox + 1.945))
                sheet.box("metal1", ox + 2.28, cascode_top - 0.1, ox + 2.44, cascode_top + 0.7)
                sheet.box("metal1", ox + 2.28, cascode_top + 0.7, ox + 2.56, drain[half] + 0.145)
                sheet.via(1, ox + 2.42, drain[half])
                self.buses.add(("sink", "X" + half), drain[half], sheet.x(ox + 2.42))
        tap = self.sink_tap
        self.sheet.tap("p", tap[1], self.sink_cap - 0.5, -tap[1], self.sink_cap)
        # bottom of the ring: contacts and Metal1 only between the links that cross it
        self.sheet.box("activ", tap[1], ym - 0.9, -tap[1], ym - 0.5)
        self.sheet.box("psd", tap[1] - 0.03, ym - 0.93, -tap[1] + 0.03, ym - 0.47)
        for sheet, _, _ in self.sides():
            for k in range(self.sink_columns):
                ox = self.sink_left + k * SINK_PITCH
                right = ox + SINK_PITCH - 0.2 if k < self.sink_columns - 1 else -0.4
                left = ox + 0.5 if k else tap[0] + 0.02
                sheet.contacts(max(left, tap[1]) + 0.1, ym - 0.78, right - 0.1, ym - 0.62)
                sheet.box("metal1", left, ym - 0.83, right, ym - 0.57)
        self.sheet.contacts(-0.2, ym - 0.78, 0.2, ym - 0.62)
        self.sheet.box("metal1", -0.4, ym - 0.83, 0.4, ym - 0.57)
        self.sheet.box("metal1", tap[0] + 0.02, self.sink_cap - 0.48, -tap[0] - 0.02, self.sink_cap - 0.02)

    # follower quad, level shifters, output mirror

    def column_device(self, sheet, cell, y, width, gates, strips, above, below, tie_net, key):
        """A device of the follower columns in an n-well of its own, with ties on both sides."""
        fingers = len(gates)
        active = fingers * 0.83 + 0.30
        x0 = self.column_inner - 0.62 - 0.57 - active
        mos(sheet, cell, x0, y, width, 0.45, gates, strips, above, below, self.buses, key)
        for xt in (x0 - 0.39, x0 + active + 0.39):
            sheet.tap("n", xt - 0.18, y, xt + 0.18, y + width)
            yb = below[tie_net]
            sheet.box("metal1", xt - 0.14, yb - 0.145, xt + 0.14, y + 0.1)
            sheet.via(1, xt, yb)
            self.buses.add((key, tie_net), yb, sheet.x(xt))
        sheet.box("nwell", x0 - 1.19, y - 0.62, x0 + active + 1.19, y + width + 0.62)

    def followers(self):
        fingers = FOLLOWER["ng"] // 2
        for sheet, own, other in self.sides():
            for y, half, row in ((self.ya, own, "A"), (self.yb, other, "B")):
                out, x, inp = "OUT" + half, "X" + half, "IN" + half
                gates = [out] + [inp] * fingers + [out]
                strips = [out, out] + [x, out] * (fingers // 2) + [out]
                above = {inp: y + self.finger + 0.9}
                below = {out: y - 0.6, x: y - 1.2}
                self.column_device(sheet, self.pcells["follower"], y, self.finger, gates, strips, above, below, out, "quad" + row + half)

    def shifters(self):
        fingers = SHIFTER["ng"]
        width = SHIFTER["w"] / SHIFTER["ng"]
        for sheet, own, _ in self.sides():
            y, x = "Y" + own, "X" + own
            gates = [y] + [x] * fingers + [y]
            strips = [y, y] + ["VSS", y] * (fingers // 2) + [y]
            above = {x: self.yc3 + width + 0.9}
            below = {y: self.yc3 - 0.6, "VSS": self.yc3 - 1.2}
            self.column_device(sheet, self.pcells["shifter"], self.yc3, width, gates, strips, above, below, y, "shift" + own)

    def mirror_row(self):
        pairs = FOLLOWER["ng"] // 2
        pattern = ["PNNP"[n % 4] for n in range(2 * pairs)]
        gates = ["VDD"] + ["Y" + half for half in pattern for _ in range(2)] + ["VDD"]
        strips = ["VDD", "VDD"] + [net for half in pattern for net in ("OUT" + half, "VDD")] + ["VDD"]
        active = len(gates) * 0.83 + 0.30
        x0, y, width = -active / 2, self.ym2, self.finger
        above = {"YP": y + width + 0.9, "YN": y + width + 1.9}
        below = {"VDD": y - 0.6, "OUTP": y - 1.4, "OUTN": y - 2.4}
        mos(self.sheet, self.pcells["mirror"], x0, y, width, 0.45, gates, strips, above, below, self.buses, "mirror")
        for xt in (x0 - 0.39, -x0 + 0.39):
            self.sheet.tap("n", xt - 0.18, y, xt + 0.18, y + width)
            self.sheet.box("metal1", xt - 0.14, y - 0.745, xt + 0.14, y + 0.1)
            self.sheet.via(1, xt, y - 0.6)
            self.buses.add(("mirror", "VDD"), y - 0.6, xt)
        self.sheet.box("nwell", x0 - 1.19, y - 0.62, -x0 + 1.19, y + width + 0.62)
        self.mirror_edge = -x0 + 1.19
        self.sheet.box("tgo", self.sink_tap[0] - 0.3, self.ym - 1.3, -self.sink_tap[0] + 0.3, y + width + 0.62)

    # current source row, in the supply well

    def source_row(self):
        units = [SOURCE_UNITS // SOURCE_GROUPS + (n < SOURCE_UNITS % SOURCE_GROUPS) for n in range(SOURCE_GROUPS)]
        width = SOURCE["w"] / SOURCE["ng"]
        y = self.yv
        above = {"VBP": y + width + 0.9, "P2P": self.p2["P"], "P2N": self.p2["N"]}
        below = {"YP": y - 0.7, "YN": y - 2.2}
        vdd = y + width + 3.9
        ties = [0.0]
        for sheet, own, other in self.sides():
            right = -0.39
            for group in reversed(range(SOURCE_GROUPS)):
                half = own if (SOURCE_GROUPS - 1 - group) % 2 == 0 else other
                count = units[group]
                p2, drain = "P2" + half, "Y" + half
                gates = [p2] + ["VBP"] * (2 * count) + [p2]
                strips = [p2, p2] + [drain, p2] * count + [p2]
                active = len(gates) * 0.83 + 0.30
                mos(sheet, self.pcells[f"source{len(gates)}"], right - active, y, width, 0.45, gates, strips, above, below, self.buses, "supply")
                right -= active + 0.78
                ties.append(sheet.x(right + 0.39))
        self.source_edge = max(abs(x) for x in ties) + 0.18 + 0.62
        for xt in sorted(set(ties)):
            self.sheet.tap("n", xt - 0.18, y, xt + 0.18, y + width)
            self.sheet.box("metal1", xt - 0.14, y + width - 0.1, xt + 0.14, vdd + 0.145)
            self.sheet.via(1, xt, vdd)
            self.buses.add(("supply", "VDD"), vdd, xt)
        # the well reaches under both Y buses, so that the two see the same below them
        self.sheet.box("nwell", -self.source_edge, y - 2.6, self.source_edge, y + width + 0.62)
        self.sheet.box("tgo", -self.source_edge, y - 0.62, self.source_edge, y + width + 0.62)

    # trim switches

    def switch_row(self, row):
        y, kinds = self.switch_y[row], SWITCH_ROWS[row]
        above = self.trim_buses(y, kinds)
        top = max(above.values()) - 0.9 - 0.6 * (BITS - 1)
        tap = y - 0.6 * (BITS + 1) - 0.5
        for sheet, own, _ in self.sides():
            for kind in kinds:
                left, right = self.groups[kind]
                source = "OUT" + own if kind == 1 else "VSS"
                drains = [f"C{kind}{own}{bit}" for bit in range(BITS)]
                fingers = [SWITCH_FINGERS[kind] * units for units in TRIM_UNITS[kind]]
                gates, strips = switch_strips(source, drains, fingers)
                below = {net: y - 0.6 * (n + 1) for n, net in enumerate([source] + drains)}
                width = SWITCH_WIDTH[kind] / SWITCH_FINGERS[kind]
                key = f"switch{kind}{own}"
                mos(sheet, self.pcells[f"switch{kind}"], left, y, width, SWITCH_LENGTH, gates, strips, above, below,
                    self.buses, key, gate_key=f"switch{row}")
                if source == "VSS":
                    # sources to the tap row below, beside the group
                    x = left - 0.5
                    self.buses.add((key, source), below[source], sheet.x(x))
                    sheet.via(1, x, below[source])
                    sheet.box("metal1", x - 0.14, tap - 0.2, x + 0.14, below[source] + 0.145)
        edge = max(-self.groups[kind][0] for kind in kinds) + (0.64 if kinds[-1] != 1 else 0.0)
        ring = self.half_width - 0.8
        self.sheet.tap("p", -ring, tap - 0.5, ring, tap)
        self.sheet.box("metal1", -ring - 0.1, tap - 0.48, ring + 0.1, tap - 0.02)
        self.sheet.box("tgo", -edge - 0.3, y - 0.52, edge + 0.3, top + 0.6)

    # trunks, terminals and ports

    def terminal(self, sheet, net, x, y):
        """A Metal4 terminal from a Metal3 trunk at (x, y) to the top edge."""
        sheet.via(3, x, y)
        sheet.box("metal4", x - 0.15, y - 0.145, x + 0.15, self.top)
        sheet.label("metal4", net, x, self.top - 0.2)
        self.terminals.setdefault(net, []).append((sheet.x(x) - 0.15, sheet.x(x) + 0.15))

    def jog(self, sheet, name, own, x, low):
        """A Metal3 trunk from low up to its jog, across to its outer terminal, and Metal4 to the top edge."""
        net = name[:-1] + own + name[-1] if name[:1] == "C" else name + own
        y, xt = self.jogs[self.jog_order.index(name)], self.outer[name]
        self.trunk(sheet, x, low - 0.15, y + 0.15)
        sheet.box("metal3", xt - 0.15, y - 0.15, x + 0.15, y + 0.15)
        sheet.via(3, xt, y)
        sheet.box("metal4", xt - 0.15, y - 0.145, xt + 0.15, self.top)
        sheet.label("metal4", net, xt, self.top - 0.2)
        self.terminals.setdefault(net, []).append((sheet.x(xt) - 0.15, sheet.x(xt) + 0.15))

    def port(self, sheet, net, layer, x, y):
        sheet.label(layer, net, x, y)
        self.ports.setdefault(net, (layer, sheet.x(x), y))

    def trunks(self):
        top, tracks = self.top, self.tracks
        link = {"P": self.ya + self.finger + 1.5, "N": self.ya + self.finger + 2.1}
        high = top - 1.0
        for sheet, own, other in self.sides():
            # follower drains, shifter gates and cascode drains
            x = tracks["X"]
            low = self.drop(sheet, x, ("sink", "X" + own))
            self.drop(sheet, x, ("quadA" + own, "X" + own))
            self.drop(sheet, x, ("shift" + own, "X" + own))
            self.jog(sheet, "X", own, x, low)
            x = tracks["Xo"]
            low = self.drop(sheet, x, ("sink", "X" + other))
            upper = self.drop(sheet, x, ("quadB" + other, "X" + other))
            self.trunk(sheet, x, low - 0.15, upper + 0.15)

            # outputs
            x = tracks["OUT"]
            low = self.drop(sheet, x, ("quadA" + own, "OUT" + own))
            self.drop(sheet, x, ("mirror", "OUT" + own))
            self.drop(sheet, x, ("switch1" + own, "OUT" + own))
            self.jog(sheet, "OUT", own, x, low)
            side = self.ym2 + 2.0
            sheet.via(3, x, side)
            sheet.box("metal4", -self.half_width, side - 0.15, x + 0.145, side + 0.15)
            self.port(sheet, "OUT" + own, "metal4", -self.half_width + 0.2, side)
            x = tracks["OUTo"]
            low = self.drop(sheet, x, ("quadB" + other, "OUT" + other))
            upper = self.drop(sheet, x, ("mirror", "OUT" + other))
            self.trunk(sheet, x, low - 0.15, upper + 0.15)

            # inputs, with a link between the two wells of each half
            x = tracks["IN"]
            self.drop(sheet, x, ("quadA" + own, "IN" + own))
            self.buses.add(("quad", "IN" + own), link[own], sheet.x(x))
            sheet.via(2, x, link[own])
            self.trunk(sheet, x, 0.0, link[own] + 0.15)
            self.port(sheet, "IN" + own, "metal3", x, 0.2)
            x = tracks["INo"]
            self.buses.add(("quad", "IN" + other), link[other], sheet.x(x))
            sheet.via(2, x, link[other])
            upper = self.drop(sheet, x, ("quadB" + other, "IN" + other))
            self.trunk(sheet, x, link[other] - 0.15, upper + 0.15)

            # shifter sources and drains
            x = tracks["Y"]
            low = self.drop(sheet, x, ("shift" + own, "Y" + own))
            self.drop(sheet, x, ("mirror", "Y" + own))
            self.drop(sheet, x, ("supply", "Y" + own))
            self.trunk(sheet, x, low - 0.15, high + 0.15)
            self.terminal(sheet, "Y" + own, x, high)
            x = tracks["VSS"]
            upper = self.drop(sheet, x, ("shift" + own, "VSS"))
            sheet.stack(1, 3, x, self.sink_cap - 0.25)
            self.trunk(sheet, x, self.sink_cap - 0.4, upper + 0.15)

            # supply of the output mirror
            x = -self.mirror_edge + 0.3
            low = self.drop(sheet, x, ("mirror", "VDD"))
            upper = self.drop(sheet, x, ("supply", "VDD"))
            self.trunk(sheet, x, low - 0.15, upper + 0.15)

            # current source resistors to their transistors
            for n, half in enumerate("PN"):
                x = self.source_inner - 2.0 - n
                low = self.drop(sheet, x, ("field", "P2" + half, own))
                upper = self.drop(sheet, x, ("supply", "P2" + half))
                self.trunk(sheet, x, low - 0.15, upper + 0.15)

            # sink taps to the ring
            x = sum(self.sink_tap) / 2
            sheet.via(2, x, 0.4)
            sheet.stack(1, 3, x, self.ym)
            self.trunk(sheet, x, 0.25, self.ym + 0.15)

            # side channel from the bottom edge
            nets = ["VDD", "VBP"] + [f"TRIM{bit}" for bit in range(BITS)]
            for x, net in zip(self.channel, nets):
                keys = [("supply", net)] if net in ("VDD", "VBP") else [(f"switch{row}", net) for row in range(len(SWITCH_ROWS))]
                if net == "VDD":
                    self.drop(sheet, x, ("field", "VDD" + own))
                upper = max(self.drop(sheet, x, key) for key in keys)
                self.trunk(sheet, x, 0.0, upper + 0.15)
                self.port(sheet, net, "metal3", x, 0.2)

            # trim switch drains: C3 straight up, C1 and C2 by jogs to the outer terminals
            for (kind, bit), place in self.risers.items():
                net = f"C{kind}{own}{bit}"
                y = self.drop(sheet, place, (f"switch{kind}{own}", net))
                if kind == 3:
                    sheet.via(3, place, y)
                    sheet.box("metal3", place - 0.2, y - 0.2, place + 0.2, y + 0.2)
                    sheet.box("metal4", place - 0.15, y - 0.145, place + 0.15, top)
                    sheet.label("metal4", net, place, top - 0.2)
                    self.terminals.setdefault(net, []).append((sheet.x(place) - 0.15, sheet.x(place) + 0.15))
                else:
                    self.jog(sheet, f"C{kind}{bit}", own, place, y)
            x = self.outer["VSS"]
            sheet.stack(1, 4, x, top - 0.55)
            sheet.box("metal4", x - 0.15, top - 0.7, x + 0.15, top)
            sheet.label("metal4", "VSS", x, top - 0.2)
            self.terminals.setdefault("VSS", []).append((sheet.x(x) - 0.15, sheet.x(x) + 0.15))

        # sink gates from the bottom edge
        upper = self.drop(self.sheet, 0.0, ("sink", "VBN"))
        self.trunk(self.sheet, 0.0, 0.0, upper + 0.15)
        self.port(self.sheet, "VBN", "metal3", 0.0, 0.2)
        for sheet, _, _ in self.sides():
            upper = self.drop(sheet, -0.8, ("sink", "VBNC"))
            self.trunk(sheet, -0.8, 0.0, upper + 0.15)
            self.port(sheet, "VBNC", "metal3", -0.8, 0.2)


def variants():
    """{role: (PCell file name, device, parameters)} for every PCell of the block."""
    def sized(device, width, ng, length):
        params = {"w": round(width * ng, 4), "l": length, "ng": ng}
        return pcell_name(device, **params), (device, params)

    finger = FOLLOWER["w"] / FOLLOWER["ng"]
    roles = {
        "follower": sized("pmosHV", finger, FOLLOWER["ng"] // 2 + 2, FOLLOWER["l"]),
        "mirror": sized("pmosHV", finger, 2 * FOLLOWER["ng"] + 2, FOLLOWER["l"]),
        "shifter": sized("pmosHV", SHIFTER["w"] / SHIFTER["ng"], SHIFTER["ng"] + 2, SHIFTER["l"]),
        "sink": sized("nmosHV", SINK["w"], 1, SINK["l"]),
        "cascode": sized("nmosHV", CASCODE["w"], 1, CASCODE["l"]),
    }
    for units in {SOURCE_UNITS // SOURCE_GROUPS + (n < SOURCE_UNITS % SOURCE_GROUPS) for n in range(SOURCE_GROUPS)}:
        gates = SOURCE["ng"] * units + 2
        roles[f"source{gates}"] = sized("pmosHV", SOURCE["w"] / SOURCE["ng"], gates, SOURCE["l"])
    for kind in (1, 2, 3):
        fingers = SWITCH_FINGERS[kind] * sum(TRIM_UNITS[kind])
        roles[f"switch{kind}"] = sized("nmosHV", SWITCH_WIDTH[kind] / SWITCH_FINGERS[kind], fingers, SWITCH_LENGTH)
    for role, resistor in (("sink_resistor", SINK_RESISTOR), ("source_resistor", SOURCE_RESISTOR)):
        roles[role] = (pcell_name("rppd", **resistor), ("rppd", dict(resistor)))
    return roles


def device_block(library, pcell_folder, name="jorf_stage3_devices"):
    """Build the block into library and return it, with its .terminals and .ports."""
    roles = variants()
    cells = make_pcells(dict(roles.values()), pcell_folder)
    for cell in cells.values():
        if cell.name not in {existing.name for existing in library.cells}:
            library.add(cell)
    block = Block(library, {role: cells[file] for role, (file, _) in roles.items()}, name)
    block.build()
    return block


def main(argv=None):
    parser = argparse.ArgumentParser(prog="devices.py")
    parser.add_argument("out", nargs="?", default=str(ROOT / "build/gds/jorf_stage3_devices.gds"))
    parser.add_argument("--pcells", default=str(ROOT / "build/gds/pcells"))
    args = parser.parse_args(argv)
    library = gdstk.Library("jorf_stage3_devices", unit=1e-6, precision=1e-9)
    block = device_block(library, args.pcells)
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    width = 2 * block.half_width
    print(f"{block.cell.name}: {width:.2f} x {block.top:.2f} um, {width * block.top:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
