import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

from jorf import bench, measure, post

CODE = 8
STEP_MV = 100
REACH_MV = 600
HALVINGS = 2
SWING_MV = 250
HEADROOM_MIN_MV = 0.0
HD3_MAX_DBC = -50.0
WORKERS = 2


def label(offset_mv):
    return f"{'m' if offset_mv < 0 else 'p'}{abs(offset_mv)}mv"


def offset_of(text):
    match = re.fullmatch(r"([mp])(\d+)mv", text)
    if not match:
        raise ValueError(f"{text!r} is not an offset label")
    value = int(match.group(2))
    return -value if match.group(1) == "m" else value


def offset_top(offset_v, text=None):
    """The top cell with its VCMI pin OFFSET_V above the reference that jorf_vcm makes, which the
    blocks inside keep. The fixture drives the inputs from that pin, so the headroom and hd3 decks
    run as they are."""
    if text is None:
        text = (bench.ROOT / "spice" / "jorf.spice").read_text()
    lines, inside, found, moved = [], False, 0, 0
    for line in text.splitlines():
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:2] == [".subckt", "jorf"]:
            if "vcmi" not in lowered[2:]:
                raise ValueError("the top cell has no VCMI pin")
            inside, found = True, found + 1
        elif inside and lowered[:1] == [".ends"]:
            lines.append(f"voffset VCMI vcmi_ref {offset_v:.6g}")
            inside = False
        elif inside and words and not words[0].startswith("*"):
            renamed = ["vcmi_ref" if word.lower() == "vcmi" else word for word in words]
            if renamed != words:
                moved += 1
                line = " ".join(renamed)
        lines.append(line)
    if found != 1 or inside:
        raise ValueError("the netlist does not define the top cell jorf exactly once")
    if not moved:
        raise ValueError("no block of the top cell connects to VCMI")
    return "\n".join(lines) + "\n"


def holds(headroom_mv, hd3_dbc):
    if headroom_mv <= HEADROOM_MIN_MV:
        return False
    if hd3_dbc is None:
        raise ValueError("hd3 was not run at a step whose headroom holds")
    return hd3_dbc <= HD3_MAX_DBC


def edges(results):
    """The window of offsets around zero where every step holds, as (low, below) and (high, above):
    its outermost holding offsets, each with the next offset run beyond it (None where none was)."""
    if 0 not in results:
        raise ValueError("no step at zero offset")
    if not holds(*results[0][:2]):
        headroom_mv, hd3_dbc = results[0][:2]
        hd3 = "not run" if hd3_dbc is None else f"{hd3_dbc:.1f} dBc"
        raise ValueError(f"no window: at VCMI itself headroom is {headroom_mv:.1f} mV and hd3 {hd3}")
    offsets = sorted(results)
    zero = offsets.index(0)
    low = high = zero
    while low > 0 and holds(*results[offsets[low - 1]][:2]):
        low -= 1
    while high < len(offsets) - 1 and holds(*results[offsets[high + 1]][:2]):
        high += 1
    below = offsets[low - 1] if low > 0 else None
    above = offsets[high + 1] if high < len(offsets) - 1 else None
    return (offsets[low], below), (offsets[high], above)


def widening(results, vcmi_v, vdd_v):
    """Offsets to add where the window reaches the end of the steps run so far."""
    (low, below), (high, above) = edges(results)
    more = []
    for edge, beyond, sign in ((low, below, -1), (high, above, 1)):
        if beyond is not None:
            continue
        offset = edge + sign * STEP_MV
        bottom = vcmi_v + (offset - SWING_MV) / 1e3
        top = vcmi_v + (offset + SWING_MV) / 1e3
        if bottom < 0 or top > vdd_v:
            raise ValueError(f"the window still holds at {edge:+d} mV, where the inputs reach the supply")
        more.append(offset)
    return more


