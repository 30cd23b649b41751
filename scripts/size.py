#!/usr/bin/env python3
"""First-cut sizes of the JORF cells from the gm/ID tables and the synthesis equations."""
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jorf.smallsignal import Stage, noise_contributions, synthesize, transfer  # noqa: E402
from jorf.tables import Tables  # noqa: E402

FC = 50e6
UNIT_UA = 10.0
L_FOLLOWER = 0.45

# branch currents in units of the bias core current
IB1_UNITS = 6
IB2_UNITS_STAGE1 = 15
IB2_UNITS_STAGE2 = 15

# follower widths: m1 = m2 at gm/ID 9 (tt), stage-1 m3 at the overdrive that the
# common-mode window needs, stage-2 m3 at gm/ID 9 for a high node-y pole
GMID_FOLLOWER = 9.0
W_M3_STAGE1 = 13.0

# the model's corner over the one that the schematic gives at code 3, from the tt ac run
# with the stage-2 c1 scale below
CORNER_CORRECTION = 1.129

# stage-2 c1 over the model's value, with c2 divided by the same factor so that f0 holds:
# the schematic's high-Q pair reads 1.79 at code 3 and 1.95 at code 0 (fit of the tt ac run,
# whole filter), from excess phase of the x and y nodes; a larger c1 over c2 lowers that Q
C1_SCALE_STAGE2 = 1.10

# trim bank: node total is (0.79 + 0.073 code) of nominal, code 3 nominal
TRIM_BASE = 0.79
TRIM_STEP = 0.073

# cap_cmim: area and fringe capacitance of the kit's typical model
CMIM_AREA_FF = 1.5
CMIM_FRINGE_FF = 0.04

# loads that the drawn capacitors absorb, in fF, from the nodecaps bench at tt (device
# capacitances at the operating point plus the netlists' wire and n-well estimates), with the
# c1 switch junctions and the next follower's unbootstrapped gate added at out1
PARASITIC_FF = {
    "stage1.c1": 5.0,
    "stage1.c2": 112.0,
    "stage1.c3": 122.0,
    "stage2.c1": 5.0,
    "stage2.c2": 1000.0 + 74.0,
}
# capacitance that an on switch adds to its node for each lsb that it carries, in fF: the
# stage-1 c1 switches sit at out1, so their channel goes to c2 of stage 1
SWITCH_FF_PER_LSB = {"stage1.c2": 26.0}
# nodes with no drawn capacitor: x of each cell and y of stage 2, in fF
NODE_FF = {"cx1": 48.0, "cx2": 75.0, "cy2": 173.0}
# noise gm of one current-source unit (degenerated nmos, long pmos), S
GM_NOISE_SINK_UNIT = 36e-6
GM_NOISE_SOURCE_UNIT = 33e-6

CORNERS = [("tt", 27, 3.3), ("ss", -40, 3.0), ("ff", 125, 3.6)]


def cmim_side_um(cap_ff):
    """Side of a square cap_cmim of the given capacitance."""
    a, b = CMIM_AREA_FF, 4 * CMIM_FRINGE_FF
    return (-b + np.sqrt(b * b + 4 * a * cap_ff)) / (2 * a)


def bank(name, total_ff):
    """Fixed and lsb capacitors of a bank whose node total at code 3 is total_ff."""
    nominal_ff = total_ff / (TRIM_BASE + 3 * TRIM_STEP)
    parasitic = PARASITIC_FF[name]
    fixed = TRIM_BASE * nominal_ff - parasitic
    lsb = TRIM_STEP * nominal_ff - SWITCH_FF_PER_LSB.get(name, 0.0)
    if fixed <= 0 or lsb <= 0:
        raise ValueError(f"{name}: parasitics exceed the code-0 capacitance")
    return {"nominal": nominal_ff, "parasitic": parasitic, "fixed": fixed, "lsb": lsb,
            "fixed_side": cmim_side_um(fixed), "lsb_side": cmim_side_um(lsb)}


