import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

from jorf import measure, model, post

ROOT = pathlib.Path(__file__).resolve().parent.parent
BITS = 4
CODES = range(2 ** BITS)
NOMINAL_CODE = 8
TARGET_MHZ = 50.0
TRIM_TEMP = 27
TRIM_VDD = 3.3
TIMEOUT_S = 1800


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set; this command runs under signoff")
    return value


def run_conditions():
    """The run's folder, temperature and supply, as signoff sets them for a command."""
    return (pathlib.Path(environment("SIGNOFF_DIR")), float(environment("SIGNOFF_TEMP")),
            float(environment("SIGNOFF_VDD")))


def spiceinit():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = kit / model
        if not path.exists():
            raise RuntimeError(f"{path} is missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


SCHEMATICS = ("jorf_bias", "jorf_mirror", "jorf_vcm", "jorf_stage3", "jorf_stage2")

# stage-3 devices as (drain, source) nets, for VDS read off the drawn stage
STAGE3_TERMINALS = {}
for _half in "pn":
    STAGE3_TERMINALS |= {
        f"xstage3.xm1{_half}": (f"x{_half}", f"xdut.mid{_half}"),
        f"xstage3.xm2{_half}": (f"xdut.mid{_half}", "vdd"),
        f"xstage3.xmp2{_half}": (f"y{_half}", f"p2{_half}"),
        f"xstage3.xmn1{_half}": (f"n1{_half}", f"s1{_half}"),
        f"xstage3.xmc1{_half}": (f"x{_half}", f"n1{_half}"),
    }


# n-well junctions of the drawn stage at their operating bias, which the extraction leaves out:
# the two M1 wells of a half on its output (103 um2, 57 um of edge) and the M3 well on Y
WELL_LOADS = {"OUTP": 18e-15, "OUTN": 18e-15, "yp": 7.5e-15, "yn": 7.5e-15}


def with_wells(netlist, cell="jorf_stage3"):
    """The netlist with WELL_LOADS added to CELL as capacitors to VSS."""
    pattern = re.compile(rf"^(\s*\.ends\s+{cell}\b.*)$", re.I | re.M)
    if len(pattern.findall(netlist)) != 1:
        raise ValueError(f"the netlist does not end {cell} exactly once")
    lines = "\n".join(f"cwell_{net.lower()} {net} VSS {value:.4g}" for net, value in WELL_LOADS.items())
    return pattern.sub(lambda match: f"{lines}\n{match.group(1)}", netlist)


def schematic_netlist():
    """Every leaf cell as its schematic, for device figures that an extracted netlist cannot give."""
    return "\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in SCHEMATICS)


def netlist_cells(text):
    """Names of the subcircuits that a netlist defines."""
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def deck_body(name, netlist, given_params=("vdd", "code")):
    """The deck's own lines, less the models that the header gives, the cells that the netlist
    gives and the parameters that the run sets."""
    given = netlist_cells(netlist)
    lines = (ROOT / "benches" / name).read_text().splitlines()
    title, body = lines[0], []
    for line in lines[1:]:
        text = line.strip().lower()
        if text.startswith(".lib ") or text.startswith(".temp") or text == ".end":
            continue
        if text.startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            if pathlib.Path(target).stem in given:
                continue
            line = f".include {ROOT / target}"
        if text.startswith(".param"):
            names = "|".join(map(re.escape, given_params))
            line = re.sub(rf"\b({names})\s*=\s*\S+", "", line)
            if line.strip().lower() == ".param":
                continue
        body.append(line)
    return title, body


def header_at(temp, vdd):
    text = pathlib.Path(environment("SIGNOFF_HEADER")).read_text().splitlines()
    kept = [line for line in text
            if not line.strip().lower().startswith(".temp") and not re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    return kept


def run_deck(name, folder, temp, vdd, code, netlist=None, params=None):
    """Run benches/NAME in FOLDER at the given temperature, supply and trim code, on the run's
    netlist or on the one given, with PARAMS in place of the deck's own values."""
    folder.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        netlist = pathlib.Path(environment("SIGNOFF_NETLIST")).read_text()
    params = {"vdd": vdd, "code": code, **(params or {})}
    title, body = deck_body(name, netlist, tuple(params))
    lines = [title] + header_at(temp, vdd) + [netlist] + body
    lines += [".param " + " ".join(f"{key}={value}" for key, value in params.items()), f".temp {temp}", ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(spiceinit())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.I) and "no error" not in line.lower()]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {folder}: {(errors or ['exit %d' % result.returncode])[0]}")
    return folder


def successive_approximation(corner_mhz, bits=BITS, target=TARGET_MHZ):
    """Code whose corner lies nearest the target, for a corner that falls as the code rises.

    Each trial adds the next bit, most significant first, and keeps it while the corner is still
    above the target. That ends on the last code above the target, so the code above it is
    measured too, unless the search already did, and the nearer of the two is taken. Returns the
    code and the corners measured, by code."""
    measured = {}

    def corner(code):
        if code not in measured:
            measured[code] = float(corner_mhz(code))
            if not math.isfinite(measured[code]):
                raise ValueError(f"corner of code {code} is not a number")
        return measured[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if corner(trial) > target:
            code = trial
    candidates = [candidate for candidate in (code, code + 1) if candidate < 2 ** bits]
    return min(candidates, key=lambda candidate: abs(corner(candidate) - target)), measured


def corner_of(folder):
    data = measure.read_wrdata(folder / "ac.txt", complex_vectors=("vout",))
    return measure.f3db(data["frequency"], data["vout"]) / 1e6


def pick_code(workdir):
    """Code picked at 27 C and 3.3 V, as trimmed once at test, with its corner and the folder of
    each code that the search ran."""
    folders = {}

    def corner_mhz(code):
        folders[code] = run_deck("pick.sp", workdir / f"pick_code{code}", TRIM_TEMP, TRIM_VDD, code)
        return corner_of(folders[code])

    code, corners = successive_approximation(corner_mhz)
    return code, corners[code], folders


def corner_at(workdir, temp, vdd, code, folders):
    """Corner at CODE at the run's temperature and supply, taken from the search where it ran there."""
    if (temp, vdd) == (TRIM_TEMP, TRIM_VDD) and code in folders:
        return corner_of(folders[code])
    return corner_of(run_deck("pick.sp", workdir / f"held_code{code}", temp, vdd, code))


def shifted_margins(margins, reference, levels, terminals=None):
    """Schematic margins with each listed device's VDS moved from the reference nets to the run's."""
    margins, shift = dict(margins), {}
    for device, (drain, source) in (terminals or STAGE3_TERMINALS).items():
        if device not in margins:
            raise ValueError(f"no margin for {device}")
        missing = [net for net in (drain, source) if net not in levels or net not in reference]
        if missing:
            raise ValueError(f"net {missing[0]} of {device} is missing")
        shift[device] = abs(levels[drain] - levels[source]) - abs(reference[drain] - reference[source])
        margins[device] += shift[device]
    return margins, shift


def headroom(workdir, temp, vdd):
    """Least VDS - vdss over the signal path. vdss and VDS come from the schematic; for the
    stage-3 devices VDS is then moved by the difference between the run's nets and the
    schematic's, so a drawn stage is judged on its own operating point."""
    schematic = run_deck("headroom.sp", workdir / "schematic", temp, vdd, NOMINAL_CODE, schematic_netlist())
    schematic_nets = run_deck("headroom_nets.sp", workdir / "schematic_nets", temp, vdd, NOMINAL_CODE,
                              schematic_netlist())
    drawn = run_deck("headroom_nets.sp", workdir / "drawn", temp, vdd, NOMINAL_CODE)
    margins, shift = shifted_margins(post.read_par(schematic / "headroom.par", ()),
                                     post.read_par(schematic_nets / "nets.par", ()),
                                     post.read_par(drawn / "nets.par", ()))
    least = post.least_margin(margins)
    figures = least[:1] + [("drawn_shift_mv", max(map(abs, shift.values())) * 1e3)]
    for line in (drawn / "run.log").read_text().splitlines():
        if line.startswith(("core_ua =", "vcmi =")):
            name, value = line.split("=")
            figures.append((name.strip(), float(value)))
    for line in (schematic / "run.log").read_text().splitlines():
        if line.startswith("gmro_"):
            name, value = line.split("=")
            figures.append((f"{name.strip()}_schematic", float(value)))
    return figures + least[1:]


SHOWN_CODES = (CODES[0], CODES[-1])


def model_cards(workdir, temp, vdd, codes):
    """.model cards of both cells at each of CODES, from held blocks at the run's corner, with
    the parameters and extraction checks of each, and the largest holding current met."""
    # operating point from the schematic, whose dc is the drawn stage's, as only c is extracted
    devices_run = run_deck("model_devices.sp", workdir / "devices", temp, vdd, codes[0], schematic_netlist())
    devices = post.read_par(devices_run / "devices.par", ())
    levels = post.read_par(devices_run / "levels.par", ())
    netlist = pathlib.Path(environment("SIGNOFF_NETLIST")).read_text()
    cells = model.with_nets(model.with_nets(netlist, "jorf_stage3"), "jorf_stage2")

    # code 0 first, as every code's banks are measured against it
    cards, details, held_share = {}, {}, 0.0
    for code in sorted({0, *codes}):
        block = run_deck("model_block.sp", workdir / f"block_code{code}", temp, vdd, code, cells, levels)
        held_share = max(held_share, model.held_point(block, devices))
        cards[code], details[code] = "", {}
        for stage in model.STAGES:
            params, checks = model.parameters(block, devices, stage, workdir / "block_code0")
            cards[code] += model.model_card(f"jorf_{stage}", params)
            details[code][stage] = (params, checks)
    return cards, details, held_share


def model_bench(workdir, temp, vdd):
    """The model against the transistors: corners at the picked code and at the lowest and
    highest codes, of which the largest error is judged, the model's 1% THD level at 2 MHz with the transistors'
    THD there, and the dynamic range over the transistors' integrated noise."""
    code, picked, folders = pick_code(workdir)
    figures = [("code", code), ("pick_f3db_mhz", picked)]
    cards, details, held_share = model_cards(workdir, temp, vdd, (code, *SHOWN_CODES))
    for stage, (params, checks) in details[code].items():
        figures += [(f"{stage}_{name}", value) for name, value in params.items()
                    if name.startswith(("gm", "gds", "i1", "i3", "cb", "rb"))]
        figures += [(f"{stage}_check_{name}", value) for name, value in checks.items()]

    errors = {}
    for shown in sorted({code, *SHOWN_CODES}):
        folder = model.run_model("model_ac.sp", workdir / f"model_code{shown}", cards[shown])
        data = measure.read_wrdata(folder / "model_ac.txt", complex_vectors=("vout", "vmid"))
        modelled = measure.f3db(data["frequency"], data["vout"]) / 1e6
        transistors = corner_at(workdir, temp, vdd, shown, folders)
        errors[shown] = 100.0 * (modelled / transistors - 1.0)
        suffix = "" if shown == code else f"_code{shown}"
        figures += [(f"transistor_f3db{suffix}_mhz", transistors), (f"model_f3db{suffix}_mhz", modelled),
                    (f"f3db_error{suffix}_signed_pct", errors[shown])]
    worst_code, worst = model.worst_error(errors)
    figures += [("held_current_share", held_share), ("worst_error_code", worst_code), ("f3db_error_pct", worst)]

    # largest tone, from the model, checked once on the transistors
    amplitude, thd, peak = model.thd_level(workdir / "thd", cards[code])
    transistors = run_deck("hd3.sp", workdir / "thd_transistors", temp, vdd, code, params={"amp": f"{amplitude:.6g}"})
    checked = dict(post.KINDS["hd3"](str(transistors)))
    noise = dict(post.KINDS["noise"](str(run_deck("noise.sp", workdir / "noise", temp, vdd, code))))
    figures += [("thd_level_vpp", 4.0 * amplitude), ("model_thd_pct", thd), ("model_out_vpp", 2.0 * peak),
                ("transistor_thd_pct", checked["thd_pct"]), ("transistor_hd3_dbc", checked["hd3_dbc"]),
                ("vn_uvrms", noise["vn_uvrms"]),
                ("dr_db", model.dynamic_range_db(peak, noise["vn_uvrms"] * 1e-6))]
    return figures


SWEEP_MHZ = (2, 5, 10, 15, 20, 30, 40)
HD3_VPP = (0.5, 1.0, 1.5, 2.0, 2.5)
# two tones a pair, each 0.15 V 0-pk differential, the level at which the dissertation's
# Table 3.1 filter was measured; a leg carries half of it
PAIRS_MHZ = {"2mhz": (1.9, 2.1), "20mhz": (19.0, 21.0)}
TONE_LEG_V = 0.075


def model_sweeps_bench(workdir, temp, vdd):
    """Large-signal sweeps of the model at the picked code, with one transistor run of the two
    tones: HD3 of a 1.0 Vpp tone and the 1% THD level against frequency, HD3 against amplitude
    at 2 MHz, and IM3 and IIP3 of the in-band pairs."""
    code, picked, _ = pick_code(workdir)
    cards, _, held_share = model_cards(workdir, temp, vdd, (code,))
    figures = [("code", code), ("held_current_share", held_share)]
    for mhz in SWEEP_MHZ:
        _, hd3, peak = model.tone(workdir / f"hd3_{mhz}mhz", cards[code], 0.25, mhz * 1e6)
        amplitude, _, _ = model.thd_level(workdir / f"level_{mhz}mhz", cards[code], freq=mhz * 1e6)
        figures += [(f"hd3_{mhz}mhz_dbc", hd3), (f"out_{mhz}mhz_vpp", 2.0 * peak),
                    (f"level_{mhz}mhz_vpp", 4.0 * amplitude)]
    for vpp in HD3_VPP:
        thd, hd3, _ = model.tone(workdir / f"hd3_{vpp:g}vpp", cards[code], vpp / 4.0)
        figures += [(f"hd3_2mhz_{vpp:g}vpp_dbc", hd3), (f"thd_2mhz_{vpp:g}vpp_pct", thd)]

    transistors = run_deck("twotone.sp", workdir / "twotone", temp, vdd, code, params={"amp": TONE_LEG_V})
    for name, (f1, f2) in PAIRS_MHZ.items():
        modelled = model.two_tone(workdir / f"twotone_{name}", cards[code], TONE_LEG_V, f1 * 1e6, f2 * 1e6)
        data = measure.read_wrdata(transistors / f"twotone_{name}.txt")
        checked = model.im3_dbc(data["time"], data["vout"], f1 * 1e6, f2 * 1e6)
        figures += [(f"im3_{name}_dbc", modelled), (f"iip3_{name}_dbm", model.iip3_dbm(2 * TONE_LEG_V, modelled)),
                    (f"transistor_im3_{name}_dbc", checked),
                    (f"transistor_iip3_{name}_dbm", model.iip3_dbm(2 * TONE_LEG_V, checked))]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jorf.bench")
    parser.add_argument("kind", choices=["trim", "stage3", "hd3", "noise", "headroom", "model", "model_sweeps"])
    args = parser.parse_args(argv)
    try:
        workdir, temp, vdd = run_conditions()
        if args.kind == "headroom":
            post.emit(headroom(workdir, temp, vdd))
            return 0
        if args.kind in ("model", "model_sweeps"):
            post.emit({"model": model_bench, "model_sweeps": model_sweeps_bench}[args.kind](workdir, temp, vdd))
            return 0
        code, picked, folders = pick_code(workdir)
        figures = [("code", code), ("pick_f3db_mhz", picked), ("pick_runs", len(folders))]

        if args.kind == "trim":
            folder = run_deck("ac.sp", workdir / "held", temp, vdd, code)
            data = measure.read_wrdata(folder / "ac.txt", complex_vectors=("vout",))
            freq, h = data["frequency"], data["vout"]
            stop = measure.stop_band(freq, h)
            figures += [("f3db_mhz", measure.f3db(freq, h) / 1e6),
                        ("peaking_db", measure.peaking_db(freq, h)),
                        ("rejection_db", measure.rejection_db(freq, h, at=post.REJECTION_HZ)),
                        ("notch_mhz", stop["notch_hz"] / 1e6), ("notch_db", stop["notch_db"]),
                        ("floor_db", stop["floor_db"]), ("floor_mhz", stop["floor_hz"] / 1e6)]
        elif args.kind == "stage3":
            folder = run_deck("ac.sp", workdir / "held", temp, vdd, code)
            data = measure.read_wrdata(folder / "poles.txt", complex_vectors=("vout", "vmid"))
            figures += [("f3db_mhz", measure.f3db(data["frequency"], data["vmid"]) / 1e6),
                        ("filter_f3db_mhz", measure.f3db(data["frequency"], data["vout"]) / 1e6)]
            netlist = pathlib.Path(environment("SIGNOFF_NETLIST")).read_text()
            folder = run_deck("ac.sp", workdir / "wells", temp, vdd, code, with_wells(netlist))
            data = measure.read_wrdata(folder / "poles.txt", complex_vectors=("vout", "vmid"))
            figures += [("wells_f3db_mhz", measure.f3db(data["frequency"], data["vmid"]) / 1e6),
                        ("wells_filter_f3db_mhz", measure.f3db(data["frequency"], data["vout"]) / 1e6)]
        else:
            folder = run_deck(f"{args.kind}.sp", workdir / args.kind, temp, vdd, code)
            figures += post.KINDS[args.kind](str(folder))
        for line in (folder / "run.log").read_text().splitlines():
            if line.startswith("core_ua ="):
                figures.append(("core_ua", float(line.split("=")[1])))
        post.emit(figures)
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
