import math
import os
import pathlib
import re
import subprocess
from fractions import Fraction

import numpy as np

from jorf import measure, post

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "jorf_half.osdi"
PORTS = ("in", "x", "out", "y")
STAGES = {"s3": "jorf_stage3", "s2": "jorf_stage2"}
INNER_NETS = ("xp", "yp", "xn", "yn")
TIMEOUT_S = 600

# the model's names for the ports, and the device paths of the p half of each cell
NODE = {"in": "inp", "x": "x", "out": "out", "y": "y"}
DEVICES = {
    "s3": {"m1": "xstage3.xm1p", "m2": "xstage3.xm2p", "m3": "xstage3.xm3p",
           "b1": "xstage3.xmc1p", "b2": "xstage3.xmp2p"},
    "s2": {"m1": "xstage2.xm1p", "m2": "xstage2.xm2p", "m3": "xstage2.xm3p",
           "b1": "xstage2.xib1p1.xmc", "b2": "xstage2.xib2p01.xmp"},
}

# gate sweeps of the block deck: the swept port, the port whose current shows the follower,
# and the sign that turns the port's voltage and current into the follower's vsg and current
SWEEPS = {"1": ("in", "out", +1.0), "2": ("y", "out", -1.0), "3": ("x", "y", +1.0)}
# m1's vsd rises as x falls, with its current seen at the output as for the gate sweep
DRAIN_SWEEP = ("x", "out", +1.0)
FIT_RANGE_V = 0.2
FIT_ORDER = 5


def with_nets(netlist, cell, nets=INNER_NETS):
    """NETLIST with a copy of CELL, named CELL_nets, whose ports add NETS."""
    pattern = re.compile(rf"^[ \t]*\.subckt[ \t]+{cell}[ \t]+([^\n]*)\n(.*?)^[ \t]*\.ends\b[^\n]*",
                         re.I | re.M | re.S)
    found = pattern.findall(netlist)
    if len(found) != 1:
        raise ValueError(f"the netlist defines {cell} {len(found)} times, expected once")
    ports, body = found[0]
    words = {word.lower() for word in re.findall(r"[\w.]+", body)}
    missing = [net for net in nets if net.lower() not in words]
    if missing:
        raise ValueError(f"{cell} has no net {missing[0]}")
    copy = f".subckt {cell}_nets {ports.strip()} {' '.join(nets)}\n{body}.ends {cell}_nets\n"
    return netlist.rstrip("\n") + "\n" + copy


def admittances(folder):
    """Differential admittance matrices of the p half of each cell, at the block deck's
    frequencies, as {stage: (frequencies, Y[frequency, row, column])}, row and column in PORTS."""
    result = {}
    for column, port in enumerate(PORTS):
        data = measure.read_wrdata(pathlib.Path(folder) / f"y_{port}.txt")
        freq = data["frequency"]
        if len(freq) < 2 or np.any(np.diff(freq) <= 0):
            raise ValueError(f"y_{port}.txt: expected rising frequencies")
        for stage in STAGES:
            freq_y = result.setdefault(stage, (freq, np.zeros((len(freq), 4, 4), complex)))[1]
            if freq_y.shape[0] != len(freq):
                raise ValueError(f"y_{port}.txt: frequencies differ from the other ports'")
            for row, name in enumerate(PORTS):
                vector = f"i(vh{stage}{name}p)"
                if vector not in data or data[vector].dtype.kind != "c":
                    raise ValueError(f"y_{port}.txt: complex {vector} is missing")
                # a holding source's current flows out of the port, so the cell takes its negative
                freq_y[:, row, column] = -data[vector]
    return result


def small_signal(freq, y):
    """Conductances from the lowest frequency and capacitances from the highest."""
    g = y[0].real
    c = y[-1].imag / (2.0 * math.pi * freq[-1])
    i, x, o, yy = range(4)
    params = {
        "gm1": -g[o, i],
        "gds1": -g[o, x],
        "gm2": g[o, yy],
        "gm3": -g[yy, x],
    }
    params["gds2"] = g[o, o] - params["gm1"] - params["gds1"]
    params["go1"] = g[x, x] - params["gds1"]
    params["gy"] = g[yy, yy] - params["gm3"]
    for row, a in enumerate(PORTS):
        for column, b in enumerate(PORTS):
            if row != column:
                params[f"c_{NODE[a]}_{NODE[b]}"] = -c[row, column]
        params[f"c_{NODE[a]}"] = float(c[row].sum())
    # cross terms that the cell's equations hold at zero, kept to check the extraction
    checks = {
        "gm1_x_rel": g[x, i] / params["gm1"] - 1.0,
        "gm1_gds1_x_rel": -g[x, o] / (params["gm1"] + params["gds1"]) - 1.0,
    }
    return params, checks


