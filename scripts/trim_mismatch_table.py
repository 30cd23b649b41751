"""Table of the trim bench's mismatch samples, one line a corner, temperature and sample, with a
summary for each corner, from the logs of `signoff sim` and the run folders that they name."""
import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

ROW = "corner_trimmed_mismatch"
FIGURES = ("code", "pick_f3db_mhz", "f3db_mhz")
CODES = range(16)
COLUMNS = ("corner", "temp_c", "vdd_v", "sample", "code", "pick_f3db_mhz", "f3db_mhz", "status")
SUMMARY = ("corner", "runs", "failed", "least_f3db_mhz", "least_at", "greatest_f3db_mhz", "greatest_at",
           "codes", "missed")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILED = re.compile(r"^(\d+) of (\d+) runs failed: ")


def limits(config):
    """Least and greatest corner of the mismatch row, in MHz."""
    with open(config, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == ROW]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise ValueError(f"{config}: no row {ROW} with min and max")
    return float(rows[0]["min"]), float(rows[0]["max"])


def printed_ranges(where, text):
    """Least and greatest of each figure on a mismatch line, which signoff cuts short with 'and N more'."""
    ranges = {}
    for item in re.sub(r" and \d+ more$", "", text).split(", "):
        match = re.fullmatch(rf"([a-z_][a-z0-9_]*)=({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma {NUMBER}\))?", item)
        if not match:
            raise ValueError(f"{where}: {item!r} is not 'name=number' or 'name=least..greatest'")
        name, least, greatest = match.groups()
        ranges[name] = (float(least), float(greatest if greatest is not None else least))
    return ranges


def run_conditions(folder):
    """Temperature and supply from the run's header."""
    text = (folder / "header.spice").read_text()
    temps = re.findall(rf"^\.temp\s+({NUMBER})\s*$", text, re.M | re.I)
    supplies = re.findall(rf"^\.param\s+vdd\s*=\s*({NUMBER})\s*$", text, re.M | re.I)
    if len(temps) != 1 or len(supplies) != 1:
        raise ValueError(f"{folder}/header.spice: no single .temp and .param vdd line")
    return float(temps[0]), float(supplies[0])


def run_figures(path):
    """The figures of one run's command.log, or the reason it failed. A log with a line that is
    neither a figure nor the bench's error, or without one of FIGURES, is an error."""
    figures, errors = {}, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        if line.startswith("bench: error: "):
            errors.append(line[len("bench: error: "):])
            continue
        match = re.fullmatch(rf"([a-z_][a-z0-9_]*) = ({NUMBER})", line.strip())
        if not match:
            raise ValueError(f"{path}: line {number} is not 'name = number'")
        figures[match.group(1)] = float(match.group(2))
    if errors:
        if figures:
            raise ValueError(f"{path}: figures beside an error")
        return None, errors[0]
    if not figures:
        return None, "no output"
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    if figures["code"] not in CODES:
        raise ValueError(f"{path}: code {figures['code']:g} is not one of 0 to 15")
    return figures, None


def group_rows(root, folder, corner, conditions, samples, bounds):
    """One row for each sample of a corner and temperature."""
    def run_folder(sample):
        return root / folder / "trim" / re.sub(r"[ =]", "_", f"{corner}{conditions} sample {sample}")

    if run_folder(samples + 1).exists():
        raise ValueError(f"{run_folder(samples + 1)}: more samples than {samples}")
    rows = []
    for sample in range(1, samples + 1):
        run = run_folder(sample)
        temp, vdd = run_conditions(run)
        figures, reason = run_figures(run / "command.log")
        if figures is None:
            rows.append({"corner": corner, "temp_c": temp, "vdd_v": vdd, "sample": sample,
                         "status": f"failed: {reason}"})
            continue
        held = figures["f3db_mhz"]
        rows.append({"corner": corner, "temp_c": temp, "vdd_v": vdd, "sample": sample,
                     **{name: figures[name] for name in FIGURES},
                     "status": "met" if bounds[0] <= held <= bounds[1] else "missed"})
    return rows


