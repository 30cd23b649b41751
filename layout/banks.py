"""Capacitor banks of jorf_stage3 and their trim switches, per half.

The layout scripts draw from this table, and spice/jorf_stage3.spice must give the same sizes.
"""
import re
from dataclasses import dataclass


@dataclass(frozen=True)
class Bank:
    side: float            # unit side, um
    fixed: int             # units always connected
    bits: tuple            # units of each trim bit, LSB first
    switch_width: float    # um of switch for each LSB unit
    switch_fingers: int    # fingers for each LSB unit


SWITCH_LENGTH = 0.45

BANKS = {
    "c1": Bank(side=12.01, fixed=9, bits=(1, 2, 4, 8), switch_width=16.0, switch_fingers=4),
    "c2": Bank(side=5.87, fixed=5, bits=(1, 2, 4, 8), switch_width=6.3, switch_fingers=2),
    "c3": Bank(side=3.99, fixed=7, bits=(1, 2, 4, 8), switch_width=2.3, switch_fingers=1),
}

# plate nets of each capacitor, less their P or N; C1's switches go to OUT, the others' to VSS
PLATES = {"c1": ("X", "OUT"), "c2": ("OUT", "VSS"), "c3": ("Y", "VSS")}

SIZE = re.compile(r"^(w|l|m|ng)=([0-9.]+)(u?)$", re.I)


def instances(text):
    """{name: (nets, sizes)} of the X lines inside .subckt jorf_stage3."""
    found, inside = {}, False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "jorf_stage3"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][:1] in "Xx":
            nets = [word for word in words[1:] if "=" not in word]
            sizes = {}
            for word in words[1:]:
                if "=" in word:
                    match = SIZE.match(word)
                    if not match:
                        raise ValueError(f"line {number}: cannot read {word!r}")
                    sizes[match.group(1).lower()] = float(match.group(2))
            found[words[0].upper()] = (nets, sizes)
    if not found:
        raise ValueError("no devices in .subckt jorf_stage3")
    return found


def expected(banks=None):
    """{name: (nets, sizes)} of every bank device of both halves as the table gives it."""
    banks = BANKS if banks is None else banks
    devices = {}
    for name, bank in banks.items():
        top, bottom = PLATES[name]
        number = name[1]
        for half in "PN":
            unit = {"w": bank.side, "l": bank.side}
            fixed_bottom = "VSS" if bottom == "VSS" else bottom + half
            devices[f"X{name.upper()}{half}"] = ([top + half, fixed_bottom, "cap_cmim"], dict(unit, m=bank.fixed))
            switch_source = "VSS" if bottom == "VSS" else bottom + half
            for bit, units in enumerate(bank.bits):
                node = f"C{number}{half}{bit}"
                devices[f"X{name.upper()}{half}{bit}"] = ([top + half, node, "cap_cmim"], dict(unit, m=units))
                devices[f"XS{number}{half}{bit}"] = (
                    [node, f"TRIM{bit}", switch_source, "VSS", "sg13_hv_nmos"],
                    {"w": bank.switch_width, "l": SWITCH_LENGTH, "m": units, "ng": bank.switch_fingers})
    return devices


def differences(text, banks=None):
    """Every way in which the netlist text departs from the table, as lines of text."""
    found = instances(text)
    wanted = expected(banks)
    problems = []
    for name, (nets, sizes) in wanted.items():
        if name not in found:
            problems.append(f"{name} is missing")
            continue
        have_nets, have_sizes = found[name]
        if [net.upper() for net in have_nets] != [net.upper() for net in nets]:
            problems.append(f"{name} connects {' '.join(have_nets)}, not {' '.join(nets)}")
        for key, value in sizes.items():
            have = have_sizes.get(key, 1.0 if key in ("m", "ng") else None)
            if have is None or abs(have - value) > 1e-6 * max(1.0, value):
                problems.append(f"{name} has {key}={have}, not {value:g}")
    bank_names = re.compile(r"^X(C[123][PN]\d*|S[123][PN]\d+)$")
    for name in found:
        if bank_names.match(name) and name not in wanted:
            problems.append(f"{name} is not in the table")
    return problems
