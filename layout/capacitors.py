"""Capacitor arrays of jorf_stage3: C1, C2 and C3, each with its P and N units in one common-centroid array."""
import argparse
import math
import pathlib
import sys
from dataclasses import dataclass

import gdstk

import devices
from banks import BANKS, PLATES

ROOT = pathlib.Path(__file__).resolve().parent.parent
PCELLS = ROOT / "build/gds/pcells"


@dataclass(frozen=True)
class Capacitor:
    side: float         # um
    fixed: int          # units per half
    bank: tuple         # units per half for each trim bit, LSB first
    rows: int           # unit rows in each quadrant
    top: str            # top plate net, less its P or N
    fixed_bottom: str
    bank_bottom: str


# unit rows in each quadrant; C3 stays narrow enough for the block's terminals to pass beside it
ROWS = {"c1": 4, "c2": 3, "c3": 3}
CAPACITORS = {
    name: Capacitor(side=bank.side, fixed=bank.fixed, bank=bank.bits, rows=ROWS[name], top=PLATES[name][0],
                    fixed_bottom=PLATES[name][1], bank_bottom=name.upper())
    for name, bank in BANKS.items()
}

METAL3, VIA3, METAL4, VIA4, METAL5 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, METAL4_TEXT, BOUNDARY = (125, 0), (126, 0), (50, 25), (189, 0)

# 0.6 of Metal5 around each MIM, then 0.6 between plates wider than 10 um (M5.f)
GAP = 1.8
# between the quadrants, where P and N top plates face each other
MIDDLE = 4.0
WIRE = 1.64
CLEAR = 2.0
PAD = 1.0
TERMINAL_WIDTH = 1.0
TERMINAL_HEIGHT = 2.0
TRACK = 0.5
TRACK_PITCH = 1.5
# top plate nets come down on thin Metal4, which couples less sideways than TopMetal1
NARROW = 0.3
VIA = 0.19
TOPVIA = 0.42

_units = {}


def unit_cell(side):
    if side not in _units:
        name = f"cmim_{side:.2f}".replace(".", "p")
        _units[side] = devices.make_pcells({name: ("cmim", {"w": side, "l": side})}, PCELLS)[name]
    return _units[side]


def low_edge(cell, layer):
    return min(p.bounding_box()[0][0] for p in cell.polygons if (p.layer, p.datatype) == layer)


def on_grid(value):
    return math.ceil(round(value / 0.01, 6)) * 0.01


