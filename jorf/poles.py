import argparse
import os
import sys

import numpy as np

from jorf import measure

CODES = range(16)
FIT_LIMIT_HZ = 200e6
TARGET_Q = (0.618, 1.618)
NOMINAL_CODE = 8


def fit_poles(freq, h, order, numerator=(2,), limit=FIT_LIMIT_HZ, iterations=20):
    """Poles of h = (n0 + sum n_k s^k) / (1 + a1 s + ... + an s^n) below limit.

    Levy's linear fit, reweighted by the last denominator (Sanathanan-Koerner) so that the
    high end of the band does not dominate. The s^2 numerator takes the imaginary zeros that
    the followers' gate-source capacitance puts a few times above the corner; n0 is the DC gain,
    fitted rather than read off the first point, whose phase is not zero."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.shape != h.shape:
        raise ValueError("frequency and response differ in shape")
    mask = freq <= limit
    unknowns = order + 1 + len(numerator)
    if mask.sum() < 2 * unknowns:
        raise ValueError(f"only {mask.sum()} points below {limit:g} Hz for {unknowns} coefficients")
    if not np.all(np.isfinite(h[mask])) or np.any(h[mask] == 0):
        raise ValueError("response has zero or non-finite points")

    # s scaled to the band and h to its low-frequency magnitude keep the system well conditioned
    scale = 2 * np.pi * limit
    s = 2j * np.pi * freq[mask] / scale
    response = h[mask] / abs(h[mask][0])
    weight = np.ones(len(s))
    for _ in range(iterations):
        columns = ([-response * s ** k for k in range(1, order + 1)] + [np.ones(len(s))]
                   + [s ** k for k in numerator])
        matrix = np.stack(columns, axis=1) * weight[:, None]
        target = response * weight
        solution, *_ = np.linalg.lstsq(np.concatenate([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        denominator = np.concatenate([[1.0], solution[:order]])
        weight = 1.0 / np.abs(np.polyval(denominator[::-1], s))
    roots = np.roots(denominator[::-1]) * scale
    if np.any(roots.real >= 0):
        raise ValueError("fit gives a pole in the right half plane")
    return roots


def pole_pairs(roots):
    """(f0, Q) of each complex pair and f of each real pole, lowest first."""
    pairs, real = [], []
    for root in roots:
        if abs(root.imag) < 1e-6 * abs(root):
            real.append(abs(root.real) / (2 * np.pi))
        elif root.imag > 0:
            pairs.append((abs(root) / (2 * np.pi), abs(root) / (2 * abs(root.real))))
    return sorted(pairs, key=lambda pair: pair[1]), sorted(real)


def filter_poles(freq, h):
    """Real pole and the two pairs of the fifth-order response, pairs in order of Q."""
    pairs, real = pole_pairs(fit_poles(freq, h, 5))
    if len(pairs) != 2 or len(real) != 1:
        raise ValueError(f"fit gives {len(real)} real poles and {len(pairs)} pairs, not 1 and 2")
    return {"real_mhz": real[0] / 1e6,
            "f0_low_q_mhz": pairs[0][0] / 1e6, "q_low": pairs[0][1],
            "f0_high_q_mhz": pairs[1][0] / 1e6, "q_high": pairs[1][1]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jorf.poles")
    parser.add_argument("--dir", help="folder with ac_codeN.txt (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("poles: error: no folder given (--dir or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        table, corners = {}, {}
        for code in CODES:
            data = measure.read_wrdata(os.path.join(folder, f"ac_code{code}.txt"), complex_vectors=("vout",))
            table[code] = filter_poles(data["frequency"], data["vout"])
            corners[code] = measure.f3db(data["frequency"], data["vout"]) / 1e6
    except (ValueError, OSError, np.linalg.LinAlgError) as error:
        print(f"poles: error: {error}", file=sys.stderr)
        return 1

    q_error = max(100 * abs(row[name] / target - 1)
                  for row in table.values() for name, target in zip(("q_low", "q_high"), TARGET_Q))
    q_spread = max(100 * abs(row[name] / table[NOMINAL_CODE][name] - 1)
                   for row in table.values() for name in ("q_low", "q_high"))
    print(f"# {'code':>4} {'real MHz':>9} {'f0 MHz':>8} {'Q':>6} {'f0 MHz':>8} {'Q':>6}")
    for code, row in table.items():
        print(f"# {code:>4} {row['real_mhz']:9.2f} {row['f0_low_q_mhz']:8.2f} {row['q_low']:6.3f} "
              f"{row['f0_high_q_mhz']:8.2f} {row['q_high']:6.3f}")
    for code, corner in corners.items():
        print(f"f3db_code{code}_mhz = {corner:.6g}")
    print(f"span = {corners[CODES[0]] / corners[CODES[-1]]:.4g}")
    print(f"q_error_pct = {q_error:.4g}")
    print(f"q_spread_pct = {q_spread:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
