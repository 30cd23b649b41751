import argparse
import pathlib
import sys

import gdstk

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import capacitors  # noqa: E402
import devices  # noqa: E402

# floorplan, bottom to top: devices, C3, C1, C2, each centred on x = 0. C3 sits next to the devices
# because Y has the smallest capacitor, so its wiring weighs most; X pays with a detour around C3.
STACK = ["c3", "c1", "c2"]
TRACK_PITCH = 0.8
WIRE = 0.3

# nets that pass C1 on its sides, from C1 outwards, left half, and their distances from it; the right
# half mirrors them. The output keeps away from the rest, so that its long riser adds little.
BESIDE_C1 = {"C2P0": 1.2, "C2P1": 2.1, "C2P2": 3.0, "C2P3": 3.9, "VSS": 4.8, "OUTP": 6.9}
PORTS = ["INP", "INN", "OUTP", "OUTN", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "VBN", "VBNC", "VBP", "VDD", "VSS"]
# Metal4 risers closer than this must not overlap in height
RISER_CLEARANCE = 0.6
# between two nets that share a Metal3 track
SHARE_GAP = 1.0


def mirror_net(net):
    swap = {"P": "N", "N": "P"}
    if net.startswith("C"):
        return net[:2] + swap[net[2]] + net[3:]
    return net if net == "VSS" else net[:-1] + swap[net[-1]]