def refining(results):
    """Midpoints between each edge and the failing step beyond it, while they lie a whole mV apart."""
    (low, below), (high, above) = edges(results)
    more = []
    for edge, beyond in ((low, below), (high, above)):
        if beyond is None:
            raise ValueError(f"no failing step beyond {edge:+d} mV")
        if abs(beyond - edge) >= 2:
            more.append((edge + beyond) // 2)
    return more


def step_folder(workdir, offset_mv):
    return workdir / f"offset_{label(offset_mv)}"


def drawn_netlist(top):
    netlist = pathlib.Path(bench.environment("SIGNOFF_NETLIST")).read_text()
    if "jorf" in bench.netlist_cells(netlist):
        raise ValueError("the run's netlist defines the top cell, which the offset replaces")
    return netlist + "\n" + top


def headroom_at(workdir, temp, vdd, offset_mv):
    """Least VDS - vdss (mV) and its device, taken as the headroom bench takes it."""
    folder = step_folder(workdir, offset_mv)
    top = offset_top(offset_mv / 1e3)
    schematic = bench.schematic_netlist() + "\n" + top
    margins = bench.run_deck("headroom.sp", folder / "schematic", temp, vdd, CODE, schematic)
    reference = bench.run_deck("headroom_nets.sp", folder / "schematic_nets", temp, vdd, CODE, schematic)
    levels = bench.run_deck("headroom_nets.sp", folder / "drawn", temp, vdd, CODE, drawn_netlist(top))
    shifted, _ = bench.shifted_margins(post.read_par(margins / "headroom.par", ()),
                                       post.read_par(reference / "nets.par", ()),
                                       post.read_par(levels / "nets.par", ()))
    if not shifted:
        raise ValueError(f"{margins}: the headroom run lists no devices")
    device, least = measure.worst(shifted, "min")
    return least * 1e3, device


def hd3_at(workdir, temp, vdd, offset_mv):
    folder = step_folder(workdir, offset_mv) / "hd3"
    tone = bench.run_deck("hd3.sp", folder, temp, vdd, CODE, drawn_netlist(offset_top(offset_mv / 1e3)))
    return dict(post.KINDS["hd3"](str(tone)))["hd3_dbc"]


def levels_at(workdir, temp, vdd):
    folder = bench.run_deck("cmrange_levels.sp", workdir / "levels", temp, vdd, CODE)
    return post.read_par(folder / "levels.par", ("vcmi", "out_cm", "mid_cm"))


def sweep(workdir, temp, vdd):
    levels = levels_at(workdir, temp, vdd)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        def run(offsets):
            offsets = [offset for offset in offsets if offset not in results]
            margins = pool.map(lambda offset: headroom_at(workdir, temp, vdd, offset), offsets)
            for offset, (headroom_mv, device) in zip(offsets, margins):
                results[offset] = (headroom_mv, None, device)

            # a step whose headroom fails is outside the window whatever its hd3, so its tone is not run
            tones = [offset for offset in offsets if results[offset][0] > HEADROOM_MIN_MV]
            for offset, hd3_dbc in zip(tones, pool.map(lambda offset: hd3_at(workdir, temp, vdd, offset), tones)):
                results[offset] = (results[offset][0], hd3_dbc, results[offset][2])

        run(range(-REACH_MV, REACH_MV + 1, STEP_MV))
        while more := widening(results, levels["vcmi"], vdd):
            run(more)
        for _ in range(HALVINGS):
            run(refining(results))
    return levels, results


def figures(temp, vdd, levels, results):
    (low, _), (high, _) = edges(results)
    found = [("vdd_v", vdd), ("temp_c", temp)]
    for offset in sorted(results):
        headroom_mv, hd3_dbc, device = results[offset]
        found.append((f"headroom_mv_at_{label(offset)}", headroom_mv))
        if hd3_dbc is None:
            found.append((f"# offset {offset:+d} mV: least margin {device}, hd3 not run", None))
        else:
            found.append((f"hd3_dbc_at_{label(offset)}", hd3_dbc))
            found.append((f"# offset {offset:+d} mV: least margin {device}", None))
    found += [("vcmi_v", levels["vcmi"]), ("out_cm_v", levels["out_cm"]), ("mid_cm_v", levels["mid_cm"]),
              ("cm_low_v", low / 1e3), ("cm_high_v", high / 1e3),
              ("in_cm_min_v", levels["vcmi"] + low / 1e3), ("in_cm_max_v", levels["vcmi"] + high / 1e3)]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jorf.cmrange")
    parser.parse_args(argv)
    try:
        workdir, temp, vdd = bench.run_conditions()
        levels, results = sweep(workdir, temp, vdd)
        post.emit(figures(temp, vdd, levels, results))
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"cmrange: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
