import math
from pathlib import Path

import numpy as np
import pytest

from jorf import measure
from helpers import write_wrdata

CASES = Path(__file__).parent / "cases"


def sweep(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def first_order(freq, corner):
    return 1.0 / (1.0 + 1j * freq / corner)


def second_order(freq, natural, q):
    x = freq / natural
    return 1.0 / (1.0 - x * x + 1j * x / q)


def butterworth(freq, corner, order):
    k = np.arange(1, order + 1)
    poles = np.exp(1j * np.pi * (2 * k + order - 1) / (2 * order))
    s = 1j * freq[:, None] / corner
    return np.prod(-poles / (s - poles), axis=1)


def zero_pair(freq, zero, q):
    x = freq / zero
    return 1.0 - x * x + 1j * x / q


def two_notches(freq, q_low, q_high):
    # zero pairs at 250 and 600 MHz, real zeros bring the floor up and two poles bring it down again
    return (butterworth(freq, 50e6, 5) * zero_pair(freq, 250e6, q_low) * zero_pair(freq, 600e6, q_high)
            * (1 + 1j * freq / 60e6) ** 3 / (1 + 1j * freq / 200e6) ** 2)


def uneven_time(stop, mean_step, seed=1, breakpoint=None):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.3, 1.7, int(1.2 * stop / mean_step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    if breakpoint is not None:
        t = np.union1d(t, [breakpoint])
    return np.append(t, stop)


# reader

def test_reads_ngspice_ac_file_as_complex():
    data = measure.read_wrdata(CASES / "rc_ac.txt")
    assert list(data) == ["frequency", "vout"]
    assert data["vout"].dtype.kind == "c"
    assert data["frequency"][0] == pytest.approx(1e3)
    assert data["vout"][0] == pytest.approx(0.999960523 - 0.00628293727j)


def test_reads_ngspice_tran_file_as_real():
    data = measure.read_wrdata(CASES / "rc_tran.txt")
    assert list(data) == ["time", "vout", "vin"]
    assert data["vout"].dtype.kind == "f"
    assert data["vin"][-1] == pytest.approx(1.0)


def test_caller_names_complex_vector(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency vout\n 1e3 1.0 -0.5\n 2e3 0.5 -0.5\n")
    data = measure.read_wrdata(path, complex_vectors=("vout",))
    assert data["vout"][0] == pytest.approx(1.0 - 0.5j)


def test_caller_names_unknown_complex_vector(tmp_path):
    path = tmp_path / "ac.txt"
    write_wrdata(path, "frequency", np.array([1.0, 2.0]), {"vout": np.array([1.0, 2.0])})
    with pytest.raises(ValueError, match="vin"):
        measure.read_wrdata(path, complex_vectors=("vin",))


def test_round_trip_mixed_vectors(tmp_path):
    freq = np.array([1e3, 1e4, 1e5])
    h = np.array([1 + 1j, 2 - 1j, -3 + 0.5j])
    real = np.array([4.0, 5.0, 6.0])
    path = tmp_path / "mixed.txt"
    write_wrdata(path, "frequency", freq, {"vout": h, "onoise": real})
    data = measure.read_wrdata(path)
    np.testing.assert_allclose(data["vout"], h)
    np.testing.assert_allclose(data["onoise"], real)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time vout\n", "no data"),
    (" 0.0 1.0\n 1.0 2.0\n", "header"),
    (" time\n 0.0\n", "no vectors"),
    (" time vout\n 0.0 1.0\n 1.0\n", "columns"),
    (" time vout\n 0.0 1.0 2.0\n", "columns"),
    (" time vout\n 0.0 1.0\n 1.0 1.O\n", "unparsable"),
    (" time vout\n 0.0 nan\n", "non-finite"),
    (" frequency vout vout\n 1e3 1.0\n", "columns"),
    (" frequency vout frequency vin\n 1e3 1.0 1e3 1.0\n", "wr_singlescale"),
    (" time vout vin vout\n 0.0 1.0 1.0 1.0\n", "repeat"),
])
def test_reader_rejects_bad_file(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(path)


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_reader_rejects_binary_garbage(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_bytes(b"\x00\x01garbage\xff\n\x02\x03\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


# frequency response

def test_first_order_corner():
    freq = sweep(1e3, 1e9, 10)
    h = first_order(freq, 1e6)
    assert measure.f3db(freq, h) == pytest.approx(1e6, rel=0.01)
    assert measure.peaking_db(freq, h) == 0.0
    assert measure.rejection_db(freq, h, at=10e6) == pytest.approx(10 * math.log10(101), abs=0.05)


def test_gain_db_of_magnitude_and_complex():
    freq = np.array([1e3, 1e4])
    assert measure.gain_db(freq, np.array([0.5, 2.0])) == pytest.approx([-6.0206, 6.0206], abs=1e-4)
    assert measure.gain_db(freq, np.array([-0.5j, 2.0])) == pytest.approx([-6.0206, 6.0206], abs=1e-4)


def test_first_order_corner_from_ngspice():
    data = measure.read_wrdata(CASES / "rc_ac.txt")
    corner = 1.0 / (2 * math.pi * 1e3 * 1e-9)
    assert measure.f3db(data["frequency"], data["vout"]) == pytest.approx(corner, rel=0.01)


def test_corner_independent_of_dc_gain():
    freq = sweep(1e3, 1e9, 20)
    h = 0.25 * first_order(freq, 2e6)
    assert measure.f3db(freq, h) == pytest.approx(2e6, rel=0.01)
    assert measure.rejection_db(freq, h, at=20e6) == pytest.approx(10 * math.log10(101), abs=0.05)


@pytest.mark.parametrize("q", [1.0, 2.0, 5.0])
def test_second_order_peaking_and_corner(q):
    freq = sweep(1e4, 1e9, 50)
    h = second_order(freq, 10e6, q)
    peak = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
    a = 2 - 1 / q ** 2
    corner = 10e6 * math.sqrt((a + math.sqrt(a * a + 4)) / 2)
    assert measure.peaking_db(freq, h) == pytest.approx(peak, abs=0.02)
    assert measure.f3db(freq, h) == pytest.approx(corner, rel=0.01)


def test_second_order_butterworth_is_flat():
    freq = sweep(1e4, 1e9, 50)
    h = second_order(freq, 10e6, 1 / math.sqrt(2))
    assert measure.peaking_db(freq, h) < 1e-6
    assert measure.f3db(freq, h) == pytest.approx(10e6, rel=0.01)


def test_fifth_order_butterworth():
    freq = sweep(1e5, 1e9, 40)
    h = butterworth(freq, 50e6, 5)
    assert abs(h[0]) == pytest.approx(1.0, abs=1e-6)
    assert measure.f3db(freq, h) == pytest.approx(50e6, rel=0.01)
    assert measure.peaking_db(freq, h) < 0.01
    assert measure.rejection_db(freq, h) == pytest.approx(10 * math.log10(1 + 4 ** 10), abs=0.1)


def test_no_corner_in_sweep():
    freq = sweep(1e3, 1e5, 10)
    with pytest.raises(ValueError, match="never falls"):
        measure.f3db(freq, first_order(freq, 1e6))
    with pytest.raises(ValueError, match="never falls"):
        measure.peaking_db(freq, first_order(freq, 1e6))


@pytest.mark.parametrize("at", [1e2, 2e9])
def test_rejection_outside_sweep(at):
    freq = sweep(1e3, 1e9, 10)
    with pytest.raises(ValueError, match="outside"):
        measure.rejection_db(freq, first_order(freq, 1e6), at=at)


# stop band

@pytest.mark.parametrize("q, notch_hz, notch_db", [(5, 284.80e6, -69.37), (20, 280.29e6, -81.30),
                                                   (100, 280.01e6, -95.27)])
def test_notch_and_floor(q, notch_hz, notch_db):
    # low-pass times a zero pair at 280 MHz and three real zeros at 150 MHz; the reference figures
    # come from the same response on a grid a thousand times finer
    freq = sweep(1e5, 1e9, 40)
    h = 0.5 * butterworth(freq, 50e6, 5) * zero_pair(freq, 280e6, q) * (1 + 1j * freq / 150e6) ** 3
    result = measure.stop_band(freq, h)
    assert result["notch_hz"] == pytest.approx(notch_hz, rel=0.002)
    assert result["notch_db"] == pytest.approx(notch_db, abs=0.2)
    assert result["floor_hz"] == pytest.approx(1e9)
    assert result["floor_db"] == pytest.approx(-58.97, abs=0.02)


@pytest.mark.parametrize("q_low, q_high, notch_hz, notch_db, floor_hz, floor_db", [
    (30, 3, 250.19e6, -71.24, 339.0e6, -53.89),
    (3, 30, 600.07e6, -83.66, 1e9, -56.49),
])
def test_deepest_of_two_notches(q_low, q_high, notch_hz, notch_db, floor_hz, floor_db):
    freq = sweep(1e5, 1e9, 40)
    result = measure.stop_band(freq, two_notches(freq, q_low, q_high))
    assert result["notch_hz"] == pytest.approx(notch_hz, rel=0.002)
    assert result["notch_db"] == pytest.approx(notch_db, abs=0.2)
    assert result["floor_hz"] == pytest.approx(floor_hz, rel=0.02)
    assert result["floor_db"] == pytest.approx(floor_db, abs=0.05)


def test_stop_band_from_ngspice():
    # twin-T notch behind an RC low-pass; the references are fine linear sweeps of the same deck
    data = measure.read_wrdata(CASES / "notch_ac.txt")
    result = measure.stop_band(data["frequency"], data["vout"])
    assert result["notch_hz"] == pytest.approx(977.61e3, rel=0.002)
    assert result["notch_db"] == pytest.approx(-58.01, abs=0.1)
    assert result["floor_hz"] == pytest.approx(2.595e6, rel=0.05)
    assert result["floor_db"] == pytest.approx(-34.31, abs=0.05)


def test_monotonic_stop_band_has_no_notch():
    freq = sweep(1e5, 1e9, 40)
    with pytest.raises(ValueError, match="no notch"):
        measure.stop_band(freq, butterworth(freq, 50e6, 5))


def test_dip_below_corner_is_not_a_notch():
    freq = sweep(1e5, 1e9, 40)
    dip = zero_pair(freq, 10e6, 2.0) / zero_pair(freq, 10e6, 1.8)
    with pytest.raises(ValueError, match="no notch"):
        measure.stop_band(freq, dip * butterworth(freq, 50e6, 5))


FREQUENCY_FUNCTIONS = [
    measure.gain_db,
    measure.f3db,
    measure.peaking_db,
    measure.stop_band,
    lambda f, h: measure.rejection_db(f, h, at=2e3),
    lambda f, h: measure.integrated_noise(f, np.abs(h), 1e3, 3e3),
]

BAD_SWEEPS = {
    "empty": (np.array([]), np.array([])),
    "short": (np.array([1e3]), np.array([1.0])),
    "nan": (np.array([1e3, 2e3, 3e3, 4e3]), np.array([1.0, np.nan, 0.1, 0.01])),
    "inf": (np.array([1e3, 2e3, np.inf, 4e3]), np.array([1.0, 0.5, 0.1, 0.01])),
    "decreasing": (np.array([1e3, 3e3, 2e3, 4e3]), np.array([1.0, 0.5, 0.1, 0.01])),
    "repeated": (np.array([1e3, 2e3, 2e3, 4e3]), np.array([1.0, 0.5, 0.1, 0.01])),
    "negative": (np.array([-1e3, 2e3, 3e3, 4e3]), np.array([1.0, 0.5, 0.1, 0.01])),
    "unequal": (np.array([1e3, 2e3, 3e3, 4e3]), np.array([1.0, 0.5, 0.1])),
    "zero": (np.array([1e3, 2e3, 3e3, 4e3]), np.array([0.0, 0.0, 0.0, 0.0])),
}


@pytest.mark.parametrize("function", FREQUENCY_FUNCTIONS)
@pytest.mark.parametrize("case", sorted(BAD_SWEEPS))
def test_frequency_functions_reject_bad_sweep(function, case):
    freq, h = BAD_SWEEPS[case]
    with pytest.raises(ValueError):
        function(freq, h)


# distortion

def distorted_sine(t, f0, amplitude, hd2_dbc, hd3_dbc):
    w = 2 * math.pi * f0
    a2 = amplitude * 10 ** (hd2_dbc / 20)
    a3 = amplitude * 10 ** (hd3_dbc / 20)
    return (0.1 + amplitude * np.sin(w * t) + a2 * np.sin(2 * w * t + 0.3)
            + a3 * np.sin(3 * w * t + 1.1))


def test_third_harmonic_read_back():
    f0 = 2e6
    t = uneven_time(3.3 / f0, 1 / f0 / 150)
    v = distorted_sine(t, f0, 0.5, -62.0, -50.0)
    assert measure.hd3_dbc(t, v, f0, 2) == pytest.approx(-50.0, abs=0.5)
    assert measure.hd2_dbc(t, v, f0, 2) == pytest.approx(-62.0, abs=0.5)
    thd = 100 * math.hypot(10 ** (-62 / 20), 10 ** (-50 / 20))
    assert measure.thd_pct(t, v, f0, 2) == pytest.approx(thd, rel=0.05)


def test_distortion_ignores_start_up_before_window():
    f0 = 2e6
    t = uneven_time(4 / f0, 1 / f0 / 150, seed=2)
    v = distorted_sine(t, f0, 0.5, -70.0, -50.0)
    v = np.where(t < 1.5 / f0, 3.0 * v + 1.0, v)
    assert measure.hd3_dbc(t, v, f0, 2) == pytest.approx(-50.0, abs=0.5)


def test_peak_to_peak_over_window():
    f0 = 2e6
    t = uneven_time(3 / f0, 1 / f0 / 400, seed=3)
    v = 0.5 * np.sin(2 * math.pi * f0 * t) * np.where(t < 1 / f0, 3.0, 1.0)
    assert measure.peak_to_peak(t, v, f0, 2) == pytest.approx(1.0, rel=0.01)


def test_distortion_record_too_short():
    f0 = 2e6
    t = uneven_time(1.9 / f0, 1 / f0 / 150)
    v = distorted_sine(t, f0, 0.5, -62.0, -50.0)
    with pytest.raises(ValueError, match="shorter"):
        measure.hd3_dbc(t, v, f0, 2)


@pytest.mark.parametrize("f0, periods", [(0.0, 2), (-1e6, 2), (2e6, 0), (2e6, 1.5)])
def test_distortion_bad_arguments(f0, periods):
    t = uneven_time(3 / 2e6, 1 / 2e6 / 150)
    with pytest.raises(ValueError):
        measure.hd3_dbc(t, np.sin(2 * math.pi * 2e6 * t), f0, periods)


def test_distortion_without_fundamental():
    t = uneven_time(3 / 2e6, 1 / 2e6 / 150)
    with pytest.raises(ValueError, match="fundamental"):
        measure.hd3_dbc(t, np.full_like(t, 0.7), 2e6, 2)


TIME_FUNCTIONS = [
    lambda t, v: measure.hd3_dbc(t, v, 1.0, 1),
    lambda t, v: measure.hd2_dbc(t, v, 1.0, 1),
    lambda t, v: measure.thd_pct(t, v, 1.0, 1),
    lambda t, v: measure.peak_to_peak(t, v, 1.0, 1),
    lambda t, v: measure.step_response(t, v, 0.1, 1.0),
]

RAMP = np.linspace(0.0, 2.0, 50)

BAD_RECORDS = {
    "empty": (np.array([]), np.array([])),
    "short": (np.array([0.0, 1.0]), np.array([0.0, 1.0])),
    "nan": (RAMP, np.where(RAMP > 1, np.nan, np.sin(RAMP))),
    "decreasing": (RAMP[::-1], np.sin(RAMP)),
    "unequal": (RAMP, RAMP[:-1]),
    "still": (np.zeros(50), np.sin(RAMP)),
}


@pytest.mark.parametrize("function", TIME_FUNCTIONS)
@pytest.mark.parametrize("case", sorted(BAD_RECORDS))
def test_time_functions_reject_bad_record(function, case):
    t, v = BAD_RECORDS[case]
    with pytest.raises(ValueError):
        function(t, v)


# noise

def test_white_noise():
    freq = sweep(1e3, 1e8, 10)
    density = np.full_like(freq, 10e-9)
    rms = measure.integrated_noise(freq, density, 10e3, 50e6)
    assert rms == pytest.approx(10e-9 * math.sqrt(50e6 - 10e3), rel=1e-9)


def test_white_noise_band_edges_between_points():
    freq = sweep(1e3, 1e8, 3)
    density = np.full_like(freq, 20e-9)
    rms = measure.integrated_noise(freq, density, 12345.0, 43.21e6)
    assert rms == pytest.approx(20e-9 * math.sqrt(43.21e6 - 12345.0), rel=1e-9)


def test_noise_adds_in_power():
    freq = sweep(1e3, 1e8, 20)
    density = np.where(freq < 1e6, 30e-9, 10e-9)
    rms = measure.integrated_noise(freq, density, 1e4, 1e5)
    assert rms == pytest.approx(30e-9 * math.sqrt(9e4), rel=1e-9)


def test_noise_band_not_covered():
    # ngspice ends a dec sweep from 10 kHz to 50 MHz at 48.98 MHz
    freq = sweep(1e4, 48.9778819e6, 100)
    density = np.full_like(freq, 10e-9)
    with pytest.raises(ValueError, match="not covered"):
        measure.integrated_noise(freq, density, 10e3, 50e6)
    with pytest.raises(ValueError, match="not covered"):
        measure.integrated_noise(freq, density, 5e3, 40e6)


@pytest.mark.parametrize("f_low, f_high", [(5e6, 1e6), (1e6, 1e6), (0.0, 1e6)])
def test_noise_empty_band(f_low, f_high):
    freq = sweep(1e3, 1e8, 10)
    with pytest.raises(ValueError):
        measure.integrated_noise(freq, np.full_like(freq, 1e-9), f_low, f_high)


def test_noise_negative_density():
    freq = sweep(1e3, 1e8, 10)
    with pytest.raises(ValueError, match="negative"):
        measure.integrated_noise(freq, np.full_like(freq, -1e-9), 1e4, 1e6)


# step

def second_order_step(t, t_step, zeta, natural, level, initial):
    w = 2 * math.pi * natural
    damped = w * math.sqrt(1 - zeta * zeta)
    x = np.clip(t - t_step, 0.0, None)
    unit = 1 - np.exp(-zeta * w * x) / math.sqrt(1 - zeta * zeta) * np.sin(damped * x + math.acos(zeta))
    return initial + level * unit


def test_second_order_step():
    zeta, natural, t_step = 0.5, 50e6, 20e-9
    t = uneven_time(400e-9, 0.05e-9, breakpoint=t_step)
    v = second_order_step(t, t_step, zeta, natural, 0.8 * 0.5, 0.1)
    result = measure.step_response(t, v, t_step, 0.5)

    overshoot = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))
    dense = np.linspace(t_step, 400e-9, 2_000_001)
    error = np.abs(second_order_step(dense, t_step, zeta, natural, 1.0, 0.0) - 1.0)
    settle = dense[np.nonzero(error > 0.01)[0][-1]] - t_step

    assert result["settled"] == pytest.approx(0.5, abs=1e-6)
    assert result["gain"] == pytest.approx(0.8, rel=1e-5)
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.8), abs=1e-3)
    assert result["overshoot_pct"] == pytest.approx(overshoot, abs=0.1)
    assert result["settle_time"] == pytest.approx(settle, rel=0.01)


