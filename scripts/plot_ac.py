#!/usr/bin/env python3
"""Magnitude response of the eight trim codes from one ac bench run, as a small PNG."""
import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from jorf import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of the ac bench, holding ac_code0.txt to ac_code15.txt")
    parser.add_argument("out")
    parser.add_argument("--label", required=True, help="run that made the data, printed on the plot")
    args = parser.parse_args()

    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in range(16):
        data = measure.read_wrdata(pathlib.Path(args.folder) / f"ac_code{code}.txt", complex_vectors=("vout",))
        gain = measure.gain_db(data["frequency"], data["vout"])
        ax.semilogx(data["frequency"] / 1e6, gain - gain[0], lw=1.6 if code == 8 else 0.8,
                    label=f"code {code}")
    ax.axhline(-3, color="grey", lw=0.5)
    ax.set_xlim(1, 300)
    ax.set_ylim(-80, 3)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("gain re DC (dB)")
    ax.set_title(args.label, fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=4, loc="lower left")
    fig.tight_layout()
    fig.savefig(args.out)


if __name__ == "__main__":
    main()
