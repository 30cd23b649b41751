import argparse
import math
import os
import sys

from jorf import measure

CODES = range(16)
REJECTION_HZ = 200e6
NOISE_BAND_HZ = (10e3, 50e6)
SETTLE_BAND = 0.01


def read_par(path, names):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None

    values = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith(("#", "*")):
            continue
        name, equals, value = text.partition("=")
        name = name.strip()
        if not equals or not name:
            raise ValueError(f"{path}: line {number} is not 'name = number'")
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}: line {number} has an unparsable number") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{path}: {name} is not finite")
    for name in names:
        if name not in values:
            raise ValueError(f"{path}: {name} is missing")
    return values


def _vectors(path, scale, real=(), complex_names=()):
    data = measure.read_wrdata(path, complex_vectors=complex_names or None)
    if next(iter(data)) != scale:
        raise ValueError(f"{path}: scale is {next(iter(data))}, expected {scale}")
    for name in real:
        if name not in data:
            raise ValueError(f"{path}: vector {name} is missing")
        if data[name].dtype.kind == "c":
            raise ValueError(f"{path}: vector {name} is complex, expected real")
    for name in complex_names:
        if data[name].dtype.kind != "c":
            raise ValueError(f"{path}: vector {name} is real, expected complex")
    return data


def _response(path):
    data = _vectors(path, "frequency", complex_names=("vout",))
    return data["frequency"], data["vout"]


def post_ac(folder):
    freq, h = _response(os.path.join(folder, "ac.txt"))
    figures = [
        ("dc_gain_db", float(measure.gain_db(freq, h)[0])),
        ("f3db_mhz", measure.f3db(freq, h) / 1e6),
        ("peaking_db", measure.peaking_db(freq, h)),
        ("rejection_db", measure.rejection_db(freq, h, at=REJECTION_HZ)),
    ]
    stop = measure.stop_band(freq, h)
    figures += [
        ("notch_mhz", stop["notch_hz"] / 1e6),
        ("notch_db", stop["notch_db"]),
        ("floor_db", stop["floor_db"]),
        ("floor_mhz", stop["floor_hz"] / 1e6),
    ]
    for code in CODES:
        path = os.path.join(folder, f"ac_code{code}.txt")
        if os.path.exists(path):
            freq, h = _response(path)
            figures.append((f"f3db_code{code}_mhz", measure.f3db(freq, h) / 1e6))
            figures.append((f"peaking_code{code}_db", measure.peaking_db(freq, h)))
    return figures


def post_hd3(folder):
    data = _vectors(os.path.join(folder, "hd3.txt"), "time", real=("vout",))
    par = read_par(os.path.join(folder, "hd3.par"), ("f0", "periods"))
    t, v, f0, periods = data["time"], data["vout"], par["f0"], par["periods"]
    return [
        ("hd3_dbc", measure.hd3_dbc(t, v, f0, periods)),
        ("hd2_dbc", measure.hd2_dbc(t, v, f0, periods)),
        ("thd_pct", measure.thd_pct(t, v, f0, periods)),
        ("vout_vpp", measure.peak_to_peak(t, v, f0, periods)),
    ]


def post_noise(folder):
    data = _vectors(os.path.join(folder, "noise.txt"), "frequency", real=("onoise",))
    rms = measure.integrated_noise(data["frequency"], data["onoise"], *NOISE_BAND_HZ)
    figures = [("vn_uvrms", rms * 1e6)]

    # each device's share, written beside the run and summarised in the log
    raw = os.path.join(folder, "noise.raw")
    if os.path.exists(raw):
        shares = measure.noise_contributions(measure.read_raw_ascii(raw), *NOISE_BAND_HZ)
        ranked = sorted(shares.items(), key=lambda item: -item[1])
        with open(os.path.join(folder, "noise_contributions.csv"), "w") as handle:
            handle.write("device,uvrms\n")
            for device, value in ranked:
                handle.write(f"{device},{value * 1e6:.4g}\n")
        switches = [value for device, value in shares.items()
                    if any(part.startswith("xs") and not part.startswith("xstage") for part in device.split("."))]
        if not switches:
            raise ValueError(f"{raw}: no trim switch among the noise sources")
        figures.append(("switch_noise_uvrms", math.sqrt(sum(v * v for v in switches)) * 1e6))
        figures += [(f"# {device:48s} {value * 1e6:8.2f} uVrms", None) for device, value in ranked[:12]]
    return figures


