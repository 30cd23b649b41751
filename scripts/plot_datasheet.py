#!/usr/bin/env python3
"""Datasheet plots from the recorded tables in doc/ and one noise run, each a small PNG."""
import argparse
import csv
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from jorf import measure  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot", "slow_bcs_hot", "fast_wcs_hot")


def read_table(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def long_form(path):
    """{corner: {figure: value}} from a table of scripts/model_table.py."""
    table = {}
    for row in read_table(path):
        table.setdefault(row["corner"], {})[row["figure"]] = float(row["value"])
    return table


def series(figures, pattern):
    """(x, value) pairs of the figures whose names match PATTERN, x from its first group."""
    points = []
    for name, value in figures.items():
        match = re.fullmatch(pattern, name)
        if match:
            points.append((float(match.group(1)), value))
    if not points:
        raise ValueError(f"no figure matches {pattern}")
    return sorted(points)


def finish(fig, ax, label, out):
    fig.suptitle(label, fontsize=7)
    for axis in ax:
        axis.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out)


def plot_temperature(args):
    table = {}
    for row in read_table(args.table):
        if row["row"] != "corner_trimmed":
            continue
        match = re.fullmatch(r"(\S+) temp=(\S+) vdd=(\S+)", row["where"])
        if not match:
            raise ValueError(f"{args.table}: unreadable place {row['where']}")
        key = (match.group(1), float(match.group(3)))
        table.setdefault(key, []).append((float(match.group(2)), float(row["value"])))
    if not table:
        raise ValueError(f"{args.table}: no corner_trimmed rows")
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for number, corner in enumerate(CORNERS):
        for (name, vdd), points in sorted(table.items()):
            if name != corner:
                continue
            points = sorted(points)
            ax.plot([t for t, _ in points], [f for _, f in points], marker="o", ms=3, lw=1,
                    color=f"C{number}", ls="-" if vdd < 3.3 else "--", label=f"{corner}, {vdd:g} V")
    for limit in (45, 55):
        ax.axhline(limit, color="grey", lw=0.6, ls="--")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("-3 dB corner (MHz)")
    ax.set_ylim(44, 56)
    ax.legend(fontsize=5, ncol=2)
    finish(fig, [ax], args.label, args.out)


def transistor_hd3(path):
    """{corner: [(MHz, HD3)]} from the table of scripts/sweep_table.py."""
    table = {}
    for row in read_table(path):
        points = [(float(match.group(1)), float(value)) for name, value in row.items()
                  if (match := re.fullmatch(r"hd3_(\d+)mhz_dbc", name))]
        if not points:
            raise ValueError(f"{path}: run {row['run']} has no HD3 columns")
        table[row["run"]] = sorted(points)
    return table


def plot_hd3(args):
    sweeps = long_form(args.sweeps)
    checks = transistor_hd3(args.transistors)
    fig, ax = plt.subplots(1, 3, figsize=(9, 3.2), dpi=100)
    for number, corner in enumerate(CORNERS):
        if corner in checks:
            ax[1].semilogx([f for f, _ in checks[corner]], [h for _, h in checks[corner]], ls="none",
                           marker="x", ms=4, color=f"C{number}")
        if corner not in sweeps:
            continue
        figures = sweeps[corner]
        color = f"C{CORNERS.index(corner)}"
        amplitude = series(figures, r"hd3_2mhz_([\d.]+)vpp_dbc")
        ax[0].plot([a for a, _ in amplitude], [h for _, h in amplitude], marker="o", ms=3, lw=1, color=color,
                   label=corner)
        frequency = series(figures, r"hd3_(\d+)mhz_dbc")
        ax[1].semilogx([f for f, _ in frequency], [h for _, h in frequency], marker="o", ms=3, lw=1, color=color)
        level = series(figures, r"level_(\d+)mhz_vpp")
        ax[2].semilogx([f for f, _ in level], [v for _, v in level], marker="o", ms=3, lw=1, color=color)
    for axis in ax[1:]:
        axis.set_xticks([2, 5, 10, 20, 40])
        axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    for axis in ax[:2]:
        axis.axhline(-50, color="grey", lw=0.6, ls="--")
    ax[0].set_xlabel("input at 2 MHz (Vpp differential)")
    ax[0].set_ylabel("HD3 (dBc)")
    ax[1].set_xlabel("1.0 Vpp tone (MHz); x: transistors, code 3")
    ax[1].set_ylabel("HD3 (dBc)")
    ax[2].set_xlabel("frequency (MHz)")
    ax[2].set_ylabel("input at 1 % THD (Vpp differential)")
    ax[0].legend(fontsize=6)
    finish(fig, ax, args.label, args.out)


def plot_noise(args):
    data = measure.read_wrdata(args.noise)
    if "onoise" not in data:
        raise ValueError(f"{args.noise}: onoise is missing")
    freq = data["frequency"]
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.loglog(freq / 1e6, data["onoise"] * 1e9, lw=1)
    ax.set_xlim(freq[0] / 1e6, freq[-1] / 1e6)
    ax.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("output noise (nV/rtHz, differential)")
    finish(fig, [ax], args.label, args.out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_datasheet.py")
    kinds = parser.add_subparsers(dest="kind", required=True)
    temperature = kinds.add_parser("temperature")
    temperature.add_argument("table", type=pathlib.Path)
    hd3 = kinds.add_parser("hd3")
    hd3.add_argument("sweeps", type=pathlib.Path, help="table of scripts/model_table.py from make model-sweeps")
    hd3.add_argument("transistors", type=pathlib.Path, help="table of scripts/sweep_table.py from make sweeps")
    noise = kinds.add_parser("noise")
    noise.add_argument("noise", type=pathlib.Path)
    for kind in (temperature, hd3, noise):
        kind.add_argument("out", type=pathlib.Path)
        kind.add_argument("--label", required=True, help="run that made the data, printed on the plot")
    args = parser.parse_args(argv)
    try:
        {"temperature": plot_temperature, "hd3": plot_hd3, "noise": plot_noise}[args.kind](args)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