BANK_LEAST_F = 1e-15


def banks(freq, y, reference):
    """Switched part of each bank and its series resistance, from the held block at the code
    against the same block at code 0 (REFERENCE, as (frequencies, Y)): the capacitance that the
    code adds, and the loss that it adds between the lowest and highest frequency, which a
    series resistance R gives as (2 pi f C)^2 R."""
    freq0, y0 = reference
    if len(freq0) != len(freq) or np.any(freq0 != freq):
        raise ValueError("the code and code 0 blocks ran at different frequencies")
    omega = 2.0 * math.pi * freq[-1]
    i, x, o, yy = range(4)

    def pair(matrix):
        return -matrix[:, x, o]

    def ground(matrix, row):
        return matrix[:, row, :].sum(axis=1)

    # each bank's admittance against frequency, at the code and at code 0
    shapes = {"1": (pair(y), pair(y0)), "2": (ground(y, o), ground(y0, o)), "3": (ground(y, yy), ground(y0, yy))}
    params = {}
    for bank, (at_code, at_zero) in shapes.items():
        capacitance = (at_code[-1].imag - at_zero[-1].imag) / omega
        loss = (at_code[-1].real - at_code[0].real) - (at_zero[-1].real - at_zero[0].real)
        if capacitance < BANK_LEAST_F:
            params[f"cb{bank}"], params[f"rb{bank}"] = 0.0, 1.0
            continue
        if loss < -1e-3 * omega * capacitance:
            raise ValueError(f"bank {bank} adds a negative loss of {loss:.3g} S")
        params[f"cb{bank}"] = capacitance
        params[f"rb{bank}"] = max(loss / (omega * capacitance) ** 2, 1.0)
    return params


def polynomial(u, current, order=FIT_ORDER, span=FIT_RANGE_V):
    """Taylor coefficients at u = 0 of CURRENT(u), fitted over |u| <= span."""
    u, current = np.asarray(u, float), np.asarray(current, float)
    inside = np.abs(u) <= span * (1.0 + 1e-9)
    if inside.sum() < order + 3:
        raise ValueError("too few points for the fit")
    zero = np.argmin(np.abs(u))
    if abs(u[zero]) > 1e-6:
        raise ValueError("the sweep misses its operating point")
    coefficients = np.polynomial.polynomial.polyfit(u[inside], current[inside] - current[zero], order)
    return coefficients


def large_signal(folder):
    """Quadratic and cubic terms of each follower, from the gate sweeps of the p halves, and of
    m1's output conductance, from the sweep of its drain."""
    params = {}
    for device, (gate, port, sign) in SWEEPS.items():
        path = pathlib.Path(folder) / f"dc_{gate}.txt"
        data = measure.read_wrdata(path)
        scale = next(iter(data))
        for stage in STAGES:
            vector = f"i(vh{stage}{port}p)"
            if vector not in data:
                raise ValueError(f"{path.name}: {vector} is missing")
            # vsg falls as the gate rises; the cell takes the negative of the source's current
            u = -data[scale]
            current = sign * -data[vector]
            coefficients = polynomial(u, current)
            params.setdefault(stage, {}).update({
                f"gm{device}_dc": coefficients[1],
                f"g2_{device}": coefficients[2],
                f"g3_{device}": coefficients[3],
            })
    gate, port, sign = DRAIN_SWEEP
    data = measure.read_wrdata(pathlib.Path(folder) / f"dc_{gate}.txt")
    scale = next(iter(data))
    for stage in STAGES:
        coefficients = polynomial(-data[scale], sign * -data[f"i(vh{stage}{port}p)"])
        params[stage].update({"gds1_dc": coefficients[1], "gd2_1": coefficients[2], "gd3_1": coefficients[3]})
    return params


def bias_limits(devices, stage):
    """Bias currents and the vds and vdss of each device, from the schematic's operating point."""
    path = DEVICES[stage]
    value = lambda role, name: devices[f"{path[role]}.{name}"]
    return {
        "i1": value("m1", "ids"), "i3": value("m3", "ids"),
        "vsd1": value("m1", "vds"), "vdss1": value("m1", "vdss"),
        "vsd2": value("m2", "vds"), "vdss2": value("m2", "vdss"),
        "vsd3": value("m3", "vds"), "vdss3": value("m3", "vdss"),
        "vds_b1": value("b1", "vds"), "vdss_b1": value("b1", "vdss"),
        "vsd_b2": value("b2", "vds"), "vdss_b2": value("b2", "vdss"),
    }


def model_card(name, params):
    lines = [f".model {name} jorf_half"]
    lines += [f"+ {key}={value:.6e}" for key, value in sorted(params.items())]
    return "\n".join(lines) + "\n"


