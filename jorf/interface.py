import argparse
import concurrent.futures
import math
import pathlib
import re
import subprocess
import sys

from jorf import bench, post

CM_OFFSET_V = {"low": -0.1, "high": 0.1}
WORKERS = 2


def log_value(path, name):
    """The one 'NAME = number' line of an ngspice log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = [match.group(1) for line in path.read_text().splitlines() if (match := pattern.match(line))]
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} lines give {name}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{path}: {name} is {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}: {name} is not finite")
    return value


def worst_hd3(results):
    """The side whose hd3 is highest, as (side, dBc)."""
    if not results:
        raise ValueError("no hd3 results")
    side = max(results, key=lambda name: results[name])
    return side, results[side]


def hd3_cm(workdir, temp, vdd):
    """HD3 of the 1.0 Vpp, 2 MHz tone with both inputs moved off VCMI, at the code that the hd3
    bench picks."""
    code, picked, _ = bench.pick_code(workdir)
    figures = [("code", code), ("pick_f3db_mhz", picked)]

    def tone(side):
        folder = bench.run_deck("hd3.sp", workdir / f"hd3_{side}", temp, vdd, code, params={"cm": CM_OFFSET_V[side]})
        return folder, dict(post.KINDS["hd3"](str(folder)))["hd3_dbc"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = dict(zip(CM_OFFSET_V, pool.map(tone, CM_OFFSET_V)))
    results = {side: hd3 for side, (_, hd3) in runs.items()}
    for side in CM_OFFSET_V:
        figures.append((f"hd3_{side}_dbc", results[side]))
    side, worst = worst_hd3(results)
    figures += [("hd3_cm_worst_dbc", worst), (f"# worse side: {side}", None)]
    log = runs["low"][0] / "run.log"
    figures += [("vcmi", log_value(log, "vcmi")), ("core_ua", log_value(log, "core_ua"))]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jorf.interface")
    parser.add_argument("kind", choices=["hd3_cm"])
    args = parser.parse_args(argv)
    try:
        workdir, temp, vdd = bench.run_conditions()
        post.emit(hd3_cm(workdir, temp, vdd))
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"interface: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