def check_line(where, rest, rows, samples):
    """The log's line for a group must agree with its runs: the count of failed runs, or the
    least and greatest of each figure."""
    failed = [row for row in rows if row["status"].startswith("failed")]
    match = FAILED.match(rest)
    if match:
        if (int(match.group(1)), int(match.group(2))) != (len(failed), samples):
            raise ValueError(f"{where}: the log has {match.group(1)} of {match.group(2)} runs failed, "
                             f"the run folders {len(failed)} of {samples}")
        return
    if failed:
        raise ValueError(f"{where}: the log has figures, the run folders {len(failed)} failed runs")
    for name, (least, greatest) in printed_ranges(where, rest).items():
        if name not in FIGURES:
            continue
        values = [row[name] for row in rows]
        for printed, found in ((least, min(values)), (greatest, max(values))):
            if not math.isclose(printed, found, rel_tol=1e-4, abs_tol=1e-9):
                raise ValueError(f"{where}: {name} {printed:g} in the log differs from {found:g} in the runs")


def rows_of_log(text, samples, bounds, root=pathlib.Path(".")):
    """Every sample of a signoff log's mismatch lines, in the log's order and by sample."""
    lines = text.splitlines()
    if not lines or not re.fullmatch(r"exit status \d+", lines[-1]):
        raise ValueError("the log does not end with its exit status")
    folders = re.findall(r"runs in (\S+)$", text, re.M)
    if len(folders) != 1:
        raise ValueError("the log does not name the folder of its runs exactly once")
    found = []
    for line in lines:
        match = re.match(r"trim (\S+)((?: [a-z_]+=\S+)*) mismatch: (.*)$", line)
        if not match:
            continue
        corner, conditions, rest = match.groups()
        rows = group_rows(root, folders[0], corner, conditions, samples, bounds)
        check_line(f"trim {corner}{conditions}", rest, rows, samples)
        found += rows
    if not found:
        raise ValueError("no mismatch line of the trim bench in the log")
    return found


def number(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def summary(corner, rows):
    measured = [row for row in rows if "f3db_mhz" in row]
    line = {"corner": corner, "runs": len(rows), "failed": len(rows) - len(measured),
            "missed": sum(row["status"] == "missed" for row in measured)}
    if measured:
        least = min(measured, key=lambda row: row["f3db_mhz"])
        greatest = max(measured, key=lambda row: row["f3db_mhz"])
        line |= {"least_f3db_mhz": least["f3db_mhz"], "least_at": f"{least['temp_c']:g} C sample {least['sample']}",
                 "greatest_f3db_mhz": greatest["f3db_mhz"],
                 "greatest_at": f"{greatest['temp_c']:g} C sample {greatest['sample']}",
                 "codes": " ".join(str(code) for code in sorted({int(row["code"]) for row in measured}))}
    return line


def write(path, rows, bounds):
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    with open(path, "w", newline="") as handle:
        handle.write("# generated by scripts/trim_mismatch_table.py from `make trim-mismatch`, stage 3 as "
                     "extracted from its layout; code and pick_f3db_mhz at 27 C and 3.3 V, f3db_mhz with the "
                     f"code held; missed is outside {bounds[0]:g} to {bounds[1]:g} MHz\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([number(row[name]) if name in row else "" for name in COLUMNS])
        handle.write("# summary for each corner\n")
        writer.writerow(SUMMARY)
        for corner in corners:
            line = summary(corner, [row for row in rows if row["corner"] == corner])
            writer.writerow([number(line[name]) if name in line else "" for name in SUMMARY])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trim_mismatch_table.py")
    parser.add_argument("logs", nargs="+", type=pathlib.Path)
    parser.add_argument("--samples", type=int, required=True, help="samples in each corner and temperature")
    parser.add_argument("--config", type=pathlib.Path, default=pathlib.Path("signoff/jorf.toml"))
    parser.add_argument("--root", type=pathlib.Path, default=pathlib.Path("."), help="where the logs' folders start")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)
    try:
        bounds = limits(args.config)
        rows = [row for path in args.logs for row in rows_of_log(path.read_text(), args.samples, bounds, args.root)]
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"trim_mismatch_table: error: {error}", file=sys.stderr)
        return 1
    write(args.out, rows, bounds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
