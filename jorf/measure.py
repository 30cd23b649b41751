import math
import os

import numpy as np

HALF_POWER_DB = 10.0 * math.log10(2.0)

# band edges may sit this far outside a sweep, for the rounding of ngspice's last point
EDGE_TOLERANCE = 1e-6


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, complex_vectors=None):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    if not lines:
        raise ValueError(f"{path}: file is empty")

    header = lines[0]
    if _is_number(header[0]):
        raise ValueError(f"{path}: no header line of vector names (set wr_vecnames)")

    # layout from the header, where a complex vector's name is written twice
    layout = []
    index = 1
    while index < len(header):
        name = header[index]
        repeated = index + 1 < len(header) and header[index + 1] == name
        if complex_vectors is None:
            is_complex = repeated
        else:
            is_complex = name in complex_vectors
        layout.append((name, is_complex))
        index += 2 if (is_complex and repeated) else 1
    names = [name for name, _ in layout]
    if not names:
        raise ValueError(f"{path}: header names a scale but no vectors")
    if header[0] in names:
        raise ValueError(f"{path}: scale {header[0]} repeats in the header (set wr_singlescale)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: vector names repeat in the header")
    for name in complex_vectors or ():
        if name not in names:
            raise ValueError(f"{path}: complex vector {name} is not in the file")
    columns = 1 + sum(2 if is_complex else 1 for _, is_complex in layout)

    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: no data rows")
    table = np.empty((len(rows), columns))
    for number, row in enumerate(rows, start=2):
        if len(row) != columns:
            raise ValueError(f"{path}: line {number} has {len(row)} columns, expected {columns}")
        try:
            table[number - 2] = [float(field) for field in row]
        except ValueError:
            raise ValueError(f"{path}: line {number} has an unparsable number") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value in the data")

    data = {header[0]: table[:, 0]}
    column = 1
    for name, is_complex in layout:
        if is_complex:
            data[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            data[name] = table[:, column]
            column += 1
    return data


def _sweep(freq, h, minimum=2):
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h)
    if freq.ndim != 1 or freq.shape != h.shape:
        raise ValueError("frequency and response must be 1-d arrays of equal length")
    if len(freq) < minimum:
        raise ValueError(f"sweep has {len(freq)} points, at least {minimum} needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise ValueError("non-finite value in the sweep")
    if freq[0] <= 0:
        raise ValueError("sweep frequencies must be positive")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("sweep frequencies must increase strictly")
    return freq, h


def _interp_log(freq, values, at):
    return float(np.interp(np.log10(at), np.log10(freq), values))


def gain_db(freq, h):
    freq, h = _sweep(freq, h)
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise ValueError("response is exactly zero at some frequency")
    return 20.0 * np.log10(magnitude)


def f3db(freq, h):
    freq, h = _sweep(freq, h)
    gain = gain_db(freq, h)
    target = gain[0] - HALF_POWER_DB
    below = np.nonzero(gain <= target)[0]
    if len(below) == 0:
        raise ValueError(
            f"response never falls 3 dB below its low-frequency gain up to {freq[-1]:.4g} Hz")
    k = below[0]
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    y0, y1 = gain[k - 1], gain[k]
    return float(10.0 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0)))


def peaking_db(freq, h):
    freq, h = _sweep(freq, h, minimum=3)
    gain = gain_db(freq, h)
    corner = f3db(freq, h)
    last = int(np.searchsorted(freq, corner))
    k = int(np.argmax(gain[:last]))
    peak = gain[k]

    # refine an interior maximum with a parabola in log frequency
    if 0 < k < len(gain) - 1:
        x = np.log10(freq[k - 1:k + 2])
        y = gain[k - 1:k + 2]
        a, b, c = np.polyfit(x - x[1], y, 2)
        if a < 0:
            offset = -b / (2 * a)
            if x[0] - x[1] <= offset <= x[2] - x[1]:
                peak = max(peak, c - b * b / (4 * a))
    return float(max(peak - gain[0], 0.0))