def test_falling_step_with_overshoot():
    t = uneven_time(400e-9, 0.05e-9, seed=4, breakpoint=20e-9)
    v = second_order_step(t, 20e-9, 0.5, 50e6, -1.0, 0.5)
    result = measure.step_response(t, v, 20e-9, -1.0)
    assert result["gain"] == pytest.approx(1.0, rel=1e-5)
    assert result["overshoot_pct"] == pytest.approx(16.3, abs=0.1)


def test_inverting_step():
    t = uneven_time(400e-9, 0.05e-9, seed=5, breakpoint=20e-9)
    v = second_order_step(t, 20e-9, 0.9, 50e6, -2.0, 0.0)
    result = measure.step_response(t, v, 20e-9, 1.0)
    assert result["gain"] == pytest.approx(-2.0, rel=1e-5)
    assert result["gain_db"] == pytest.approx(6.0206, abs=1e-3)


def test_overdamped_step_has_no_overshoot():
    data = measure.read_wrdata(CASES / "rc_tran.txt")
    result = measure.step_response(data["time"], data["vout"], 10e-9, 1.0)
    assert result["gain_db"] == pytest.approx(0.0, abs=0.01)
    assert result["overshoot_pct"] < 0.01
    assert result["settle_time"] == pytest.approx(1e-6 * math.log(100), rel=0.01)


