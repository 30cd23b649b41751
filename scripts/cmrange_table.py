"""Table of the cmrange bench's runs, one row a corner and supply, from the logs of `signoff sim`."""
import argparse
import csv
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from jorf import cmrange  # noqa: E402

LEVELS = ("temp_c", "vdd_v", "vcmi_v", "mid_cm_v", "out_cm_v", "cm_low_v", "cm_high_v", "in_cm_min_v", "in_cm_max_v")
COLUMNS = ("run",) + LEVELS + ("low_limit", "high_limit", "headroom_mv", "hd3_dbc", "status")
FAILED = "the command of bench cmrange "


def figures_of(run, text):
    """Figures of a summary line, which signoff cuts short with 'and N more'."""
    figures = {}
    for item in re.sub(r" and \d+ more$", "", text).split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
            raise ValueError(f"run {run}: {item!r} is not 'name=number'")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"run {run}: {name} has an unparsable number") from None
    return figures


def command_figures(path):
    """Every figure that the bench printed in its run folder, at full precision."""
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, value = line.partition(" = ")
        try:
            figures[name] = float(value) if equals else float("nan")
        except ValueError:
            figures[name] = float("nan")
        if not math.isfinite(figures[name]):
            raise ValueError(f"{path}: line {number} is not 'name = number'")
    return figures


def steps_of(run, figures):
    """Each offset's (headroom_mv, hd3_dbc or None) in mV."""
    steps = {}
    for name, value in figures.items():
        match = re.fullmatch(r"headroom_mv_at_(\w+)", name)
        if match:
            offset = cmrange.offset_of(match.group(1))
            steps[offset] = (value, figures.get(f"hd3_dbc_at_{match.group(1)}"))
    for name in figures:
        match = re.fullmatch(r"hd3_dbc_at_(\w+)", name)
        if match and cmrange.offset_of(match.group(1)) not in steps:
            raise ValueError(f"run {run}: {name} has no headroom beside it")
    if not steps:
        raise ValueError(f"run {run}: no steps")
    return steps


def limit(steps, offset):
    headroom_mv, hd3_dbc = steps[offset]
    if headroom_mv <= cmrange.HEADROOM_MIN_MV:
        return "headroom"
    if hd3_dbc is None:
        raise ValueError(f"offset {offset:+d} mV has headroom but no hd3")
    return "hd3"


def row(run, figures):
    missing = [name for name in LEVELS if name not in figures]
    if missing:
        raise ValueError(f"run {run} lacks {', '.join(missing)}")
    steps = steps_of(run, figures)
    (low, below), (high, above) = cmrange.edges(steps)
    printed = (round(figures["cm_low_v"] * 1e3), round(figures["cm_high_v"] * 1e3))
    if printed != (low, high):
        raise ValueError(f"run {run}: the steps give {low:+d} to {high:+d} mV, the run printed "
                         f"{printed[0]:+d} to {printed[1]:+d} mV")
    if below is None or above is None:
        raise ValueError(f"run {run}: the window reaches the last step run")
    values = [run] + [f"{figures[name]:g}" for name in LEVELS]
    return values + [limit(steps, below), limit(steps, above), f"{steps[0][0]:g}", f"{steps[0][1]:g}", "measured"]


def rows(text, root=pathlib.Path(".")):
    """One row for each run of a signoff log. The summary lines carry 30 figures at most, so the
    figures are read from each run's command.log under the folder that the log names."""
    folders = re.findall(r"runs in (\S+)$", text, re.M)
    if len(folders) != 1:
        raise ValueError("the log does not name the folder of its runs exactly once")
    found = []
    for line in text.splitlines():
        match = re.match(r"cmrange (\S.*?): (.*)$", line)
        if not match:
            continue
        run, rest = match.groups()
        if rest.startswith(FAILED):
            reason = rest.split("; see ")[0]
            found.append([run] + [""] * (len(COLUMNS) - 2) + [f"failed: {reason}"])
            continue
        path = root / folders[0] / "cmrange" / re.sub(r"[ =]", "_", run) / "command.log"
        figures = command_figures(path)
        for name, value in figures_of(run, rest).items():
            if name not in figures or not math.isclose(figures[name], value, rel_tol=1e-4, abs_tol=1e-9):
                raise ValueError(f"run {run}: {name} in the log differs from {path}")
        found.append(row(run, figures))
    if not found:
        raise ValueError("no cmrange run in the log")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cmrange_table.py")
    parser.add_argument("logs", nargs="+", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)
    try:
        found = [values for path in args.logs for values in rows(path.read_text())]
    except (OSError, ValueError) as error:
        print(f"cmrange_table: error: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w", newline="") as handle:
        handle.write("# generated by scripts/cmrange_table.py from `make cmrange`, with stage 3 as extracted "
                     "from its layout and the other blocks as schematics; cm_low_v and cm_high_v are offsets "
                     "from VCMI\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