def spiceinit(settings=None):
    if not OSDI.exists():
        raise RuntimeError(f"{OSDI} is missing; run make build")
    lines = ["set num_threads=1", "set ng_nomodcheck", f"osdi {OSDI}"]
    lines += [f"set {name} = {value:.6g}" for name, value in (settings or {}).items()]
    return "\n".join(lines) + "\n"


def run_model(deck, folder, cards, params=None, settings=None):
    """Run the model deck benches/DECK in FOLDER with the .model CARDS, PARAMS for its .param
    line and SETTINGS as control variables."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise ValueError(f"{deck} does not end with .end")
    extra = [cards]
    if params:
        extra.append(".param " + " ".join(f"{key}={value:.6g}" for key, value in params.items()))
    text = "\n".join(lines[:1] + extra + [line for line in lines[1:-1]
                                           if not line.strip().lower().startswith(".param")] + [".end"])
    (folder / "run.sp").write_text(text + "\n")
    (folder / ".spiceinit").write_text(spiceinit(settings))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b", line, re.I) and "no error" not in line.lower()]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {folder}: {(errors or ['exit %d' % result.returncode])[0]}")
    return folder


def level_at(amplitudes, thd, target):
    """Smallest amplitude at which THD first reaches TARGET, by log interpolation between the
    sweep's points."""
    amplitudes, thd = np.asarray(amplitudes, float), np.asarray(thd, float)
    if len(amplitudes) < 2 or np.any(np.diff(amplitudes) <= 0):
        raise ValueError("amplitudes must rise")
    if np.any(~np.isfinite(thd)) or np.any(thd <= 0):
        raise ValueError("THD must be positive and finite")
    above = np.nonzero(thd >= target)[0]
    if len(above) == 0:
        raise ValueError(f"THD stays below {target} % up to {amplitudes[-1]} V")
    k = above[0]
    if k == 0:
        raise ValueError(f"THD is {thd[0]:.3g} % already at {amplitudes[0]} V")
    a0, a1 = math.log(amplitudes[k - 1]), math.log(amplitudes[k])
    t0, t1 = math.log(thd[k - 1]), math.log(thd[k])
    return math.exp(a0 + (math.log(target) - t0) * (a1 - a0) / (t1 - t0))


def worst_error(errors):
    """The code and size of the largest model error, from {code: signed error in %}."""
    if not errors:
        raise ValueError("no model error to judge")
    for code, error in errors.items():
        if not math.isfinite(error):
            raise ValueError(f"model error at code {code} is not finite")
    code = max(errors, key=lambda key: abs(errors[key]))
    return code, abs(errors[code])


def dynamic_range_db(output_peak_v, noise_vrms):
    """Output level at the THD limit, as rms, over the integrated output noise."""
    if output_peak_v <= 0 or noise_vrms <= 0:
        raise ValueError("level and noise must be positive")
    return 20.0 * math.log10(output_peak_v / math.sqrt(2.0) / noise_vrms)


def parameters(block, devices, stage, reference):
    """Every parameter of one cell's half: conductances and capacitances from the held block's
    admittances, the banks' switched parts against the code-0 block REFERENCE, curvature from
    the gate sweeps, limits from the operating point."""
    freq, y = admittances(block)[stage]
    params, checks = small_signal(freq, y)
    switched = banks(freq, y, admittances(reference)[stage])
    params.update(switched)
    params["c_x_out"] -= switched["cb1"]
    params["c_out_x"] -= switched["cb1"]
    params["c_out"] -= switched["cb2"]
    params["c_y"] -= switched["cb3"]
    curves = large_signal(block)[stage]
    for device in SWEEPS:
        params[f"g2_{device}"] = curves[f"g2_{device}"]
        params[f"g3_{device}"] = curves[f"g3_{device}"]
        checks[f"gm{device}_dc_rel"] = curves[f"gm{device}_dc"] / params[f"gm{device}"] - 1.0
    params["gd2_1"], params["gd3_1"] = curves["gd2_1"], curves["gd3_1"]
    checks["gds1_dc_rel"] = curves["gds1_dc"] / params["gds1"] - 1.0
    params.update(bias_limits(devices, stage))
    return params, checks


HELD_LIMIT = 0.01


def held_point(block, devices):
    """The held levels must be the free operating point: no holding source may carry more than
    HELD_LIMIT of the follower bias."""
    held = post.read_par(pathlib.Path(block) / "held.par", ())
    bias = min(devices[f"{DEVICES[stage]['m1']}.ids"] for stage in STAGES)
    worst = max(held.items(), key=lambda item: abs(item[1]))
    if abs(worst[1]) > HELD_LIMIT * bias:
        raise ValueError(f"holding source {worst[0]} carries {worst[1]:.3g} A, so the held point is not the free one")
    return abs(worst[1]) / bias