def test_step_does_not_move():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError, match="does not move"):
        measure.step_response(t, np.full_like(t, 0.3), 0.1e-6, 1.0)


def test_step_not_settled():
    t = np.linspace(0, 1e-6, 1000)
    v = np.where(t > 0.1e-6, t, 0.0)
    with pytest.raises(ValueError, match="not settled"):
        measure.step_response(t, v, 0.1e-6, 1.0)


@pytest.mark.parametrize("t_step, v_step", [(-1e-9, 1.0), (2e-6, 1.0), (0.95e-6, 1.0), (0.1e-6, 0.0)])
def test_step_bad_arguments(t_step, v_step):
    t = np.linspace(0, 1e-6, 100)
    v = np.where(t > 0.1e-6, 1.0, 0.0)
    with pytest.raises(ValueError):
        measure.step_response(t, v, t_step, v_step)


# blocker limit

@pytest.mark.parametrize("shifts, limit", [
    ({0.25: -0.02, 0.5: -0.05, 1.0: -0.12}, 0.5),
    ({1.0: -0.12, 0.5: -0.05, 0.25: -0.02}, 0.5),
    ({0.25: -0.02, 0.5: 0.11, 1.0: -0.05}, 0.25),
    ({1.0: -0.05, 0.5: 0.11, 0.25: -0.02}, 0.25),
    ({0.25: -0.02, 0.5: -0.05, 1.0: -0.1}, 1.0),
    ({0.25: -0.2, 0.5: -0.05}, 0.0),
])
def test_blocker_limit(shifts, limit):
    assert measure.blocker_limit(shifts, 0.1) == limit