def rejection_db(freq, h, at=200e6):
    freq, h = _sweep(freq, h)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:.4g} Hz lies outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    gain = gain_db(freq, h)
    return float(gain[0] - _interp_log(freq, gain, at))


def _notch_refined(freq, h, k):
    # |H| is a V in dB near a notch, so a parabola in dB misplaces it. H itself is
    # smooth, so a complex quadratic through three points is searched instead.
    x = np.log10(freq[k - 1:k + 2])
    y = h[k - 1:k + 2]
    grid = np.linspace(x[0], x[2], 801)
    terms = [np.prod([(grid - x[j]) / (x[i] - x[j]) for j in range(3) if j != i], axis=0) for i in range(3)]
    magnitude = np.abs(sum(y[i] * terms[i] for i in range(3)))
    best = int(np.argmin(magnitude))
    if magnitude[best] >= abs(h[k]):
        return float(freq[k]), float(abs(h[k]))
    return float(10.0 ** grid[best]), float(magnitude[best])


def stop_band(freq, h):
    """Notch and floor of the stop band, gains in dB relative to the low-frequency gain.

    The notch is the deepest local minimum of |H| above the corner, and the floor the
    highest gain from there to the end of the sweep. A response with no such minimum fails."""
    freq, h = _sweep(freq, h, minimum=3)
    gain = gain_db(freq, h)
    corner = f3db(freq, h)

    # interior local minima above the corner
    inside = np.arange(1, len(gain) - 1)
    inside = inside[(freq[inside] > corner) & (gain[inside] < gain[inside - 1]) & (gain[inside] <= gain[inside + 1])]
    if len(inside) == 0:
        raise ValueError(
            f"response has no notch between the corner {corner:.4g} Hz and the sweep's end {freq[-1]:.4g} Hz")
    k = int(inside[np.argmin(gain[inside])])
    notch_hz, notch_magnitude = _notch_refined(freq, h, k)
    if notch_magnitude == 0:
        raise ValueError(f"response is exactly zero near {notch_hz:.4g} Hz")

    top = k + 1 + int(np.argmax(gain[k + 1:]))
    return {
        "notch_hz": notch_hz,
        "notch_db": float(20.0 * np.log10(notch_magnitude) - gain[0]),
        "floor_hz": float(freq[top]),
        "floor_db": float(gain[top] - gain[0]),
    }


def _record(t, v, minimum=4):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value must be 1-d arrays of equal length")
    if len(t) < minimum:
        raise ValueError(f"record has {len(t)} points, at least {minimum} needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite value in the record")
    step = np.diff(t)
    if np.any(step < 0):
        raise ValueError("time must not decrease")
    if t[-1] <= t[0]:
        raise ValueError("record spans no time")

    # keep the last of repeated time points
    keep = np.append(step > 0, True)
    return t[keep], v[keep]


def _cubic(t, v, grid):
    slope = np.gradient(v, t, edge_order=2)
    k = np.clip(np.searchsorted(t, grid, side="right") - 1, 0, len(t) - 2)
    h = t[k + 1] - t[k]
    s = (grid - t[k]) / h
    h00 = (1 + 2 * s) * (1 - s) ** 2
    h10 = s * (1 - s) ** 2
    h01 = s * s * (3 - 2 * s)
    h11 = s * s * (s - 1)
    return h00 * v[k] + h10 * h * slope[k] + h01 * v[k + 1] + h11 * h * slope[k + 1]


def _window(t, v, f0, periods):
    if not (np.isfinite(f0) and f0 > 0):
        raise ValueError(f"fundamental {f0} must be a positive frequency")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods {periods} must be a positive whole number")
    t, v = _record(t, v)
    span = periods / f0
    start = t[-1] - span
    if start < t[0] - 1e-9 * span:
        raise ValueError(
            f"record of {t[-1] - t[0]:.4g} s is shorter than {periods} periods of {f0:.4g} Hz")
    return t, v, max(start, t[0]), span


