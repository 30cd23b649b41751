import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jorf import model
from tests.helpers import write_wrdata

ROOT = Path(__file__).resolve().parent.parent

CELL = """* toy
.subckt cell A B
m1 xp A yp yp pmos
m2 xn B yn yn pmos
.ends cell
.subckt other C
r1 C 0 1k
.ends other
"""


def test_with_nets_adds_ports():
    text = model.with_nets(CELL, "cell")
    assert ".subckt cell A B\n" in text
    assert ".subckt cell_nets A B xp yp xn yn\n" in text
    assert text.count("m1 xp A yp yp pmos") == 2
    assert text.rstrip().endswith(".ends cell_nets")


@pytest.mark.parametrize("netlist, cell", [(CELL, "missing"), (CELL + CELL, "cell"), (CELL, "other")])
def test_with_nets_refuses(netlist, cell):
    with pytest.raises(ValueError):
        model.with_nets(netlist, cell)


# a half with known parts, for the admittance files that the block deck writes
KNOWN = {"gm1": 0.5e-3, "gds1": 4e-6, "gm2": 0.6e-3, "gds2": 3e-6, "gm3": 1.3e-3, "go1": 2e-7, "gy": 7e-6}
CAPS = {("in", "out"): 50e-15, ("out", "in"): 37e-15, ("in", "x"): 2e-15, ("x", "in"): 14e-15,
        ("x", "out"): 3.8e-12, ("out", "x"): 3.8e-12, ("x", "y"): 16e-15, ("y", "x"): 12e-15,
        ("y", "out"): 4e-15, ("out", "y"): 16e-15}
GROUND = {"in": 10e-15, "x": 130e-15, "out": 1.5e-12, "y": 0.5e-12}
FREQ = np.array([1e5, 1e6, 1e7])


def known_y(scale=1.0):
    p = {key: value * scale for key, value in KNOWN.items()}
    i, x, o, y = range(4)
    g = np.zeros((4, 4))
    g[o, i], g[o, x], g[o, o], g[o, y] = -p["gm1"], -p["gds1"], p["gm1"] + p["gds1"] + p["gds2"], p["gm2"]
    g[x, i], g[x, x], g[x, o] = p["gm1"], p["gds1"] + p["go1"], -(p["gm1"] + p["gds1"])
    g[y, x], g[y, y] = -p["gm3"], p["gm3"] + p["gy"]
    c = np.zeros((4, 4))
    for (a, b), value in CAPS.items():
        row, column = model.PORTS.index(a), model.PORTS.index(b)
        c[row, column] -= value
        c[row, row] += value
    for a, value in GROUND.items():
        c[model.PORTS.index(a), model.PORTS.index(a)] += value
    return np.array([g + 2j * math.pi * f * c for f in FREQ])


def write_block(folder, sign=-1.0):
    """Admittance files of both stages; the holding sources carry the negative of the port current."""
    y3, y2 = known_y(), known_y(2.0)
    for column, port in enumerate(model.PORTS):
        vectors = {}
        for stage, y in (("s3", y3), ("s2", y2)):
            for row, name in enumerate(model.PORTS):
                vectors[f"i(vh{stage}{name}p)"] = sign * y[:, row, column]
        write_wrdata(folder / f"y_{port}.txt", "frequency", FREQ, vectors)


def test_small_signal_known_half(tmp_path):
    write_block(tmp_path)
    freq, y = model.admittances(tmp_path)["s3"]
    params, checks = model.small_signal(freq, y)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-6), name
    assert params["c_inp_out"] == pytest.approx(50e-15, rel=1e-6)
    assert params["c_out_inp"] == pytest.approx(37e-15, rel=1e-6)
    assert params["c_x_inp"] == pytest.approx(14e-15, rel=1e-6)
    assert params["c_out"] == pytest.approx(1.5e-12, rel=1e-6)
    assert abs(checks["gm1_x_rel"]) < 1e-9
    second = model.small_signal(*model.admittances(tmp_path)["s2"])[0]
    assert second["gm3"] == pytest.approx(2 * KNOWN["gm3"], rel=1e-6)


def test_small_signal_sign_of_holding_current(tmp_path):
    write_block(tmp_path, sign=1.0)
    params, _ = model.small_signal(*model.admittances(tmp_path)["s3"])
    assert params["gm1"] == pytest.approx(-KNOWN["gm1"], rel=1e-6)


def test_admittances_missing_port(tmp_path):
    write_block(tmp_path)
    (tmp_path / "y_y.txt").unlink()
    with pytest.raises(ValueError):
        model.admittances(tmp_path)


def test_admittances_garbled(tmp_path):
    write_block(tmp_path)
    (tmp_path / "y_x.txt").write_text(" frequency i(vhs3inp)\n 1e5 abc\n")
    with pytest.raises(ValueError):
        model.admittances(tmp_path)