SWEEP_HZ = ("2e6", "5e6", "10e6", "20e6", "40e6")
BLOCKER_VPP = ("0", "0.25", "0.5", "0.75", "1.0", "1.5")
BLOCKER_SHIFT_DB = 0.1


def post_sweep(folder):
    par = read_par(os.path.join(folder, "sweep.par"), ("periods", "tone_hz", "tone_periods"))
    figures = []
    for name in SWEEP_HZ:
        f0 = float(name)
        data = _vectors(os.path.join(folder, f"hd3_{name}.txt"), "time", real=("vout",))
        t, v = data["time"], data["vout"]
        figures.append((f"hd3_{f0 / 1e6:.0f}mhz_dbc", measure.hd3_dbc(t, v, f0, par["periods"])))
        figures.append((f"vout_{f0 / 1e6:.0f}mhz_vpp", measure.peak_to_peak(t, v, f0, par["periods"])))

    # 2 MHz tone gain under each blocker, against the tone alone
    tone = {}
    for level in BLOCKER_VPP:
        data = _vectors(os.path.join(folder, f"tone_{level}.txt"), "time", real=("vout",))
        amplitude = measure.harmonics(data["time"], data["vout"], par["tone_hz"], par["tone_periods"], count=1)
        tone[float(level)] = float(amplitude[0])
    alone = tone.pop(0.0)
    shifts = {level: 20 * math.log10(value / alone) for level, value in tone.items()}
    for level, shift in shifts.items():
        figures.append((f"blocker_{level * 1e3:.0f}mvpp_shift_db", shift))
    figures.append(("blocker_limit_vpp", measure.blocker_limit(shifts, BLOCKER_SHIFT_DB)))
    return figures


def least_margin(margins):
    if not margins:
        raise ValueError("the headroom run lists no devices")
    device, least = measure.worst(margins, "min")
    return [("headroom_mv", least * 1e3), (f"# least margin: {device}", None)]


def _step(path, t_step):
    data = _vectors(path, "time", real=("vout", "vin"))
    t = data["time"]
    drive = measure.step_response(t, data["vin"], t_step, 1.0)
    result = measure.step_response(t, data["vout"], t_step, drive["gain"], band=SETTLE_BAND)
    return result["gain_db"], result["overshoot_pct"], result["settle_time"] * 1e9


def post_step(folder):
    t_step = read_par(os.path.join(folder, "step.par"), ("t_step",))["t_step"]
    single = os.path.join(folder, "step.txt")
    coded = {code: os.path.join(folder, f"step_code{code}.txt") for code in CODES}
    coded = {code: path for code, path in coded.items() if os.path.exists(path)}

    if not coded:
        gain, overshoot, settle = _step(single, t_step)
        return [("gain_db", gain), ("overshoot_pct", overshoot), ("settle_ns", settle)]
    if os.path.exists(single):
        raise ValueError(f"{folder}: holds both step.txt and step_code files")
    for code in (CODES[0], CODES[-1]):
        if code not in coded:
            raise ValueError(f"{folder}: step_code{code}.txt is missing")

    figures = []
    gains, overshoots, settles = {}, {}, {}
    for code, path in coded.items():
        gains[code], overshoots[code], settles[code] = _step(path, t_step)
        figures.append((f"gain_code{code}_db", gains[code]))
        figures.append((f"overshoot_code{code}_pct", overshoots[code]))
        figures.append((f"settle_code{code}_ns", settles[code]))
    farthest, _ = measure.worst({code: abs(gain) for code, gain in gains.items()}, "max")
    figures.append(("gain_db", gains[farthest]))
    figures.append(("overshoot_pct", measure.worst(overshoots, "max")[1]))
    figures.append(("settle_ns", measure.worst(settles, "max")[1]))
    return figures


def emit(figures):
    """Print figures as 'name = number', and lines with no value as they are."""
    for name, value in figures:
        if value is not None and not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    for name, value in figures:
        print(name if value is None else f"{name} = {value:.6g}")


KINDS = {"ac": post_ac, "hd3": post_hd3, "noise": post_noise, "step": post_step, "sweep": post_sweep}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jorf.post")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--dir", help="folder holding the deck's output (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: error: no folder given (--dir or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    if not os.path.isdir(folder):
        print(f"post: error: {folder} is not a folder", file=sys.stderr)
        return 2

    try:
        emit(KINDS[args.kind](folder))
    except (ValueError, OSError) as error:
        print(f"post: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