def lines(t, v, f0, periods, count=10, samples_per_period=512):
    """Amplitudes at 1 to COUNT times F0 over the record's last PERIODS periods of F0."""
    t, v, start, span = _window(t, v, f0, periods)
    periods = int(periods)
    points = periods * samples_per_period
    grid = start + span * np.arange(points) / points
    samples = _cubic(t, v, grid)
    spectrum = np.abs(np.fft.rfft(samples)) * 2.0 / points
    return spectrum[periods * np.arange(1, count + 1)], samples


def harmonics(t, v, f0, periods, count=10, samples_per_period=512):
    amplitude, samples = lines(t, v, f0, periods, count, samples_per_period)
    if not amplitude[0] > 1e-9 * np.max(np.abs(samples)):
        raise ValueError("record has no fundamental")
    return amplitude


def _dbc(amplitude, order):
    ratio = max(amplitude[order - 1] / amplitude[0], 1e-15)
    return float(20.0 * math.log10(ratio))


def hd2_dbc(t, v, f0, periods):
    return _dbc(harmonics(t, v, f0, periods, count=2), 2)


def hd3_dbc(t, v, f0, periods):
    return _dbc(harmonics(t, v, f0, periods, count=3), 3)


def thd_pct(t, v, f0, periods, count=10):
    amplitude = harmonics(t, v, f0, periods, count=count)
    return float(100.0 * math.sqrt(np.sum(amplitude[1:] ** 2)) / amplitude[0])


def peak_to_peak(t, v, f0, periods):
    t, v, start, _ = _window(t, v, f0, periods)
    inside = v[t >= start]
    edge = np.interp(start, t, v)
    return float(max(inside.max(), edge) - min(inside.min(), edge))


def integrated_noise(freq, density, f_low, f_high):
    freq, density = _sweep(freq, density)
    density = density.astype(float)
    if np.any(density < 0):
        raise ValueError("noise density must not be negative")
    if not 0 < f_low < f_high:
        raise ValueError(f"band {f_low:.4g} to {f_high:.4g} Hz is empty or not positive")
    if f_low < freq[0] * (1 - EDGE_TOLERANCE) or f_high > freq[-1] * (1 + EDGE_TOLERANCE):
        raise ValueError(
            f"band {f_low:.4g} to {f_high:.4g} Hz is not covered by the sweep "
            f"{freq[0]:.4g} to {freq[-1]:.4g} Hz")
    f_low = max(f_low, freq[0])
    f_high = min(f_high, freq[-1])

    power = density ** 2
    inside = (freq > f_low) & (freq < f_high)
    band = np.concatenate(([f_low], freq[inside], [f_high]))
    values = np.concatenate(
        ([_interp_log(freq, power, f_low)], power[inside], [_interp_log(freq, power, f_high)]))
    total = float(np.sum((values[1:] + values[:-1]) * np.diff(band)) / 2.0)
    if total <= 0:
        raise ValueError("noise density is zero over the band")
    return math.sqrt(total)


def step_response(t, v, t_step, v_step, band=0.01):
    t, v = _record(t, v)
    if not t[0] <= t_step < t[-1]:
        raise ValueError(f"step time {t_step:.4g} s lies outside the record")
    if not (np.isfinite(v_step) and v_step != 0):
        raise ValueError(f"input step {v_step} must be finite and non-zero")
    if not 0 < band < 1:
        raise ValueError(f"settling band {band} must be a fraction between 0 and 1")

    # time-weighted mean, because ngspice steps are not uniform
    tail_start = t[-1] - 0.1 * (t[-1] - t[0])
    if tail_start < t_step:
        raise ValueError("step lies in the last 10% of the record")
    tail = t >= tail_start
    tail_t = np.concatenate(([tail_start], t[tail]))
    tail_v = np.concatenate(([np.interp(tail_start, t, v)], v[tail]))
    settled = float(np.sum((tail_v[1:] + tail_v[:-1]) * np.diff(tail_t)) / 2.0
                    / (tail_t[-1] - tail_t[0]))

    initial = float(np.interp(t_step, t, v))
    change = settled - initial
    scale = max(abs(settled), abs(initial), abs(v_step))
    if abs(change) <= 1e-9 * scale:
        raise ValueError("response does not move after the step")
    gain = change / v_step

    # the step instant itself is the first point, so a fast response still crosses the band
    after = t > t_step
    times = np.concatenate(([t_step], t[after]))
    values = np.concatenate(([initial], v[after]))
    excursion = (values - settled) * np.sign(change)
    overshoot = max(float(excursion.max()) / abs(change) * 100.0, 0.0)

    error = np.abs(values - settled)
    limit = band * abs(change)
    k = np.nonzero(error > limit)[0][-1]
    if k == len(times) - 1:
        raise ValueError(f"response has not settled to {band:.0%} by the end of the record")
    fraction = (error[k] - limit) / (error[k] - error[k + 1])
    settle = float(times[k] + fraction * (times[k + 1] - times[k]) - t_step)

    return {
        "settled": settled,
        "gain": gain,
        "gain_db": float(20.0 * math.log10(abs(gain))),
        "overshoot_pct": overshoot,
        "settle_time": settle,
    }


