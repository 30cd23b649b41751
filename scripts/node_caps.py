#!/usr/bin/env python3
"""Wiring capacitance of chosen nets in an extracted netlist, split by what lies at the far end.

Only the extraction's own capacitors (lines Cname a b value) are counted; the kit devices, MIM
capacitors among them, are not. Nets compare without regard to case.
"""
import argparse
import re
import sys

# nets held at AC ground by the supply, the bias lines and the static trim pins
AC_GROUND = {"vss", "vdd", "vbn", "vbnc", "vbp", "trim0", "trim1", "trim2", "trim3"}
SUFFIX = {"p": "n", "n": "p"}
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnu]?)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def value_of(text):
    match = VALUE.match(text.strip())
    if not match:
        raise ValueError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def capacitors(text):
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line[:1] in ("C", "c"):
            continue
        words = line.split()
        if len(words) != 4:
            raise ValueError(f"line {number}: a capacitor needs two nets and a value")
        found.append((words[1].lower(), words[2].lower(), value_of(words[3])))
    if not found:
        raise ValueError("the netlist holds no extracted capacitors")
    return found


def split(found, net):
    """Capacitance of NET, in F, to VSS, to the other AC grounds, to its complement and to the rest."""
    net = net.lower()
    complement = net[:-1] + SUFFIX[net[-1]] if net[-1:] in SUFFIX else None
    parts = {"vss": 0.0, "ac_ground": 0.0, "complement": 0.0, "other": 0.0}
    seen = False
    for a, b, value in found:
        if net not in (a, b) or a == b:
            continue
        seen = True
        far = b if a == net else a
        if far == "vss":
            parts["vss"] += value
        elif far in AC_GROUND:
            parts["ac_ground"] += value
        elif far == complement:
            parts["complement"] += value
        else:
            parts["other"] += value
    if not seen:
        raise ValueError(f"net {net} has no extracted capacitor")
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="node_caps.py")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            found = capacitors(handle.read())
        rows = [(net, split(found, net)) for net in args.nets]
    except (OSError, ValueError) as error:
        print(f"node_caps: error: {error}", file=sys.stderr)
        return 1
    print("net,vss_ff,ac_ground_ff,complement_ff,other_ff")
    for net, parts in rows:
        print(net + "," + ",".join(f"{parts[key] * 1e15:.2f}" for key in ("vss", "ac_ground", "complement", "other")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