TONE_HZ = 2e6
TONE_PERIODS = 2
SETTLE_S = 0.5e-6
STEPS_PER_PERIOD = 400
THD_TARGET_PCT = 1.0
THD_TOLERANCE = 0.02
# peak amplitude a leg, V; the differential input is four times this in Vpp
AMPLITUDES_V = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 1.0)


def tone(folder, cards, amplitude, freq=TONE_HZ):
    """THD in %, HD3 in dBc and the output fundamental's peak, from the model at one amplitude."""
    step = 1.0 / (freq * STEPS_PER_PERIOD)
    folder = run_model("model_tone.sp", folder, cards, {"amp": amplitude, "freq": freq},
                       {"tstep": step, "tstop": SETTLE_S + TONE_PERIODS / freq})
    data = measure.read_wrdata(folder / "tone.txt")
    if "vout" not in data:
        raise ValueError(f"{folder}/tone.txt: vout is missing")
    amplitude = measure.harmonics(data["time"], data["vout"], freq, TONE_PERIODS)
    thd = 100.0 * math.sqrt(np.sum(amplitude[1:] ** 2)) / amplitude[0]
    return float(thd), float(20.0 * math.log10(amplitude[2] / amplitude[0])), float(amplitude[0])


def thd_level(workdir, cards, target=THD_TARGET_PCT, freq=TONE_HZ):
    """Input amplitude at which the model's THD reaches TARGET: stepped up until it does, then
    refined by interpolation; returns the amplitude, the THD there and the output peak."""
    workdir = pathlib.Path(workdir)
    points = {}
    for amplitude in AMPLITUDES_V:
        points[amplitude] = tone(workdir / f"tone_{amplitude:g}", cards, amplitude, freq)
        if points[amplitude][0] >= target:
            break
    for step in range(4):
        amplitudes = sorted(points)
        amplitude = level_at(amplitudes, [points[a][0] for a in amplitudes], target)
        points[amplitude] = tone(workdir / f"refine_{step}", cards, amplitude, freq)
        if abs(points[amplitude][0] / target - 1.0) <= THD_TOLERANCE:
            return amplitude, points[amplitude][0], points[amplitude][2]
    raise ValueError(f"THD did not settle within {THD_TOLERANCE:.0%} of {target} %")


def common_frequency(f1, f2):
    """The largest frequency of which both tones are whole multiples, as (it, k1, k2)."""
    if not 0 < f1 < f2:
        raise ValueError("the second tone must lie above the first, both above zero")
    ratio = Fraction(f1 / f2).limit_denominator(1000)
    base = f1 / ratio.numerator
    if abs(f2 / base - ratio.denominator) > 1e-6 * ratio.denominator:
        raise ValueError("the tones have no common period within 1000 of the upper one's")
    return base, ratio.numerator, ratio.denominator


def im3_dbc(t, v, f1, f2, samples_per_period=4096):
    """The larger third-order product of two tones against the smaller tone at the output,
    over one common period of the tones."""
    base, k1, k2 = common_frequency(f1, f2)
    if 2 * k1 - k2 < 1:
        raise ValueError("the lower product falls at or below zero frequency")
    amplitude, _ = measure.lines(t, v, base, 1, count=2 * k2 - k1, samples_per_period=samples_per_period)
    if not min(amplitude[k1 - 1], amplitude[k2 - 1]) > 0:
        raise ValueError("a tone is missing from the record")
    tones = min(amplitude[k1 - 1], amplitude[k2 - 1])
    products = max(amplitude[2 * k1 - k2 - 1], amplitude[2 * k2 - k1 - 1])
    return float(20.0 * math.log10(products / tones))


def iip3_dbm(amplitude_v, im3):
    """Input third-order intercept in dBm into 50 ohm, from the tone amplitude (V, 0-pk,
    differential) and IM3 in dBc, as IIP3 = Pin + |IM3| / 2."""
    if amplitude_v <= 0 or im3 >= 0:
        raise ValueError("the tone amplitude must be positive and IM3 below the tones")
    power_dbm = 10.0 * math.log10(amplitude_v ** 2 / 2.0 / 50.0 / 1e-3)
    return power_dbm - im3 / 2.0


def two_tone(folder, cards, amplitude, f1, f2):
    """IM3 in dBc of the model for two tones of AMPLITUDE a leg."""
    base, _, _ = common_frequency(f1, f2)
    step = 1.0 / (f2 * STEPS_PER_PERIOD)
    folder = run_model("model_twotone.sp", folder, cards, {"amp": amplitude, "f1": f1, "f2": f2},
                       {"tstep": step, "tstop": SETTLE_S + 1.0 / base})
    data = measure.read_wrdata(folder / "twotone.txt")
    if "vout" not in data:
        raise ValueError(f"{folder}/twotone.txt: vout is missing")
    return im3_dbc(data["time"], data["vout"], f1, f2)