def worst(values, key="max"):
    if key not in ("max", "min"):
        raise ValueError(f"key {key!r} must be 'max' or 'min'")
    items = list(values.items() if hasattr(values, "items") else values)
    if not items:
        raise ValueError("no values to compare")
    for name, value in items:
        if not np.isfinite(value):
            raise ValueError(f"value for {name} is not finite")
    pick = max if key == "max" else min
    name, value = pick(items, key=lambda item: item[1])
    return name, float(value)


def blocker_limit(shifts, limit_db):
    """Largest blocker level below the first whose gain shift exceeds limit_db in size.

    Zero when the smallest level already exceeds it; the largest level when none does."""
    if not shifts:
        raise ValueError("no blocker levels")
    if not limit_db > 0:
        raise ValueError(f"shift limit {limit_db} must be positive")
    for level, shift in shifts.items():
        if not (np.isfinite(level) and level > 0):
            raise ValueError(f"blocker level {level} must be positive")
        if not np.isfinite(shift):
            raise ValueError(f"shift at blocker level {level} is not finite")

    passed = 0.0
    for level, shift in sorted(shifts.items()):
        if abs(shift) > limit_db:
            break
        passed = float(level)
    return passed


def read_raw_ascii(path):
    """Vectors of the first plot of an ngspice ascii raw file, real values only."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    try:
        with open(path) as handle:
            text = handle.read()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not an ascii raw file") from None
    lines = text.splitlines()
    fields = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        fields[key.strip()] = value.strip()
        index += 1
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header lacks the variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex raw files are not read here")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        parts = line.split("\t")
        if len(parts) < 3:
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(parts[2])
    start = index + 1 + count
    if start >= len(lines) or not lines[start].startswith("Values:"):
        raise ValueError(f"{path}: no Values section")
    numbers = " ".join(lines[start + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise ValueError(f"{path}: {len(numbers)} fields where {points} points of {count} variables need "
                         f"{points * (count + 1)}")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise ValueError(f"{path}: unparsable number in the values") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value in the data")
    return {name: table[:, k] for k, name in enumerate(names)}


def noise_contributions(vectors, f_low, f_high, prefix="onoise_n."):
    """Integrated rms output noise of each device, from ngspice's per-device densities.

    Only a device's total (the vector named prefix + device, with no suffix) is taken."""
    freq = vectors.get("frequency")
    if freq is None:
        raise ValueError("no frequency vector")
    totals = {}
    for name, density in vectors.items():
        if not name.startswith(prefix):
            continue
        totals[name[len(prefix):]] = density
    devices = {}
    for device, density in totals.items():
        # suffixed partial sources (device_flicker, device_idid, ...) belong to their device's total
        parent = next((other for other in totals if other != device and device.startswith(other + "_")), None)
        if parent is None:
            # a dummy device with every terminal on one net makes no noise
            silent = not np.any(np.asarray(density, dtype=float))
            devices[device] = 0.0 if silent else integrated_noise(freq, density, f_low, f_high)
    if not devices:
        raise ValueError("no per-device noise densities")
    return devices