@pytest.mark.parametrize("shifts, limit_db", [
    ({}, 0.1),
    ({0.25: math.nan}, 0.1),
    ({0.25: -0.01, 1.0: math.inf}, 0.1),
    ({0.0: -0.01}, 0.1),
    ({-0.5: -0.01}, 0.1),
    ({0.25: -0.01}, 0.0),
    ({0.25: -0.01}, -0.1),
])
def test_blocker_limit_rejects(shifts, limit_db):
    with pytest.raises(ValueError):
        measure.blocker_limit(shifts, limit_db)


# worst case

@pytest.mark.parametrize("values", [{"code0": 1.5, "code7": -2.0}, {"code7": -2.0, "code0": 1.5}])
def test_worst(values):
    assert measure.worst(values, "max") == ("code0", 1.5)
    assert measure.worst(values, "min") == ("code7", -2.0)


def test_worst_of_pairs():
    assert measure.worst([("a", 3.0), ("b", 4.0)]) == ("b", 4.0)
    assert measure.worst([("b", 4.0), ("a", 3.0)], key="min") == ("a", 3.0)


@pytest.mark.parametrize("values, key", [({}, "max"), ({"a": math.nan}, "max"), ({"a": 1.0}, "mean")])
def test_worst_rejects(values, key):
    with pytest.raises(ValueError):
        measure.worst(values, key)