def slots(spec):
    """Kinds of the upper and lower quadrant units of the left half, in serpentine order from the array centre."""
    upper = [0] + ["fixed"] * (spec.fixed // 2)
    for bit in range(len(spec.bank) - 1, 0, -1):
        assert spec.bank[bit] % 2 == 0
        upper += [bit] * (spec.bank[bit] // 2)
    assert spec.bank[0] == 1
    # the lower quadrant mirrors the upper one, with the odd fixed unit or a dummy in the LSB's place
    lower = ["fixed" if spec.fixed % 2 else "spare"] + upper[1:]
    columns = math.ceil(len(upper) / spec.rows)
    size = columns * spec.rows
    return upper + ["spare"] * (size - len(upper)), lower + ["spare"] * (size - len(lower)), columns


class Half:
    """Shapes and terminals of the left half in cell coordinates. The right half is its mirror."""

    def __init__(self, spec, upper_half, lower_half):
        self.spec, self.shapes, self.terminals = spec, [], []
        unit = unit_cell(spec.side)
        self.margin = -low_edge(unit, METAL5)
        self.inset = low_edge(unit, TOPMETAL1)
        assert GAP + 2 * self.inset >= WIRE
        side, rows = spec.side, spec.rows
        upper, lower, self.columns = slots(spec)
        columns = self.columns

        outer_gap = on_grid(2 * CLEAR + WIRE - 2 * self.inset)
        centre_gap = on_grid(3 * CLEAR + 2 * WIRE - 2 * self.inset)
        self.xs = [self.margin, self.margin + side + outer_gap]
        self.xs += [self.xs[-1] + n * (side + GAP) for n in range(1, columns)]
        self.ys = [self.margin + n * (side + GAP) + (MIDDLE - GAP) * (n > rows) for n in range(2 * rows + 2)]
        self.centre = self.xs[-1] + side + centre_gap / 2
        self.height = self.ys[-1] + side + self.margin

        # grid: column 0 and rows 0 and 2 rows + 1 are the dummy ring
        order = []
        for row in range(rows):
            order += [(column, row) for column in (range(columns, 0, -1) if row % 2 == 0 else range(1, columns + 1))]
        self.kinds = {(column, row): "dummy" for column in range(columns + 1) for row in range(2 * rows + 2)}
        self.nets = {}
        quadrants = []
        for kinds, half, lower_quadrant in ((upper, upper_half, False), (lower, lower_half, True)):
            places = [(column, rows - row if lower_quadrant else rows + 1 + row) for column, row in order]
            for place, kind in zip(places, kinds):
                self.kinds[place] = kind
                self.nets[place] = self.plates(kind, half)
            quadrants.append(places)
        for place, kind in self.kinds.items():
            if kind == "dummy":
                self.nets[place] = ("VSS", "VSS")

        self.tracks = {column: ["VSS"] for column in range(columns + 1)}
        self.anchors = []
        for places in quadrants:
            self.join_quadrant(places)
        self.tie_dummies()
        self.top_plates(quadrants[0][columns - 1], upper_half, lower_half)
        self.draw_tracks()

    def plates(self, kind, half):
        spec = self.spec
        if kind == "spare":
            return "VSS", "VSS"
        if kind == "fixed":
            return spec.top + half, spec.fixed_bottom + ("" if spec.fixed_bottom == "VSS" else half)
        return spec.top + half, f"{spec.bank_bottom}{half}{kind}"

    def box(self, layer, x0, y0, x1, y1):
        x1 = min(x1, self.centre)
        if x1 > x0 and y1 > y0:
            self.shapes.append((layer, x0, y0, x1, y1))

    def via_pair(self, layer, x, y, size=VIA):
        # two cuts side by side, 0.23 apart (V3.b, V4.b 0.22)
        for offset in (-0.115 - size, 0.115):
            self.box(layer, x + offset, y, x + offset + size, y + size)

    def x_left(self, column):
        if column <= self.columns:
            return self.xs[column]
        return 2 * self.centre - self.xs[2 * self.columns + 1 - column] - self.spec.side

    def bridge(self, layer, a, b, width=None):
        """A strip of layer across the gap between the plates of neighbours a and b (b right of or above a)."""
        side = self.spec.side
        grow = self.margin if layer == METAL5 else -self.inset
        (ja, ia), (jb, ib) = a, b
        if ia == ib:
            y0, y1 = self.ys[ia] - grow, self.ys[ia] + side + grow
            if width:
                y0 = y1 = self.ys[ia] + side / 2
                y0, y1 = y0 - width / 2, y1 + width / 2
            self.box(layer, self.x_left(ja) + side + grow, y0, self.x_left(jb) - grow, y1)
        else:
            x0, x1 = self.xs[ja] - grow, self.xs[ja] + side + grow
            if width:
                x0 = x1 = self.xs[ja] + side / 2
                x0, x1 = x0 - width / 2, x1 + width / 2
            self.box(layer, x0, self.ys[ia] + side + grow, x1, self.ys[ib] - grow)

    def join_quadrant(self, places):
        # neighbours in serpentine order share plates, and each run of one bottom net gets a track
        for a, b in zip(places, places[1:]):
            a, b = sorted((a, b), key=lambda place: (place[1], place[0]))
            first, second = self.nets[a], self.nets[b]
            if first[0] == second[0] and "spare" not in (self.kinds[a], self.kinds[b]):
                self.bridge(TOPMETAL1, a, b, WIRE)
            if first[1] == second[1]:
                self.bridge(METAL5, a, b)
        groups = [[places[0]]]
        for place in places[1:]:
            if self.nets[place][1] == self.nets[groups[-1][-1]][1]:
                groups[-1].append(place)
            else:
                groups.append([place])
        for group in groups:
            net = self.nets[group[0]][1]
            lowest = min(row for _, row in group)
            lowest_places = [place for place in group if place[1] == lowest]
            column, row = min(lowest_places, key=lambda place: (len(self.tracks[place[0]]), place[0]))
            if net not in self.tracks[column]:
                self.tracks[column].append(net)
            self.anchors.append((column, row, net))

    def tie_dummies(self):
        # neighbouring dummies share both plates, and a TopVia1 in the gap ties top to bottom
        side, rows, columns = self.spec.side, self.spec.rows, self.columns
        pairs = [((j, i), (j + 1, i)) for j in range(columns + 1) for i in range(2 * rows + 2)]
        pairs += [((j, i), (j, i + 1)) for j in range(columns + 1) for i in range(2 * rows + 1)]
        for a, b in pairs:
            (ja, ia), (jb, ib) = a, b
            mirror = (2 * columns + 1 - jb, ib) if jb > columns else b
            if self.kinds[a] not in ("dummy", "spare") or self.kinds[mirror] not in ("dummy", "spare"):
                continue
            # no VSS Metal5 over the top plate wires between the bottom dummies
            if ia == ib == 0 and ja in (0, columns):
                continue
            self.bridge(METAL5, a, b)
            self.bridge(TOPMETAL1, a, b, WIRE)
            if ia == ib:
                x, y = self.xs[ja] + side + GAP / 2 - TOPVIA / 2, self.ys[ia] + side / 2 - TOPVIA / 2
            else:
                x, y = self.xs[ja] + side / 2 - TOPVIA / 2, self.ys[ia] + side + GAP / 2 - TOPVIA / 2
            self.box(TOPVIA1, x, y, x + TOPVIA, y + TOPVIA)

    def terminal(self, net, x):
        self.box(METAL4, x - TERMINAL_WIDTH / 2, 0, x + TERMINAL_WIDTH / 2, TERMINAL_HEIGHT)
        self.terminals.append((net, x - TERMINAL_WIDTH / 2, x + TERMINAL_WIDTH / 2))

    def top_plates(self, upper_anchor, upper_half, lower_half):
        # the upper quadrant comes down by the dummy column, the lower one by the centre line
        side = self.spec.side
        lower_anchor = min(row for row in range(1, self.spec.rows + 1) if self.kinds[self.columns, row] != "spare")
        assert upper_anchor[0] == 1
        x = self.xs[0] + side - self.inset + CLEAR + WIRE / 2
        self.drop(x, self.xs[1] + self.inset, self.ys[upper_anchor[1]] + side / 2, self.spec.top + upper_half)
        plate = self.xs[-1] + side - self.inset
        self.drop(plate + CLEAR + WIRE / 2, plate, self.ys[lower_anchor] + side / 2, self.spec.top + lower_half)

    def drop(self, x, plate, y, net):
        """TopMetal1 from the plate edge at (plate, y) to x, then down a narrow Metal4 wire to a terminal."""
        self.box(TOPMETAL1, min(plate, x - WIRE / 2), y - WIRE / 2, max(plate, x + WIRE / 2), y + WIRE / 2)
        self.box(TOPVIA1, x - TOPVIA / 2, y - TOPVIA / 2, x + TOPVIA / 2, y + TOPVIA / 2)
        self.box(METAL5, x - PAD / 2, y - 0.9, x + PAD / 2, y + 0.9)
        self.via_pair(VIA4, x, y - 0.75)
        self.box(METAL4, x - PAD / 2, y - 0.9, x + PAD / 2, y - 0.4)
        self.box(METAL4, x - NARROW / 2, 0, x + NARROW / 2, y - 0.4)
        self.terminal(net, x)

    def draw_tracks(self):
        # VSS tracks end on a Metal3 rail under the bottom dummies
        side = self.spec.side
        rail = self.ys[0] + side / 2 - PAD / 2
        self.box(METAL3, self.xs[0] + side / 2 - PAD / 2, rail, self.centre, rail + PAD)
        tops = {}
        for column, row, net in self.anchors:
            x, y = self.track_x(column, net), self.ys[row] + side / 2
            for bottom in (y - 0.115 - VIA, y + 0.115):
                self.box(VIA4, x - VIA / 2, bottom, x + VIA / 2, bottom + VIA)
            tops[column, net] = max(tops.get((column, net), 0), y + 0.115 + VIA + 0.1)
        for column, nets in self.tracks.items():
            x = self.track_x(column, "VSS")
            self.box(METAL4, x - PAD / 2, rail, x + PAD / 2, rail + PAD)
            self.box(METAL4, x - TRACK / 2, rail, x + TRACK / 2, tops.get((column, "VSS"), rail))
            self.via_pair(VIA3, x, rail + 0.15)
            self.via_pair(VIA4, x, rail + 0.66)
            for net in nets[1:]:
                x = self.track_x(column, net)
                self.box(METAL4, x - TRACK / 2, 0, x + TRACK / 2, tops[column, net])
                self.terminal(net, x)
        x = self.track_x(0, "VSS")
        self.box(METAL4, x - PAD / 2, 0, x + PAD / 2, rail)
        self.terminal("VSS", x)

    def track_x(self, column, net):
        nets = self.tracks[column]
        offset = (nets.index(net) - (len(nets) - 1) / 2) * TRACK_PITCH
        assert abs(offset) + PAD / 2 <= self.spec.side / 2 + self.margin - 0.3, "too many tracks under a column"
        return self.xs[column] + self.spec.side / 2 + offset


def capacitor_array(name):
    """Build the array of capacitor name ("c1", "c2" or "c3" of CAPACITORS) as a gdstk cell.

    Returns (cell, terminals, width, height). The cell spans (0, 0) to (width, height) in um and
    references one cap_cmim PCell cell, so add it to a library with cell.dependencies(True).
    terminals maps each net to the x ranges (x_left, x_right) of its Metal4 terminals, each 1 um
    wide and 2 um tall from the bottom edge at y = 0, with the net name on Metal4 text (50/25).
    The two halves are exact mirror images, so no net crosses the centre line: a P or N net
    whose units lie on both sides has a terminal on each, and the level above joins them. The two
    VSS terminals at the outer corners are joined inside the cell.
    """
    spec = CAPACITORS[name]
    unit = unit_cell(spec.side)
    left, right = Half(spec, "P", "N"), Half(spec, "N", "P")
    width, height = 2 * left.centre, left.height
    cell = gdstk.Cell(f"jorf_stage3_{name}")

    def mirror(x):
        return round(width - x, 4)

    for column, row in left.kinds:
        x, y = left.xs[column], left.ys[row]
        cell.add(gdstk.Reference(unit, (round(x, 4), round(y, 4))))
        cell.add(gdstk.Reference(unit, (round(mirror(x) - spec.side, 4), round(y, 4))))
    for layer, x0, y0, x1, y1 in left.shapes:
        cell.add(gdstk.rectangle((round(x0, 4), round(y0, 4)), (round(x1, 4), round(y1, 4)), *layer))
        cell.add(gdstk.rectangle((mirror(x1), round(y0, 4)), (mirror(x0), round(y1, 4)), *layer))
    cell.add(gdstk.rectangle((0, 0), (round(width, 4), round(height, 4)), *BOUNDARY))

    terminals = {}
    for half, flip in ((left, False), (right, True)):
        for net, x0, x1 in half.terminals:
            if flip:
                x0, x1 = mirror(x1), mirror(x0)
            x0, x1 = round(x0, 4), round(x1, 4)
            terminals.setdefault(net, []).append((x0, x1))
            cell.add(gdstk.Label(net, ((x0 + x1) / 2, 0.5), layer=METAL4_TEXT[0], texttype=METAL4_TEXT[1]))
    for net in terminals:
        terminals[net].sort()
    return cell, terminals, round(width, 4), round(height, 4)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="capacitors.py")
    parser.add_argument("--out", default=str(ROOT / "build/gds/capacitors"))
    parser.add_argument("names", nargs="*", default=sorted(CAPACITORS))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.names:
        cell, terminals, width, height = capacitor_array(name)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(str(out / f"{cell.name}.gds"))
        print(f"{cell.name}: {width} x {height} um")
        for net, places in sorted(terminals.items()):
            print(f"  {net:6} " + " ".join(f"{x0:.3f}..{x1:.3f}" for x0, x1 in places))
    return 0


if __name__ == "__main__":
    sys.exit(main())
