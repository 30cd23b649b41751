import argparse
import os
import pathlib
import re
import subprocess
import sys

from jorf import measure, post

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = range(8)
TARGET_MHZ = 50.0
TRIM_TEMP = 27
TRIM_VDD = 3.3
TIMEOUT_S = 1800


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set; this command runs under signoff")
    return value


def spiceinit():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = kit / model
        if not path.exists():
            raise RuntimeError(f"{path} is missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def netlist_cells():
    """Names of the subcircuits that $SIGNOFF_NETLIST defines."""
    text = pathlib.Path(environment("SIGNOFF_NETLIST")).read_text()
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def deck_body(name):
    """The deck's own lines, less the models that the header gives and the cells that the netlist gives."""
    given = netlist_cells()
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
            line = re.sub(r"\b(vdd|code)\s*=\s*\S+", "", line)
            if line.strip().lower() == ".param":
                continue
        body.append(line)
    return title, body


def header_at(temp, vdd):
    text = pathlib.Path(environment("SIGNOFF_HEADER")).read_text().splitlines()
    kept = [line for line in text
            if not line.strip().lower().startswith(".temp") and not re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    return kept


def run_deck(name, folder, temp, vdd, code):
    """Run benches/NAME in FOLDER at the given temperature, supply and trim code."""
    folder.mkdir(parents=True, exist_ok=True)
    title, body = deck_body(name)
    netlist = pathlib.Path(environment("SIGNOFF_NETLIST")).read_text()
    lines = [title] + header_at(temp, vdd) + [netlist] + body
    lines += [f".param vdd={vdd} code={code}", f".temp {temp}", ".end"]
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


def pick_code(workdir):
    """Code whose corner at 27 C and 3.3 V lies nearest 50 MHz, as trimmed once at test."""
    folder = run_deck("ac.sp", workdir / "pick", TRIM_TEMP, TRIM_VDD, 3)
    corners = {}
    for code in CODES:
        data = measure.read_wrdata(folder / f"ac_code{code}.txt", complex_vectors=("vout",))
        corners[code] = measure.f3db(data["frequency"], data["vout"]) / 1e6
    code = min(CODES, key=lambda c: abs(corners[c] - TARGET_MHZ))
    return code, corners[code]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jorf.bench")
    parser.add_argument("kind", choices=["trim", "stage3", "hd3", "noise"])
    args = parser.parse_args(argv)
    try:
        workdir = pathlib.Path(environment("SIGNOFF_DIR"))
        temp = float(environment("SIGNOFF_TEMP"))
        vdd = float(environment("SIGNOFF_VDD"))
        code, picked = pick_code(workdir)
        figures = [("code", code), ("pick_f3db_mhz", picked)]

        if args.kind == "trim":
            folder = run_deck("ac.sp", workdir / "held", temp, vdd, code)
            data = measure.read_wrdata(folder / f"ac_code{code}.txt", complex_vectors=("vout",))
            freq, h = data["frequency"], data["vout"]
            figures += [("f3db_mhz", measure.f3db(freq, h) / 1e6),
                        ("peaking_db", measure.peaking_db(freq, h)),
                        ("rejection_db", measure.rejection_db(freq, h, at=post.REJECTION_HZ))]
        elif args.kind == "stage3":
            folder = run_deck("ac.sp", workdir / "held", temp, vdd, code)
            data = measure.read_wrdata(folder / f"poles_code{code}.txt", complex_vectors=("vout", "vmid"))
            figures += [("f3db_mhz", measure.f3db(data["frequency"], data["vmid"]) / 1e6),
                        ("filter_f3db_mhz", measure.f3db(data["frequency"], data["vout"]) / 1e6)]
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