def write_curves(folder, coefficients, drain=(0, 4e-6, -3e-6, 7e-6)):
    """Gate sweeps as the block deck writes them, from each follower's polynomial, with m1's
    drain curve in the output current of the x sweep."""
    sweep = np.linspace(-0.2, 0.2, 41)
    for device, (gate, port, sign) in model.SWEEPS.items():
        current = np.polynomial.polynomial.polyval(-sweep, coefficients[device])
        vectors = {}
        for stage in model.STAGES:
            for name in ("x", "out", "y"):
                vectors[f"i(vh{stage}{name}p)"] = np.zeros_like(sweep)
            vectors[f"i(vh{stage}{port}p)"] = -sign * (current + 1e-4)
            if gate == "x":
                vectors[f"i(vh{stage}outp)"] = -np.polynomial.polynomial.polyval(-sweep, drain)
        write_wrdata(folder / f"dc_{gate}.txt", "v-sweep", sweep, vectors)


def test_large_signal_known_curves(tmp_path):
    coefficients = {"1": [0, 5e-4, 1.5e-3, 5e-4], "2": [0, 6e-4, -1.4e-3, 2e-4], "3": [0, 1.3e-3, 3e-3, -7e-5]}
    write_curves(tmp_path, coefficients)
    params = model.large_signal(tmp_path)
    for stage in model.STAGES:
        for device, values in coefficients.items():
            assert params[stage][f"gm{device}_dc"] == pytest.approx(values[1], rel=1e-6)
            assert params[stage][f"g2_{device}"] == pytest.approx(values[2], rel=1e-5)
            assert params[stage][f"g3_{device}"] == pytest.approx(values[3], rel=1e-4, abs=1e-9)
        assert params[stage]["gds1_dc"] == pytest.approx(4e-6, rel=1e-6)
        assert params[stage]["gd2_1"] == pytest.approx(-3e-6, rel=1e-5)
        assert params[stage]["gd3_1"] == pytest.approx(7e-6, rel=1e-4)


def test_large_signal_missing_vector(tmp_path):
    write_curves(tmp_path, {"1": [0, 1e-3], "2": [0, 1e-3], "3": [0, 1e-3]})
    (tmp_path / "dc_in.txt").write_text(" v-sweep i(vhs3xp)\n -0.2 0\n 0 0\n 0.2 0\n")
    with pytest.raises(ValueError):
        model.large_signal(tmp_path)


def test_polynomial_needs_operating_point():
    u = np.linspace(0.01, 0.2, 30)
    with pytest.raises(ValueError):
        model.polynomial(u, u)


def test_level_at_power_law():
    amplitudes = [0.1, 0.2, 0.4, 0.8]
    thd = [(a / 0.5) ** 2 for a in amplitudes]
    assert model.level_at(amplitudes, thd, 1.0) == pytest.approx(0.5, rel=1e-9)
    assert model.level_at(amplitudes, thd, 0.25) == pytest.approx(0.25, rel=1e-9)


@pytest.mark.parametrize("amplitudes, thd", [
    ([0.2, 0.1], [0.5, 2.0]),
    ([0.1, 0.2], [0.2, 0.5]),
    ([0.1, 0.2], [1.5, 2.0]),
    ([0.1, 0.2], [0.5, float("nan")]),
])
def test_level_at_refuses(amplitudes, thd):
    with pytest.raises(ValueError):
        model.level_at(amplitudes, thd, 1.0)


@pytest.mark.parametrize("errors", [{0: 1.0, 3: -2.5, 7: 2.0}, {7: 2.0, 3: -2.5, 0: 1.0}])
def test_worst_error_both_orders(errors):
    assert model.worst_error(errors) == (3, 2.5)


@pytest.mark.parametrize("errors", [{}, {3: float("nan")}])
def test_worst_error_refuses(errors):
    with pytest.raises(ValueError):
        model.worst_error(errors)


def test_dynamic_range():
    assert model.dynamic_range_db(1.0, 1e-3 / math.sqrt(2.0)) == pytest.approx(60.0, abs=1e-9)
    assert model.dynamic_range_db(2.0, 1e-3 / math.sqrt(2.0)) == pytest.approx(66.0206, abs=1e-3)
    with pytest.raises(ValueError):
        model.dynamic_range_db(0.0, 1e-4)


DEVICES = {f"{path}.ids": 60e-6 for stage in model.DEVICES.values() for path in stage.values()}


def test_held_point(tmp_path):
    (tmp_path / "held.par").write_text("s3xp = 3e-9\ns2outp = -6e-9\n")
    assert model.held_point(tmp_path, DEVICES) == pytest.approx(1e-4)
    (tmp_path / "held.par").write_text("s3xp = 3e-9\ns2outp = -6e-6\n")
    with pytest.raises(ValueError):
        model.held_point(tmp_path, DEVICES)


# the verilog-a half itself, compiled and simulated

def run_half(tmp_path, deck):
    osdi = tmp_path / "jorf_half.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "jorf_half.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in ("gain", "vout"):
            values[name.strip()] = float(value)
    return values