def apply_banks(banks):
    """Write the capacitor sizes into the stage netlists, leaving every other character."""
    files = {"stage1": ROOT / "spice/jorf_stage3.spice", "stage2": ROOT / "spice/jorf_stage2.spice"}
    for stage, path in files.items():
        text = path.read_text()
        for index in (1, 2, 3):
            name = f"{stage}.c{index}"
            if name not in banks:
                continue
            b = banks[name]
            for half in "PN":
                pattern = rf"^(XC{index}{half}(\d?) \S+ \S+ cap_cmim )w=\S+ l=\S+"

                def size(match):
                    side = b["lsb_side"] if match.group(2) else b["fixed_side"]
                    return f"{match.group(1)}w={side:.2f}u l={side:.2f}u"
                text, count = re.subn(pattern, size, text, flags=re.M)
                if count != 4:
                    raise ValueError(f"{path.name}: found {count} lines of bank c{index}{half.lower()}, not 4")
        path.write_text(text)
        print(f"  wrote {path.relative_to(ROOT)}")


def main(apply=False):
    tables = Tables(ROOT / "tables")
    pmos = tables.device("sg13_hv_pmos")

    ib1 = IB1_UNITS * UNIT_UA
    point = pmos.at_gmid("tt", 27, L_FOLLOWER, GMID_FOLLOWER)
    w_follower = ib1 / point["id_ua_per_um"]
    gm = GMID_FOLLOWER * ib1 * 1e-6
    gds = gm / point["gm_gds"]

    ib2 = IB2_UNITS_STAGE1 * UNIT_UA
    m3 = pmos.at_density("tt", 27, L_FOLLOWER, ib2 / W_M3_STAGE1)
    gm3 = m3["gm_id"] * ib2 * 1e-6

    ib2b = IB2_UNITS_STAGE2 * UNIT_UA
    w_m3b = ib2b / point["id_ua_per_um"]
    gm3b = GMID_FOLLOWER * ib2b * 1e-6

    print("followers at tt, 27 C")
    print(f"  m1, m2: W {w_follower:.1f} um, L {L_FOLLOWER} um, {ib1:.0f} uA, gm {gm * 1e3:.3f} mS, "
          f"|VGS| {point['vgs']:.3f} V, vdss {point['vdss']:.3f} V, gm ro {point['gm_gds']:.0f}, "
          f"fT {point['ft_ghz']:.2f} GHz")
    print(f"  stage-1 m3: W {W_M3_STAGE1:.1f} um, {ib2:.0f} uA, gm/ID {m3['gm_id']:.2f}, gm {gm3 * 1e3:.3f} mS "
          f"({100 * (gm3 / gm - 1):+.1f}% of gm1), |VGS| {m3['vgs']:.3f} V")
    print(f"  stage-2 m3: W {w_m3b:.1f} um, {ib2b:.0f} uA, gm {gm3b * 1e3:.3f} mS")

    # node totals at code 3 that bring the model, with the fixed node loads, to Butterworth
    loads = {"gm3a": gm3, "gm3b": gm3b, **{k: v * 1e-15 for k, v in NODE_FF.items()}}
    totals, error_db = synthesize(gm, FC * CORNER_CORRECTION, loads)
    totals = list(totals)
    totals[3] *= C1_SCALE_STAGE2
    totals[4] /= C1_SCALE_STAGE2
    names = ["stage1.c1", "stage1.c2", "stage1.c3", "stage2.c1", "stage2.c2"]
    banks = {name: bank(name, value * 1e15) for name, value in zip(names, totals)}
    stage1 = dict(zip(("c1", "c2", "c3"), totals[:3]))
    stage2 = dict(zip(("c1", "c2"), totals[3:]))
    print(f"\nsynthesis with x and y loads: largest error {error_db:.3f} dB against Butterworth, "
          f"target corner {FC * CORNER_CORRECTION / 1e6:.1f} MHz in the model")
    print("\ncapacitor banks (fF; fixed part drawn, units 1, 2 and 4 LSB switched)")
    print(f"  {'node':10} {'nominal':>8} {'parasitic':>9} {'fixed':>8} {'lsb':>7} {'fixed side':>10} {'lsb side':>9}")
    for name, b in banks.items():
        print(f"  {name:10} {b['nominal']:8.1f} {b['parasitic']:9.1f} {b['fixed']:8.1f} {b['lsb']:7.1f} "
              f"{b['fixed_side']:9.2f}u {b['lsb_side']:8.2f}u")
    nominal = TRIM_BASE + 3 * TRIM_STEP
    print("  code:  " + " ".join(f"{code}:{FC * nominal / (TRIM_BASE + TRIM_STEP * code) / 1e6:.1f}"
                                 for code in range(8)) + " MHz (ideal corner against code)")
    if apply:
        apply_banks(banks)

    # five-source noise budget of both cells at the three corners
    print("\nnoise budget, differential, 10 kHz to 50 MHz (thermal, gamma 1)")
    freq = np.logspace(4, np.log10(50e6), 1500)
    for corner, temp, _ in CORNERS:
        cells = [
            Stage(gm, gm, gm3, **stage1, gds1=gds, gds2=gds, gds3=gm3 / m3["gm_gds"],
                  gm_ib1=IB1_UNITS * GM_NOISE_SINK_UNIT, gm_ib2=IB2_UNITS_STAGE1 * GM_NOISE_SOURCE_UNIT),
            Stage(gm, gm, gm3b, c3=NODE_FF["cy2"] * 1e-15, **stage2, gds1=gds, gds2=gds,
                  gm_ib1=IB1_UNITS * GM_NOISE_SINK_UNIT, gm_ib2=IB2_UNITS_STAGE2 * GM_NOISE_SOURCE_UNIT),
        ]
        parts = noise_contributions(freq, cells, temp + 273.15)
        powers = {k: 2 * np.trapezoid(v, freq) for k, v in parts.items()}
        total = np.sqrt(sum(powers.values())) * 1e6
        text = ", ".join(f"{k} {np.sqrt(p) * 1e6:.0f}" for k, p in powers.items())
        print(f"  {corner} {temp:4d} C: {total:.0f} uVrms  ({text})")
    gain = transfer(np.array([1e5, 200e6]), cells)
    print(f"  ideal rejection at 200 MHz {20 * np.log10(abs(gain[0] / gain[1])):.1f} dB")

    # common-mode window and headroom at the three corners, constant-gm scaled currents
    print("\ncommon-mode window (s = 0.25 V per side, 50 mV out of vdss)")
    for corner, temp, vdd in CORNERS:
        scale = tables.constant_gm_scale(corner, temp, L_FOLLOWER, GMID_FOLLOWER)
        f = pmos.at_density(corner, temp, L_FOLLOWER, scale * ib1 / w_follower)
        f3 = pmos.at_density(corner, temp, L_FOLLOWER, scale * ib2 / W_M3_STAGE1)
        fb = pmos.at_density(corner, temp, L_FOLLOWER, scale * ib2b / w_m3b)
        v1, v3, v3b, vd = f["vgs"], f3["vgs"], fb["vgs"], f["vdss"] + 0.05
        low = vdd - 2 * v1 - v3 + vd + 0.25
        high = vdd - 2 * v1 - vd - 0.25
        centre = vdd - 2 * v1 - v3 / 2
        node_x = vdd - v1 - v3
        margin_m1b = (centre + 2 * v1 - 0.25) - (vdd - v1 - v3b) - vd
        print(f"  {corner} {temp:4d} C {vdd} V: current x{scale:.2f}, V1 {v1:.3f}, V3 {v3:.3f}, "
              f"window {low:.3f} to {high:.3f} V, centre {centre:.3f} V, node x {node_x:.3f} V, "
              f"stage-2 m1 margin {margin_m1b:.3f} V")


if __name__ == "__main__":
    main(apply="--apply" in sys.argv[1:])