class Wiring:
    """Straight Metal3 and Metal4 wires of the top cell, kept by net so that they can be checked for shorts."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = []

    def box(self, layer, net, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        box = tuple(devices.snap(value) for value in (x0, y0, x1, y1))
        number, kind = devices.LAYERS[layer]
        self.cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=kind))
        self.shapes.append((layer, net, box))

    def vertical(self, net, x, y0, y1):
        self.box("metal4", net, x - WIRE / 2, y0, x + WIRE / 2, y1)

    def horizontal(self, net, y, x0, x1):
        self.box("metal3", net, min(x0, x1) - 0.2, y - WIRE / 2, max(x0, x1) + 0.2, y + WIRE / 2)

    def via(self, net, x, y):
        self.box("via3", net, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("metal3", net, x - 0.2, y - 0.15, x + 0.2, y + 0.15)
        self.box("metal4", net, x - 0.15, y - 0.2, x + 0.15, y + 0.2)

    def check(self, space=0.21):
        """Raise on any two wires of different nets on one metal that come closer than space."""
        for layer in ("metal3", "metal4"):
            boxes = sorted((box, net) for kind, net, box in self.shapes if kind == layer)
            for index, (a, net_a) in enumerate(boxes):
                for b, net_b in boxes[index + 1:]:
                    if b[0] >= a[2] + space:
                        break
                    if net_a != net_b and b[1] < a[3] + space and a[1] < b[3] + space:
                        raise ValueError(f"{net_a} and {net_b} meet on {layer} near ({b[0]:.2f}, {b[1]:.2f})")


def centres(places, shift):
    return [round((x0 + x1) / 2 + shift, 3) for x0, x1 in places]


def spans(net, points):
    if net == "VSS":
        return [(min(part), max(part)) for part in ([x for x in points if x < 0], [x for x in points if x > 0]) if part]
    return [(min(points), max(points))]


def channel_levels(entries, exits):
    """Track level of every net of one channel.

    A net's entries rise from below to its track and its exits leave the track upwards, so a net whose
    entry passes close to another's exit must lie below it. Nets whose spans are apart share a level.
    """
    nets = sorted(entries, key=lambda net: (net != "VSS", net))
    below = {net: set() for net in nets}
    for low in nets:
        for high in nets:
            if low != high and any(abs(a - b) < RISER_CLEARANCE for a in entries[low] for b in exits[high]):
                below[high].add(low)
    levels, occupied, placed = {}, [], set()
    while len(placed) < len(nets):
        ready = [net for net in nets if net not in placed and below[net] <= placed]
        if not ready:
            raise ValueError("channel risers cross both ways, reorder the block's outer terminals: "
                             + ", ".join(sorted(set(nets) - placed)))
        for net in ready:
            floor = max((levels[other] + 1 for other in below[net]), default=0)
            mine = spans(net, entries[net] + exits[net])
            level = floor
            while level < len(occupied) and any(a0 < b1 + SHARE_GAP and b0 < a1 + SHARE_GAP
                                                for a0, a1 in mine for b0, b1 in occupied[level]):
                level += 1
            if level == len(occupied):
                occupied.append([])
            occupied[level] += mine
            levels[net] = level
            placed.add(net)
    return levels, len(occupied)


def assemble(library, pcell_folder):
    block = devices.device_block(library, pcell_folder)
    top = library.new_cell("jorf_stage3")
    top.add(gdstk.Reference(block.cell, (0, 0)))
    wiring = Wiring(top)

    cells = {}
    for name in STACK:
        cell, terminals, width, height = capacitors.capacitor_array(name)
        for part in [cell, *cell.dependencies(True)]:
            if part.name not in {existing.name for existing in library.cells}:
                library.add(part)
        cells[name] = (cell, {net: centres(places, -width / 2) for net, places in terminals.items()}, width, height)

    # risers beside C1
    beside = {}
    for net, distance in BESIDE_C1.items():
        x = -(cells["c1"][2] / 2 + distance)
        beside.setdefault(net, []).append(x)
        beside.setdefault(mirror_net(net), []).append(-x)
    half_width = devices.snap(max(abs(x) for places in beside.values() for x in places) + 0.8)

    # what enters and leaves each channel
    starts = {net: centres(places, 0) for net, places in block.terminals.items()}
    plans = []
    for index, name in enumerate(STACK):
        exits = {net: list(places) for net, places in cells[name][1].items()}
        if name == "c1":
            for net, places in beside.items():
                exits.setdefault(net, []).extend(places)
        entries = {net: list(beside[net] if name == "c2" else starts[net]) for net in exits}
        plans.append((entries, exits, *channel_levels(entries, exits)))

    # arrays
    arrays, y = {}, block.top
    for index, name in enumerate(STACK):
        cell, terminals, width, height = cells[name]
        base = devices.snap(y + 0.6)
        y = devices.snap(base + (plans[index][3] - 1) * TRACK_PITCH + 0.75)
        top.add(gdstk.Reference(cell, (devices.snap(-width / 2), y)))
        arrays[name] = {"terminals": terminals, "half_width": width / 2, "bottom": y, "base": base}
        y += height
    height = y

    # channels
    tracks = {}
    for index, name in enumerate(STACK):
        for net, level in plans[index][2].items():
            tracks[index, net] = arrays[name]["base"] + level * TRACK_PITCH
    for index, name in enumerate(STACK):
        array = arrays[name]
        entries, exits, _, _ = plans[index]
        for net in entries:
            track = tracks[index, net]
            start = block.top - 0.2 if index < 2 else tracks[1, net]
            for x in entries[net]:
                wiring.vertical(net, x, start, track)
                wiring.via(net, x, track)
            for x in exits[net]:
                wiring.via(net, x, track)
                if x in array["terminals"].get(net, []):
                    wiring.vertical(net, x, track, array["bottom"] + 1.0)
            for x0, x1 in spans(net, entries[net] + exits[net]):
                wiring.horizontal(net, track, x0, x1)
    wiring.check()

    for net in PORTS:
        layer, x, y = block.ports[net]
        number, _ = devices.LAYERS[layer]
        top.add(gdstk.Label(net, (x, y), layer=number, texttype=devices.LABEL_TYPE))
    top.add(gdstk.rectangle((-half_width, 0), (half_width, height), layer=189, datatype=0))
    return top, block, arrays, half_width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jorf_stage3.py")
    parser.add_argument("out", nargs="?", default=str(ROOT / "build/gds/jorf_stage3.gds"))
    parser.add_argument("--pcells", default=str(ROOT / "build/gds/pcells"))
    args = parser.parse_args(argv)
    library = gdstk.Library("jorf_stage3", unit=1e-6, precision=1e-9)
    top, block, arrays, half_width, height = assemble(library, args.pcells)
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    width = 2 * half_width
    print(f"jorf_stage3: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    print(f"  devices {2 * block.half_width:.2f} x {block.top:.2f} um at the bottom; "
          + ", ".join(f"{name.upper()} from y = {array['bottom']:.2f}" for name, array in arrays.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