HALF = """half with m1 alone into a resistor
.model half jorf_half gm1=1e-3 gds1=0 gm2=1e-3 gds2=0 gm3=1e-3 gy=0 go1=0 i1=100e-6 {extra}
vin inp 0 dc {vin} ac 1
vx x 0 0
vy y 0 0
rload out 0 1k
n1 inp x out y half
.control
{analysis}
.endc
.end
"""


def test_half_follower_gain(tmp_path):
    deck = HALF.format(extra="", vin=0, analysis="ac lin 1 1k 1k\nlet gain = mag(v(out))\necho \"gain = $&gain\"")
    assert run_half(tmp_path, deck)["gain"] == pytest.approx(0.5, rel=1e-3)


def test_half_cut_off(tmp_path):
    # 1 V of gate rise would pull 0.5 mA back through the load, but m1 can give up only its 0.1 mA
    deck = HALF.format(extra="", vin=1.0, analysis="op\nlet vout = v(out)\necho \"vout = $&vout\"")
    assert run_half(tmp_path, deck)["vout"] == pytest.approx(0.1, rel=2e-2)


def test_half_triode(tmp_path):
    # m1 held at half its vdss: the square-law triode share, solved by hand, leaves the output
    # at -16.88 mV where saturation would give -25 mV
    deck = HALF.format(extra="vsd1=0.1 vdss1=0.2", vin=-0.05,
                       analysis="op\nlet vout = v(out)\necho \"vout = $&vout\"")
    assert run_half(tmp_path, deck)["vout"] == pytest.approx(-0.01688, abs=0.2e-3)


def two_tones(lower, upper):
    t = np.linspace(0.0, 10.5e-6, 42001)
    wave = lambda f: np.cos(2 * math.pi * f * t)
    return t, 0.1 * wave(1.9e6) + 0.1 * wave(2.1e6) + lower * wave(1.7e6) + upper * wave(2.3e6)


@pytest.mark.parametrize("lower, upper", [(1e-4, 3e-5), (3e-5, 1e-4)])
def test_im3_takes_larger_product(lower, upper):
    t, v = two_tones(lower, upper)
    assert model.im3_dbc(t, v, 1.9e6, 2.1e6) == pytest.approx(-60.0, abs=0.01)


def test_im3_refuses_short_record():
    t, v = two_tones(1e-4, 1e-4)
    keep = t < 5e-6
    with pytest.raises(ValueError):
        model.im3_dbc(t[keep], v[keep], 1.9e6, 2.1e6)


def test_common_frequency():
    assert model.common_frequency(1.9e6, 2.1e6) == (pytest.approx(1e5), 19, 21)
    assert model.common_frequency(19e6, 21e6) == (pytest.approx(1e6), 19, 21)
    with pytest.raises(ValueError):
        model.common_frequency(2.1e6, 1.9e6)


def test_iip3():
    # 0.15 V 0-pk into 50 ohm is -6.48 dBm; 70 dB down, the intercept lies 35 dB above
    assert model.iip3_dbm(0.15, -70.0) == pytest.approx(28.52, abs=0.01)
    with pytest.raises(ValueError):
        model.iip3_dbm(0.15, 5.0)


def bank_y(capacitance, resistance, fixed=3.8e-12):
    """Y of a half whose x-out pair holds FIXED plus a bank of CAPACITANCE behind RESISTANCE."""
    y = known_y()
    for k, f in enumerate(FREQ):
        omega = 2 * math.pi * f
        bank = 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)
        x, o = model.PORTS.index("x"), model.PORTS.index("out")
        y[k, x, x] += bank
        y[k, o, o] += bank
        y[k, x, o] -= bank
        y[k, o, x] -= bank
    return y


def test_banks_series_resistance():
    # 2 pF behind 150 ohm, as stage 3's C1 bank at code 7 and 125 C
    params = model.banks(FREQ, bank_y(2e-12, 150.0), (FREQ, bank_y(0.0, 1.0)))
    assert params["cb1"] == pytest.approx(2e-12, rel=1e-3)
    assert params["rb1"] == pytest.approx(150.0, rel=2e-3)
    assert params["cb2"] == 0.0 and params["cb3"] == 0.0


def test_banks_at_code_zero_is_empty():
    params = model.banks(FREQ, bank_y(0.0, 1.0), (FREQ, bank_y(0.0, 1.0)))
    assert (params["cb1"], params["cb2"], params["cb3"]) == (0.0, 0.0, 0.0)


def test_banks_refuses_negative_loss():
    y = bank_y(2e-12, 150.0)
    x, o = model.PORTS.index("x"), model.PORTS.index("out")
    y[-1, x, o] += 1e-5
    with pytest.raises(ValueError):
        model.banks(FREQ, y, (FREQ, bank_y(0.0, 1.0)))


def test_banks_refuses_other_frequencies():
    with pytest.raises(ValueError):
        model.banks(FREQ, bank_y(2e-12, 150.0), (FREQ * 2, bank_y(0.0, 1.0)))
